source [file join [file dirname [info script]] probe.tcl]

# COMMON-MODE STEP RESPONSES
# A current step into vq moves the G1 tail through the reference leg (Mqm, Mlr, Mtr) and
# the drain common mode through each NMOS gate resistor. A step into vq2 moves the G2 tail
# and its load loop through c2. Each is 5 to 10% of the node's own current with a 1 ns edge; the
# overshoot, the ratio of the undershoot after it to the overshoot, and the time to
# settle within 2% of the step show the loops' damping.
proc probe::step_response {name node amps watched} {
    set saves [lmap net $watched {string cat "v(" $net ")"}]
    set table [bench::run_table $name [list \
        [bench::core_lines 32 63] \
        "rsp inp 0 25" "rsn inn 0 25" \
        "istep 0 xdut.$node dc 0 pwl(0 0 100n 0 101n $amps)" \
        ".save [join $saves { }]"] \
        {"tran 0.05n 300n 0 0.2n"} $saves]
    set time [dict get $table time]
    set results {}
    foreach net $watched {
        set values [dict get $table "v($net)"]
        set before [measure::lookup $time $values 99e-9]
        set final [lindex $values end]
        set step [expr {$final - $before}]
        if {abs($step) < 1e-5} {error "probe: $net does not move in $name"}
        # The overshoot past the final value against the undershoot after it gives the ring
        # ratio; a well damped loop has neither.
        set first 0
        set first_time 0
        set last 101e-9
        foreach t $time v $values {
            if {$t < 101e-9} {continue}
            set excess [expr {($v - $final) / $step}]
            if {$excess > $first} {
                set first $excess
                set first_time $t
            }
            if {abs($v - $final) > 0.02 * abs($step)} {set last $t}
        }
        set second 0
        foreach t $time v $values {
            if {$t <= $first_time} {continue}
            set excess [expr {($v - $final) / $step}]
            if {$excess < $second} {set second $excess}
        }
        set ring [expr {$first == 0 ? 0 : abs($second) / $first}]
        set peak $first
        lappend results $net [expr {1e3 * $step}] [expr {100.0 * $peak}] $ring [expr {1e9 * ($last - 101e-9)}]
    }
    return $results
}

proc probe::cm_case {} {
    set rows {}
    foreach {name node amps watched} {
        g1_tail vq 4u {xdut.xq.s1 xdut.xq.d1p xdut.xq.vqp}
        g2_load vq2 1u {xdut.xq.d2p xdut.xq.c2}
    } {
        foreach {net step peak ring settle} [probe::step_response step_$name $node $amps $watched] {
            lappend rows [list $name $net $step $peak $ring $settle]
        }
    }
    return $rows
}
