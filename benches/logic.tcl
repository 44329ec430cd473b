namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# SUMMARY LINES
# Returns a dict of the named "name = N" lines of a bench log. A name that is missing,
# repeated or not followed by a whole number is an error, and so is a failures figure
# that differs from the number of FAIL lines above it.
proc logic::summary {text names} {
    set values [dict create]
    set reported 0
    foreach line [split $text \n] {
        if {[string match FAIL* $line]} {
            incr reported
            continue
        }
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $values $name]} {error "logic: $name is printed twice"}
        if {![regexp {^\s*(\d+)\s*$} $value -> number]} {error "logic: garbled line '$line'"}
        dict set values $name [scan $number %d]
    }
    foreach name $names {
        if {![dict exists $values $name]} {error "logic: no '$name = N' line, the bench did not finish"}
    }
    if {[dict exists $values failures] && [dict get $values failures] != $reported} {
        error "logic: failures = [dict get $values failures] but $reported FAIL lines"
    }
    return $values
}

# SIMULATION
# Compiles one bench with the RTL and runs it. Either tool exiting non-zero is an error.
proc logic::simulate {top sources dir} {
    set vvp [file join $dir $top.vvp]
    set build_log [file join $dir $top.iverilog.log]
    set run_log [file join $dir $top.log]
    file delete -- $vvp $run_log
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $vvp {*}$sources > $build_log 2>@1} message]} {
        error "logic: iverilog failed on $top: $message (see $build_log)"
    }
    if {[catch {exec vvp -n $vvp > $run_log 2>@1} message]} {
        error "logic: vvp failed on $top: $message (see $run_log)"
    }
    set channel [open $run_log]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::report_failures {name text} {
    set lines [lsearch -all -inline [split $text \n] FAIL*]
    foreach line [lrange $lines 0 9] {
        puts "# $name: $line"
    }
    if {[llength $lines] > 10} {
        puts "# $name: [expr {[llength $lines] - 10}] more FAIL lines in its log"
    }
}

proc logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    puts "# RTL simulation in Icarus, logs in $dir"

    set rtl [file join $root rtl test_counter.sv]
    set model [file join $root benches logic oscillator.sv]

    # COUNTER BENCH
    set text [logic::simulate counter_tb \
        [list [file join $root benches logic counter_tb.sv] $model $rtl] $dir]
    set counter [logic::summary $text {cases failures}]
    logic::report_failures counter_tb $text

    # RESET TEST
    set text [logic::simulate reset_tb \
        [list [file join $root benches logic reset_tb.sv] $model $rtl] $dir]
    set reset [logic::summary $text {checks reset_unknown failures}]
    logic::report_failures reset_tb $text

    puts "cases = [dict get $counter cases]"
    puts "counter_failures = [dict get $counter failures]"
    puts "reset_failures = [dict get $reset failures]"
    puts "failures = [expr {[dict get $counter failures] + [dict get $reset failures]}]"
    puts "reset_unknown = [dict get $reset reset_unknown]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
