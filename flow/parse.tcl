package require json

namespace eval flow {}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "flow: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ORFS METRICS
proc flow::metric {path key} {
    set text [flow::read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "flow: $path is not JSON: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "flow: $path has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "flow: $key in $path is '$value', not a number"
    }
    return $value
}

# DRC REPORT
# The router writes an empty file when nothing is left, so an empty report counts zero. Every
# violation starts with an unindented 'violation type:' line, followed by indented detail.
proc flow::drc_count {path} {
    set count 0
    set number 0
    foreach line [split [flow::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*\S} $line]} {
            incr count
        } elseif {![regexp {^\s+\S} $line] || $count == 0} {
            error "flow: $path line $number is not part of a violation: $line"
        }
    }
    return $count
}

# TIMING RUN OUTPUT
# Returns a dict of check, group and slack in ns. Both clocks must have paths for each check.
# The asynchronous group can be empty.
proc flow::slacks {text} {
    set slacks [dict create]
    foreach line [split $text \n] {
        if {![regexp {^slack\s} $line]} {
            continue
        }
        if {![regexp {^slack (setup|hold) (\S+) (\S+)$} $line -> check group value]} {
            error "flow: unreadable line '$line'"
        }
        if {$value eq "none"} {
            continue
        }
        if {![string is double -strict $value]} {
            error "flow: slack '$value' of $check $group is not a number"
        }
        dict set slacks $check $group $value
    }
    foreach check {setup hold} {
        foreach group {div_clk tclk} {
            if {![dict exists $slacks $check $group]} {
                error "flow: no $check slack for $group"
            }
        }
    }
    return $slacks
}

proc flow::period {text clock} {
    if {![regexp -line "^period $clock (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        error "flow: no period for $clock"
    }
    return $value
}

# Slew, capacitance and fanout limits of the Liberty and the SDC
proc flow::electrical {text} {
    set total 0
    foreach rule {slew capacitance fanout} {
        if {![regexp -line "^electrical $rule (\\d+)$" $text -> count]} {
            error "flow: no count of $rule violations"
        }
        incr total $count
    }
    return $total
}

# Drivers without parasitics, whole or partial
proc flow::unannotated {text} {
    set total 0
    foreach kind {{} {partially }} {
        if {![regexp -line "^Found (\\d+) ${kind}unannotated drivers\\.$" $text -> count]} {
            error "flow: no count of ${kind}unannotated drivers"
        }
        incr total $count
    }
    return $total
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "flow: no value to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}
