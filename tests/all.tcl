package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test {*}$argv

# runAllTests only returns whether something failed, so the exit code has
# to be set here for make and CI to see it.
exit [::tcltest::runAllTests]
