package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model.tcl]

# HELPERS

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ""
    }
    return "got $actual, expected $expected within [expr {$tolerance * 100}]%"
}

proc near_pair {actual expected tolerance} {
    set error [model::cabs [model::csub $actual $expected]]
    if {$error <= $tolerance * [model::cabs $expected]} {
        return ""
    }
    return "got $actual, expected $expected"
}

# Uneven steps, as a simulator takes them
proc time_axis {stop step} {
    set times {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * (1.0 + 0.4 * sin(0.7 * $k))}]
        incr k
    }
    lappend times $stop
    return $times
}

proc cosine {times f amplitude phase} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    return [lmap t $times {expr {$amplitude * cos($w * $t + $phase)}}]
}

set f 2.44e9
set times [time_axis [expr {30.0 / $f}] 2e-12]
set window [list [expr {4.0 / $f}] [expr {28.0 / $f}]]

# PHASOR

test phasor-1.1 {cosine of known amplitude and phase} -body {
    set values [cosine $times $f 0.3 0.5]
    near_pair [model::phasor $times $values $f {*}$window] \
        [list [expr {0.3 * cos(0.5)}] [expr {0.3 * sin(0.5)}]] 2e-3
} -result {}

test phasor-1.2 {a sine lags the cosine by a quarter period} -body {
    set w [expr {2.0 * acos(-1.0) * $f}]
    set values [lmap t $times {expr {0.1 * sin($w * $t)}}]
    near_pair [model::phasor $times $values $f {*}$window] {0.0 -0.1} 2e-3
} -result {}

test phasor-1.3 {ratio of two phasors is the admittance, sign included} -body {
    set voltage [cosine $times $f 0.02 0.0]
    set current [cosine $times $f 1e-4 [expr {acos(-1.0)}]]
    set y [model::cdiv [model::phasor $times $current $f {*}$window] \
        [model::phasor $times $voltage $f {*}$window]]
    near [lindex $y 0] -5e-3 2e-3
} -result {}

test phasor-1.4 {a second harmonic does not leak into the fundamental} -body {
    set values [lmap a [cosine $times $f 0.1 0.0] b [cosine $times [expr {2.0 * $f}] 0.05 0.3] {
        expr {$a + $b + 0.7}
    }]
    near_pair [model::phasor $times $values $f {*}$window] {0.1 0.0} 2e-3
} -result {}

test phasor-2.1 {window of a fractional number of cycles fails} -body {
    model::phasor $times [cosine $times $f 0.1 0.0] $f [lindex $window 0] [expr {[lindex $window 1] - 0.4 / $f}]
} -returnCodes error -match glob -result {*not a whole number*}

test phasor-2.2 {garbled sample fails} -body {
    set values [cosine $times $f 0.1 0.0]
    lset values 10 nan?
    model::phasor $times $values $f {*}$window
} -returnCodes error -match glob -result {*non-numeric*}

# Y MATRIX

test y_matrix-1.1 {known matrix from two drives with imperfect holds} -body {
    set y {y11 {1e-3 3e-3} y12 {5e-3 -1e-4} y21 {-6e-3 -2e-5} y22 {4e-4 1e-3}}
    set runs {}
    foreach drive {{{0.5 0.0} {1e-3 2e-4}} {{2e-3 -1e-4} {0.5 0.1}}} {
        lassign $drive vx vy
        set ix [model::cadd [model::cmul [dict get $y y11] $vx] [model::cmul [dict get $y y12] $vy]]
        set iy [model::cadd [model::cmul [dict get $y y21] $vx] [model::cmul [dict get $y y22] $vy]]
        lappend runs [list $ix $iy] [list $vx $vy]
    }
    set result [model::y_matrix {*}$runs]
    lmap key {y11 y12 y21 y22} {near_pair [dict get $result $key] [dict get $y $key] 1e-9}
} -result {{} {} {} {}}

test y_matrix-2.1 {two runs with the same drive fail} -body {
    model::y_matrix {{1e-3 0} {0 0}} {{0.5 0} {0.1 0}} {{2e-3 0} {0 0}} {{1.0 0} {0.2 0}}
} -returnCodes error -match glob -result {*not independent*}

# TANH COMPRESSION

# Fundamental of L tanh(g A sin) from a sampled waveform, a path apart from the integral
proc sampled_ratio {g amplitude limit} {
    set w [expr {2.0 * acos(-1.0) * $::f}]
    set current [lmap t $::times {expr {$limit * tanh($g * $amplitude * sin($w * $t) / $limit)}}]
    set voltage [lmap t $::times {expr {$amplitude * sin($w * $t)}}]
    set y [model::cdiv [model::phasor $::times $current $::f {*}$::window] \
        [model::phasor $::times $voltage $::f {*}$::window]]
    return [expr {[lindex $y 0] / $g}]
}

test tanh_gain-1.1 {small drive is linear} -body {
    near [model::tanh_gain 1e-3] 1.0 1e-6
} -result {}

test tanh_gain-1.2 {matches the sampled waveform at moderate and deep compression} -body {
    list [near [model::tanh_gain 0.8] [sampled_ratio 5e-3 0.08 0.5e-3] 2e-3] \
        [near [model::tanh_gain 4.0] [sampled_ratio 5e-3 0.4 0.5e-3] 2e-3]
} -result {{} {}}

test tanh_gain-1.3 {deep drive tends to 4 / (pi x)} -body {
    near [model::tanh_gain 200.0] [expr {4.0 / (acos(-1.0) * 200.0)}] 2e-2
} -result {}

test tanh_limit-1.1 {recovers the limit of a sampled tanh} -body {
    near [model::tanh_limit 5e-3 0.05 [sampled_ratio 5e-3 0.05 0.3e-3]] 0.3e-3 5e-3
} -result {}

test tanh_limit-1.2 {more compression means a lower limit, in either order} -body {
    set strong [model::tanh_limit 5e-3 0.05 0.80]
    set weak [model::tanh_limit 5e-3 0.05 0.95]
    list [expr {$strong < $weak}] [expr {[model::tanh_limit 5e-3 0.05 0.95] > [model::tanh_limit 5e-3 0.05 0.80]}]
} -result {1 1}

test tanh_limit-1.3 {negative transconductance gives the same limit} -body {
    near [model::tanh_limit -5e-3 0.05 0.9] [model::tanh_limit 5e-3 0.05 0.9] 1e-9
} -result {}

test tanh_limit-1.4 {no compression gives no limit} -body {
    list [model::tanh_limit 5e-3 0.05 1.0] [model::tanh_limit 5e-3 0.05 1.02]
} -result {{} {}}

test tanh_limit-2.1 {zero ratio fails} -body {
    model::tanh_limit 5e-3 0.05 0.0
} -returnCodes error -match glob -result {*not positive*}

# SOURCE LEVEL AND COMPRESSION POINT

test emf_amplitude-1.1 {-30 dBm and 0 dBm into 50 ohm} -body {
    list [near [model::emf_amplitude -30] 0.02 1e-9] [near [model::emf_amplitude 0] 0.632456 1e-5]
} -result {{} {}}

test p1db-1.1 {crossing between two levels} -body {
    near [model::p1db {-40 -30 -20 -10 0} {10.0 10.0 9.5 8.8 7.0}] -12.857143 1e-6
} -result {}

test p1db-1.2 {levels given in falling order} -body {
    near [model::p1db {0 -10 -20 -30 -40} {7.0 8.8 9.5 10.0 10.0}] -12.857143 1e-6
} -result {}

test p1db-1.3 {a gain that rises first is referred to the lowest level} -body {
    near [model::p1db {-40 -30 -20 -10} {10.0 10.4 9.6 8.0}] -16.25 1e-6
} -result {}

test p1db-2.1 {gain that never compresses fails} -body {
    model::p1db {-40 -30 -20} {10.0 9.9 9.5}
} -returnCodes error -match glob -result {*never falls 1 dB*}

test p1db-2.2 {garbled gain fails} -body {
    model::p1db {-40 -30 -20} {10.0 x 8.0}
} -returnCodes error -match glob -result {*non-numeric*}

# PROBED CORE

test probed_core-1.1 {every connection to a probed net gets its own ammeter} -body {
    lassign [model::probed_core [file join $cases model_core.spice] {xp xn} {vdd}] lines ammeters
    list $ammeters [lsearch -inline -all [split $lines \n] x*]
} -result {{{vm_xtank_xp xp tank} {vm_xtank_xn xn tank} {vm_xtank_vdd vdd tank} {vm_xload_xp xp load} {vm_xload_xn xn load} {vm_xload_vdd vdd load} {vm_cwire_xp xp wire}} {{xtank xp__xtank xn__xtank vdd__xtank 0 tank w=2u} {xload xp__xload xn__xload vb vdd__xload 0 load}}}

test probed_core-1.2 {ammeters are 0 V sources from the net to the renamed pin} -body {
    lassign [model::probed_core [file join $cases model_core.spice] {xp xn}] lines ammeters
    lsearch -inline -all [split $lines \n] {vm_cwire*}
} -result {{vm_cwire_xp xp xp__cwire 0}}

test probed_core-2.1 {a probed net that no element reaches fails} -body {
    model::probed_core [file join $cases model_core.spice] {xp yp}
} -returnCodes error -match glob -result {*reaches yp}

test probed_core-2.2 {missing file fails} -body {
    model::probed_core [file join $cases absent.spice] {xp}
} -returnCodes error -match glob -result {*cannot read*}

test probed_core-2.3 {file without filter_core fails} -body {
    model::probed_core [file join $cases nf_series.cir] {xp}
} -returnCodes error -match glob -result {*no subcircuit filter_core*}

cleanupTests
