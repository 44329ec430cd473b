package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root [file dirname $here]
source [file join $root flow parse.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    flow-test-[pid]]
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case_text {name} {
    return [flow::read_text [file join $::cases $name]]
}

# ROUTE REPORT
test flow-drc-1 {three violations of different kinds} -body {
    flow::drc_count [file join $cases flow_route_drc.rpt]
} -result 3

test flow-drc-2 {an empty report is a clean route} -body {
    flow::drc_count [write_file empty.rpt ""]
} -result 0

test flow-drc-3 {detail outside a violation is garbled} -body {
    flow::drc_count [file join $cases flow_route_garbled.rpt]
} -returnCodes error -match glob -result {*line 3 is not part of a violation*}

test flow-drc-4 {detail before the first violation is garbled} -body {
    flow::drc_count [write_file orphan.rpt "\tsrcs: net:a net:b\n"]
} -returnCodes error -match glob -result {*line 1*}

test flow-drc-5 {a missing report fails} -body {
    flow::drc_count [file join $scratch missing.rpt]
} -returnCodes error -match glob -result {*cannot read*}

# ROUTE METRICS
test flow-metric-1 {the final count, not an iteration's} -body {
    flow::metric [file join $cases flow_route_metrics.json] detailedroute__route__drc_errors
} -result 3

test flow-metric-2 {a missing key fails} -body {
    flow::metric [file join $cases flow_route_metrics.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*has no finish__timing__setup__ws*}

test flow-metric-3 {text that is not JSON fails} -body {
    flow::metric [file join $cases flow_route_drc.rpt] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*is not JSON*}

test flow-metric-4 {a value that is not a number fails} -body {
    flow::metric [write_file text.json {{"detailedroute__route__drc_errors": "none"}}] \
        detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*not a number*}

# TIMING OUTPUT
test flow-slacks-1 {setup and hold kept apart by group} -body {
    set slacks [flow::slacks [case_text flow_timing.log]]
    list [dict get $slacks setup div_clk] [dict get $slacks setup tclk] \
        [dict get $slacks hold div_clk] [dict get $slacks hold tclk]
} -result {3.6262 7.1701 0.2976 -0.0420}

test flow-slacks-2 {an empty asynchronous group is left out} -body {
    lsort [dict keys [dict get [flow::slacks [case_text flow_timing.log]] hold]]
} -result {div_clk tclk}

test flow-slacks-3 {worst hold keeps its sign} -body {
    flow::worst [dict values [dict get [flow::slacks [case_text flow_timing.log]] hold]]
} -result -0.0420

test flow-slacks-4 {a clock without hold paths fails} -body {
    flow::slacks [case_text flow_timing_no_hold.log]
} -returnCodes error -match glob -result {*no hold slack for tclk*}

test flow-slacks-5 {a garbled slack line fails} -body {
    flow::slacks "slack setup div_clk\n"
} -returnCodes error -match glob -result {*unreadable line*}

test flow-slacks-6 {a slack that is not a number fails} -body {
    flow::slacks "slack setup div_clk 3.6.2\n"
} -returnCodes error -match glob -result {*not a number*}

test flow-slacks-7 {no timing output fails} -body {
    flow::slacks ""
} -returnCodes error -match glob -result {*no setup slack for div_clk*}

test flow-period-1 {each clock its own period} -body {
    set text [case_text flow_timing.log]
    list [flow::period $text div_clk] [flow::period $text tclk]
} -result {5.0000 10.0000}

test flow-period-2 {a missing period fails} -body {
    flow::period "period tclk 10.0000\n" div_clk
} -returnCodes error -match glob -result {*no period for div_clk*}

test flow-unannotated-1 {whole and partial counts add} -body {
    flow::unannotated [case_text flow_timing.log]
} -result 2

test flow-unannotated-2 {a missing count fails} -body {
    flow::unannotated "Found 0 unannotated drivers.\n"
} -returnCodes error -match glob -result {*partially unannotated*}

test flow-electrical-1 {slew, capacitance and fanout counts add} -body {
    flow::electrical [case_text flow_timing.log]
} -result 4

test flow-electrical-2 {a missing rule fails} -body {
    flow::electrical "electrical slew 0\nelectrical fanout 0\n"
} -returnCodes error -match glob -result {*no count of capacitance*}

# WORST
test flow-worst-1 {the lower slack in either order} -body {
    list [flow::worst {0.30 0.12}] [flow::worst {0.12 0.30}]
} -result {0.12 0.12}

test flow-worst-2 {a negative slack wins over a larger positive one} -body {
    list [flow::worst {4.4 -0.05 3.6}] [flow::worst {-0.05 4.4}]
} -result {-0.05 -0.05}

test flow-worst-3 {nothing to compare fails} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no value*}

# SCRIPT
# Both fail before any flow starts.
test flow-script-1 {outside the project root the script stops} -body {
    set status [catch {exec tclsh [file join $root flow flow.tcl] 2>@1} output]
    list $status [string match {*run from the project root*} $output]
} -result {1 1} -setup {
    set old [pwd]
    cd $scratch
} -cleanup {
    cd $old
}

test flow-script-2 {a missing flow installation stops the script} -body {
    set status [catch {exec env FLOW_HOME=[file join $scratch noflow] \
        tclsh [file join $root flow flow.tcl] 2>@1} output]
    list $status [string match {*FLOW_HOME*} $output]
} -result {1 1} -setup {
    set old [pwd]
    cd $root
} -cleanup {
    cd $old
}

file delete -force $scratch
cleanupTests
