package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches logic.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    logic-test-[pid]]
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# SUMMARY LINES

test logic-1.1 {a passing counter bench reads back} -body {
    logic::summary [read_case logic_counter_good.log] {cases failures}
} -result {cases 3 failures 0}

test logic-1.2 {a failing reset test reads each figure under its own name} -body {
    logic::summary [read_case logic_reset_failing.log] {checks reset_unknown failures}
} -result {checks 2 reset_unknown 18 failures 2}

test logic-1.3 {a garbled failures line fails} -body {
    logic::summary [read_case logic_counter_garbled.log] {cases failures}
} -returnCodes error -match glob -result {*garbled line 'failures = x'*}

test logic-1.4 {a bench that stopped before its summary fails} -body {
    logic::summary [read_case logic_counter_truncated.log] {cases failures}
} -returnCodes error -match glob -result {*no 'cases = N' line*}

test logic-1.5 {a repeated summary line fails} -body {
    logic::summary "failures = 0\nfailures = 0\n" {failures}
} -returnCodes error -match glob -result {*printed twice*}

test logic-1.6 {failures that disagree with the FAIL lines fail} -body {
    logic::summary "FAIL at 5.000 ns: count 0\nfailures = 0\n" {failures}
} -returnCodes error -match glob -result {*1 FAIL lines*}

# SIMULATION

test logic-2.1 {a missing source stops iverilog and fails} -body {
    logic::simulate counter_tb [list [file join $scratch missing.sv]] $scratch
} -returnCodes error -match glob -result {*iverilog failed on counter_tb*}

test logic-2.2 {a bench that ends with fatal fails} -setup {
    set channel [open [file join $scratch stops.sv] w]
    puts $channel "module stops; initial begin \$display(\"failures = 0\"); \$fatal(1, \"stop\"); end endmodule"
    close $channel
} -body {
    logic::simulate stops [list [file join $scratch stops.sv]] $scratch
} -returnCodes error -match glob -result {*vvp failed on stops*}

file delete -force $scratch
cleanupTests
