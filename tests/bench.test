package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bench.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    bench-test-[pid]]
file mkdir $scratch

# AC SESSION
# bench::session_do against tests/cases/fake_session.tcl in place of ngspice.
proc fake_session {} {
    set bench::dir $::scratch
    set bench::session_log [open [file join $::scratch ac_session.log] w]
    set bench::session [open |[list [info nameofexecutable] [file join $::here cases fake_session.tcl]] r+]
    fconfigure $bench::session -buffering line -translation lf
}

proc end_session {} {
    catch {puts $bench::session quit}
    catch {close $bench::session}
    catch {close $bench::session_log}
    set bench::session ""
}

test session-plain {a request that prints nothing alarming returns} -setup fake_session -body {
    bench::session_do {"alter vq_0 dc = 0"}
} -cleanup end_session -result {}

test session-singular-recovered {a singular matrix that gmin stepping got past passes} -setup fake_session -body {
    bench::session_do {"op recovered"}
} -cleanup end_session -result {}

test session-singular-left {a singular matrix with no stepping completed after it fails} -setup fake_session -body {
    bench::session_do {"op singular"}
} -cleanup end_session -returnCodes error -match glob -result {*singular matrix*no stepping method completed*}

test session-error {an error line fails} -setup fake_session -body {
    bench::session_do {"op error"}
} -cleanup end_session -returnCodes error -match glob -result {*ngspice reported 'Error: no such vector x'*}

file delete -force $scratch
cleanupTests
