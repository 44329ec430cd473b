package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    measure-test-[pid]]
file mkdir $scratch

# HELPERS

# Empty string when within tolerance
proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ""
    }
    return "got $actual, expected $expected within [expr {$tolerance * 100}]%"
}

proc near_abs {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ""
    }
    return "got $actual, expected $expected within $tolerance"
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc log_sweep {start stop per_decade} {
    set freqs {}
    set count [expr {int(round($per_decade * log10($stop / $start)))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start * 10.0 ** ($k / double($per_decade))}]
    }
    return $freqs
}

# Second-order band-pass (w0/Q) s / (s^2 + sign (w0/Q) s + w0^2) at s = jw,
# as {re im}. A sign of -1 gives the right-half-plane mirror.
proc band_pass {f f0 q sign} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * $f}]
    set w0 [expr {2.0 * $pi * $f0}]
    set real_den [expr {$w0 * $w0 - $w * $w}]
    set imag_den [expr {$sign * $w * $w0 / $q}]
    set imag_num [expr {$w * $w0 / $q}]
    set norm [expr {$real_den * $real_den + $imag_den * $imag_den}]
    return [list [expr {$imag_num * $imag_den / $norm}] \
        [expr {$imag_num * $real_den / $norm}]]
}

proc response {freqs f0 q sign} {
    set re {}
    set im {}
    foreach f $freqs {
        lassign [band_pass $f $f0 $q $sign] x y
        lappend re $x
        lappend im $y
    }
    return [list $re $im]
}

proc edges_of {f0 q} {
    set root [expr {sqrt(1.0 + 1.0 / (4.0 * $q * $q))}]
    return [list [expr {$f0 * ($root - 1.0 / (2.0 * $q))}] \
        [expr {$f0 * ($root + 1.0 / (2.0 * $q))}]]
}

# Uneven steps, as a simulator takes them
proc time_axis {stop step} {
    set times {}
    set t 0.0
    set k 0
    while {$t <= $stop} {
        lappend times $t
        set t [expr {$t + $step * (1.0 + 0.4 * sin(0.7 * $k))}]
        incr k
    }
    if {[lindex $times end] < $stop} {
        lappend times $stop
    }
    return $times
}

# Sine with an amplitude expression in t
proc ring {times f offset amplitude} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        lappend values [expr {$offset + [expr $amplitude] * sin(2.0 * $pi * $f * $t)}]
    }
    return $values
}

set f0 2.44e9
set q 8.0
set freqs [log_sweep 1e9 6e9 100]
lassign [response $freqs $f0 $q 1] stable_re stable_im
lassign [response $freqs $f0 $q -1] mirror_re mirror_im
set stable_mags [measure::magnitude $stable_re $stable_im]
set mirror_mags [measure::magnitude $mirror_re $mirror_im]
lassign [edges_of $f0 $q] flow fhigh

# READ_TABLE

test read_table-1.1 {ngspice AC file: complex vectors as real and imag columns} -body {
    set table [measure::read_table [file join $cases ac.dat]]
    list [dict keys $table] [llength [dict get $table frequency]] \
        [lindex [dict get $table imag(v(mirror))] 0]
} -result {{frequency real(v(stable)) imag(v(stable)) real(v(mirror)) imag(v(mirror))} 78 -0.0613388447}

test read_table-1.2 {ngspice transient file} -body {
    set table [measure::read_table [file join $cases tran.dat]]
    list [dict keys $table] [expr {[llength [dict get $table time]] \
        == [llength [dict get $table v(stable)]]}] [lindex [dict get $table time] end]
} -result {{time v(stable)} 1 6e-9}

test read_table-1.3 {ngspice noise file} -body {
    set table [measure::read_table [file join $cases noise.dat]]
    list [dict keys $table] [llength [dict get $table inoise_spectrum]]
} -result {{frequency onoise_spectrum inoise_spectrum} 7}

test read_table-2.1 {missing file fails} -body {
    measure::read_table [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no such file*}

test read_table-2.2 {empty file fails} -body {
    measure::read_table [write_file empty.dat ""]
} -returnCodes error -match glob -result {*is empty}

test read_table-2.3 {file of blank lines fails} -body {
    measure::read_table [write_file blank.dat "\n  \n\n"]
} -returnCodes error -match glob -result {*is empty}

test read_table-2.4 {header without rows fails} -body {
    measure::read_table [write_file header.dat " time            v(out)         \n"]
} -returnCodes error -match glob -result {*no data rows}

test read_table-2.5 {garbled field fails} -body {
    measure::read_table [write_file garbled.dat [join {
        { time            v(out)         }
        { 0.00000000e+00  1.00000000e+00 }
        { 1.00000000e-12  1.0000#000e+00 }
        { 2.00000000e-12  1.00000000e+00 }
    } \n]]
} -returnCodes error -match glob -result {*line 3 has a non-numeric field*}

test read_table-2.6 {short line fails} -body {
    measure::read_table [write_file short.dat [join {
        { time            v(out)         }
        { 0.00000000e+00  1.00000000e+00 }
        { 1.00000000e-12 }
    } \n]]
} -returnCodes error -match glob -result {*line 3 has 1 fields, 2 expected*}

test read_table-2.7 {nan from a failed run fails} -body {
    measure::read_table [write_file nan.dat [join {
        { time            v(out)         }
        { 0.00000000e+00  nan            }
    } \n]]
} -returnCodes error -match glob -result {*non-numeric field "nan"*}

test read_table-2.8 {missing header fails} -body {
    measure::read_table [write_file bare.dat [join {
        { 0.00000000e+00  1.00000000e+00 }
        { 1.00000000e-12  1.00000000e+00 }
    } \n]]
} -returnCodes error -match glob -result {*no header line*}

test read_table-2.9 {one scale per vector fails} -body {
    measure::read_table [write_file multi.dat [join {
        { frequency       v(in)           v(in)           frequency       v(out)          v(out)}
        { 1.00000000e+09  1.00000000e+00  0.00000000e+00  1.00000000e+09  9.1e-01 -2.8e-01 }
    } \n]]
} -returnCodes error -match glob -result {*column frequency twice*}

test read_table-2.10 {blank line inside the data fails} -body {
    measure::read_table [write_file split.dat [join {
        { time            v(out)         }
        { 0.00000000e+00  1.00000000e+00 }
        {}
        { 1.00000000e-12  1.00000000e+00 }
    } \n]]
} -returnCodes error -match glob -result {*line 3 is blank*}

test column-1.1 {unknown column fails} -body {
    measure::column [measure::read_table [file join $cases noise.dat]] v(out)
} -returnCodes error -match glob -result {*no column v(out)*}

# RESONANCE

test peak-1.1 {known resonance: f0 and peak} -body {
    lassign [measure::peak $freqs $stable_mags] f peak
    list [near $f $f0 0.001] [near $peak 1.0 0.001]
} -result {{} {}}

test band_edges-1.1 {known resonance: edges} -body {
    lassign [measure::band_edges $freqs $stable_mags] low high
    list [near $low $flow 0.001] [near $high $fhigh 0.001]
} -result {{} {}}

test q-1.1 {known resonance: Q} -body {
    near [measure::q $freqs $stable_mags] $q 0.01
} -result {}

test q-1.2 {ngspice series RLC: f0, edges and Q} -body {
    set table [measure::read_table [file join $cases ac.dat]]
    set f [measure::column $table frequency]
    set mags [measure::magnitude [measure::column $table real(v(stable))] \
        [measure::column $table imag(v(stable))]]
    lassign [measure::band_edges $f $mags] low high
    list [near [lindex [measure::peak $f $mags] 0] $f0 0.001] \
        [near $low $flow 0.001] [near $high $fhigh 0.001] \
        [near [measure::q $f $mags] $q 0.01]
} -result {{} {} {} {}}

test band_edges-2.1 {descending sweep gives the edges in order} -body {
    lassign [measure::band_edges [lreverse $freqs] [lreverse $stable_mags]] low high
    list [near $low $flow 0.001] [near $high $fhigh 0.001] \
        [near [measure::q [lreverse $freqs] [lreverse $stable_mags]] $q 0.01]
} -result {{} {} {}}

test band_edges-2.2 {missing lower edge fails} -body {
    set low_cut [lsearch -real -bisect $freqs 2.35e9]
    measure::band_edges [lrange $freqs $low_cut end] [lrange $stable_mags $low_cut end]
} -returnCodes error -match glob -result {*on the low side*}

test band_edges-2.3 {missing upper edge fails} -body {
    set high_cut [lsearch -real -bisect $freqs 2.55e9]
    measure::band_edges [lrange $freqs 0 $high_cut] [lrange $stable_mags 0 $high_cut]
} -returnCodes error -match glob -result {*on the high side*}

test band_edges-2.4 {unsorted sweep fails} -body {
    measure::band_edges [lreplace $freqs 10 11 [lindex $freqs 11] [lindex $freqs 10]] \
        $stable_mags
} -returnCodes error -match glob -result {*not strictly monotonic*}

test peak-2.1 {larger of two peaks, larger one first} -body {
    lassign [response $freqs 2.0e9 $q 1] re1 im1
    lassign [response $freqs 2.9e9 $q 1] re2 im2
    set mags [lmap a [measure::magnitude $re1 $im1] b [measure::magnitude $re2 $im2] \
        {expr {$a + 0.5 * $b}}]
    near [lindex [measure::peak $freqs $mags] 0] 2.0e9 0.01
} -result {}

test peak-2.2 {larger of two peaks, larger one second} -body {
    lassign [response $freqs 2.0e9 $q 1] re1 im1
    lassign [response $freqs 2.9e9 $q 1] re2 im2
    set mags [lmap a [measure::magnitude $re1 $im1] b [measure::magnitude $re2 $im2] \
        {expr {0.5 * $a + $b}}]
    near [lindex [measure::peak $freqs $mags] 0] 2.9e9 0.01
} -result {}

test peak-2.3 {maximum at the sweep end is no peak} -body {
    set cut [lsearch -real -bisect $freqs 2.3e9]
    measure::peak [lrange $freqs 0 $cut] [lrange $stable_mags 0 $cut]
} -returnCodes error -match glob -result {*sweep end*}

test peak-2.4 {non-positive magnitude fails} -body {
    measure::peak $freqs [lreplace $stable_mags 5 5 0.0]
} -returnCodes error -match glob -result {*not positive*}

test peak-2.5 {lists of unequal length fail} -body {
    measure::peak $freqs [lrange $stable_mags 1 end]
} -returnCodes error -match glob -result {*has 79 values but mags has 78*}

# DB AND REJECTION

test db_at-1.1 {value at the band edge is -3.01 dB} -body {
    near_abs [measure::db_at $freqs $stable_mags $fhigh] [expr {10.0 * log10(0.5)}] 0.01
} -result {}

test db_at-1.2 {outside the data fails} -body {
    measure::db_at $freqs $stable_mags 7e9
} -returnCodes error -match glob -result {*outside the data*}

test rejection_db-1.1 {rejection at 1.8 GHz} -body {
    lassign [band_pass 1.8e9 $f0 $q 1] x y
    near_abs [measure::rejection_db $freqs $stable_mags 1.8e9] \
        [expr {-20.0 * log10(hypot($x, $y))}] 0.02
} -result {}

# GROWING

test growing-1.1 {mirror pair has the same magnitude} -body {
    set worst 0.0
    foreach a $stable_mags b $mirror_mags {
        set worst [expr {max($worst, abs($a - $b) / $a)}]
    }
    expr {$worst < 1e-12}
} -result 1

test growing-1.2 {stable pair is not growing} -body {
    measure::growing $freqs $stable_re $stable_im
} -result 0

test growing-1.3 {right-half-plane pair is growing} -body {
    measure::growing $freqs $mirror_re $mirror_im
} -result 1

test growing-1.4 {ngspice RLC and its negative-resistor mirror} -body {
    set table [measure::read_table [file join $cases ac.dat]]
    set f [measure::column $table frequency]
    list [measure::growing $f [measure::column $table real(v(stable))] \
            [measure::column $table imag(v(stable))]] \
        [measure::growing $f [measure::column $table real(v(mirror))] \
            [measure::column $table imag(v(mirror))]]
} -result {0 1}

test growing-1.5 {descending sweep keeps the answer} -body {
    list [measure::growing [lreverse $freqs] [lreverse $stable_re] [lreverse $stable_im]] \
        [measure::growing [lreverse $freqs] [lreverse $mirror_re] [lreverse $mirror_im]]
} -result {0 1}

test growing-1.6 {flat phase is no resonance} -body {
    measure::growing $freqs $stable_mags [lrepeat [llength $freqs] 0.0]
} -returnCodes error -match glob -result {*no resonance*}

# NOISE FIGURE

test nf_db-1.1 {50 ohm at 85 C after a 290 K source, through ngspice} -body {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    set run [file join $scratch nf]
    file mkdir $run
    set previous [pwd]
    cd $run
    try {
        exec {*}$ngspice -b -n [file join $cases nf_series.cir] 2>@1
    } finally {
        cd $previous
    }
    set table [measure::read_table [file join $run nf_series.dat]]
    near_abs [measure::nf_db [measure::column $table frequency] \
        [measure::column $table inoise_spectrum] 2.44e9 50] 3.49 0.01
} -result {}

test nf_db-1.2 {committed noise file gives the same figure} -body {
    set table [measure::read_table [file join $cases noise.dat]]
    near_abs [measure::nf_db [measure::column $table frequency] \
        [measure::column $table inoise_spectrum] 2.44e9 50] 3.49 0.01
} -result {}

test nf_db-1.3 {source alone is 0 dB} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    near_abs [measure::nf_db {1e9 4e9} [list $density $density] 2.44e9 50] 0.0 1e-6
} -result {}

test nf_db-1.4 {noise below the source's own fails} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    measure::nf_db {1e9 4e9} [list $density $density] 2.44e9 100
} -returnCodes error -match glob -result {*below 4 k T0 Rs*}

# TRANSIENT

set fring 2.5e9
set tau 1.5e-9
set times [time_axis 20e-9 8e-12]
set decaying [ring $times $fring 0.6 {exp(-$t / $::tau)}]
set holding [ring $times $fring 0.6 {0.8 * exp(-$t / $::tau) + 0.2}]
set steady [ring $times $fring 0.6 {0.3}]

test envelope-1.1 {steady sine with an offset} -body {
    near [measure::envelope $times $steady 5e-9 7e-9] 0.3 0.001
} -result {}

test envelope-1.2 {largest swing first or last gives the same amplitude} -body {
    set reversed [lmap t [lreverse $times] {expr {20e-9 - $t}}]
    set growing [lreverse $decaying]
    set early [measure::envelope $times $decaying 2e-9 3e-9]
    set late [measure::envelope $reversed $growing 17e-9 18e-9]
    list [near $late $early 0.001] \
        [near $early [expr {(exp(-2.1e-9 / $tau) + exp(-2.3e-9 / $tau)) / 2.0}] 0.01]
} -result {{} {}}

test envelope-1.3 {window outside the data fails} -body {
    measure::envelope $times $steady 19e-9 21e-9
} -returnCodes error -match glob -result {*not inside the data*}

test decay_ratio-1.1 {decaying ring over ten periods} -body {
    near [measure::decay_ratio $times $decaying {2e-9 3e-9} {6e-9 7e-9}] \
        [expr {exp(-4e-9 / $tau)}] 0.01
} -result {}

test decay_ratio-1.2 {windows in the other order give the inverse} -body {
    near [measure::decay_ratio $times $decaying {6e-9 7e-9} {2e-9 3e-9}] \
        [expr {exp(4e-9 / $tau)}] 0.01
} -result {}

test decay_ratio-1.3 {ring that falls then holds} -body {
    set expected [expr {(0.8 * exp(-16.1e-9 / $tau) + 0.8 * exp(-16.3e-9 / $tau) + 0.4) \
        / (0.8 * exp(-2.1e-9 / $tau) + 0.8 * exp(-2.3e-9 / $tau) + 0.4)}]
    near [measure::decay_ratio $times $holding {2e-9 3e-9} {16e-9 17e-9}] $expected 0.01
} -result {}

test decay_ratio-1.4 {ngspice RLC ring over five periods} -body {
    set table [measure::read_table [file join $cases tran.dat]]
    set pi [expr {acos(-1.0)}]
    set alpha [expr {2.0 * $pi * $f0 / (2.0 * $q)}]
    set shift [expr {5.0 / ($f0 * sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
    near [measure::decay_ratio [measure::column $table time] \
        [measure::column $table v(stable)] {1e-9 2e-9} \
        [list [expr {1e-9 + $shift}] [expr {2e-9 + $shift}]]] \
        [expr {exp(-$alpha * $shift)}] 0.01
} -result {}

test decay_ratio-1.5 {window that is not a pair fails} -body {
    measure::decay_ratio $times $decaying {2e-9} {6e-9 7e-9}
} -returnCodes error -match glob -result {*must be a {t1 t2} pair*}

set windows {{2e-9 3e-9} {6e-9 7e-9} {12e-9 13e-9} {16e-9 17e-9}}

test still_falling-1.1 {decaying ring is still falling} -body {
    measure::still_falling $times $decaying $windows
} -result 1

test still_falling-1.2 {ring that holds its amplitude is not} -body {
    measure::still_falling $times $holding $windows
} -result 0

test still_falling-1.3 {steady oscillation is not} -body {
    measure::still_falling $times $steady $windows
} -result 0

test still_falling-1.4 {growing ring is not} -body {
    measure::still_falling $times [ring $times $fring 0.6 {exp($t / $::tau / 10.0)}] $windows
} -result 0

test still_falling-1.5 {one window fails} -body {
    measure::still_falling $times $decaying {{2e-9 3e-9}}
} -returnCodes error -match glob -result {*at least two windows*}

test start_time-1.1 {ring growing as 1 - exp(-t/tau)} -body {
    set start 1e-9
    set rise 4e-9
    set long_times [time_axis 40e-9 8e-12]
    set values [ring $long_times 2.44e9 0.6 \
        {$t < 1e-9 ? 0.0 : 1.0 - exp(-($t - 1e-9) / 4e-9)}]
    near [measure::start_time $long_times $values $start {35e-9 40e-9}] \
        [expr {$rise * log(10.0)}] 0.02
} -result {}

test start_time-1.2 {step without a ring fails} -body {
    set values [lmap t $times {expr {0.6 + 0.3 * (1.0 - exp(-$t / $tau))}}]
    measure::start_time $times $values 1e-9 {15e-9 16e-9}
} -returnCodes error -match glob -result {*never reaches 90%*}

test frequency-1.1 {known sine with an offset} -body {
    set values [ring $times 2.44e9 0.6 {0.2}]
    near [measure::frequency $times $values 1.03e-9 9.71e-9] 2.44e9 0.0005
} -result {}

test frequency-1.2 {ngspice RLC ring at its damped frequency} -body {
    set table [measure::read_table [file join $cases tran.dat]]
    near [measure::frequency [measure::column $table time] \
        [measure::column $table v(stable)] 1e-9 5e-9] \
        [expr {$f0 * sqrt(1.0 - 1.0 / (4.0 * $q * $q))}] 0.001
} -result {}

test frequency-1.3 {flat signal fails} -body {
    measure::frequency $times [lrepeat [llength $times] 0.6] 1e-9 9e-9
} -returnCodes error -match glob -result {*fewer than two rising crossings*}

test tone_amplitude-1.1 {tone on an offset beside a second tone} -body {
    set t {}
    for {set i 0} {$i <= 4000} {incr i} {lappend t [expr {$i * 2.5e-12}]}
    set v [lmap x $t {expr {0.6 + 3e-3 * sin(2 * acos(-1) * 2.44e9 * $x + 0.4) + 1e-3 * sin(2 * acos(-1) * 1.8e9 * $x)}}]
    near [measure::tone_amplitude $t $v 2.44e9 0 [expr {24 / 2.44e9}]] 3e-3 0.02
} -result {}

test tone_amplitude-1.2 {a window shorter than a cycle fails} -body {
    set t {}
    for {set i 0} {$i <= 100} {incr i} {lappend t [expr {$i * 1e-12}]}
    measure::tone_amplitude $t [lrepeat 101 0.1] 2.44e9 0 99e-12
} -returnCodes error -match glob -result {*less than one cycle*}

test rising_root-1.1 {a line crossing at 2.5} -body {
    near [measure::rising_root {1 2 3 4} {-3 -1 1 3}] 2.5 1e-12
} -result {}

test rising_root-1.2 {a falling crossing is passed over for the rising one} -body {
    near [measure::rising_root {1 2 3 4 5} {1 -1 -2 2 3}] 3.5 1e-12
} -result {}

test rising_root-1.3 {descending input gives the same root} -body {
    near [measure::rising_root {4 3 2 1} {3 1 -1 -3}] 2.5 1e-12
} -result {}

test rising_root-1.4 {no crossing fails} -body {
    measure::rising_root {1 2 3} {-3 -2 -1}
} -returnCodes error -match glob -result {*no rising zero crossing*}

test drop_repeats-1.1 {the last sample of a repeated time is kept} -body {
    set table [measure::drop_repeats [dict create time {0 1 1 2 3 3} v {10 11 12 13 14 15}]]
    list [dict get $table time] [dict get $table v]
} -result {{0 1 2 3} {10 12 13 15}}

test drop_repeats-1.2 {a time that goes backwards fails} -body {
    measure::drop_repeats [dict create time {0 2 1} v {1 2 3}]
} -returnCodes error -match glob -result {*goes backwards*}

test drop_repeats-1.3 {a table without time fails} -body {
    measure::drop_repeats [dict create frequency {1 2} v {1 2}]
} -returnCodes error -match glob -result {*no time column*}

test fine_band-1.1 {band holds the half-power points and no more than two steps beyond} -body {
    set coarse [log_sweep 0.8e9 6e9 100]
    lassign [response $coarse $f0 $q 1] re im
    lassign [measure::fine_band $coarse [measure::magnitude $re $im]] low high
    set step [expr {10.0 ** (2.0 / 100)}]
    list [expr {$low < $flow && $low > $flow / $step}] [expr {$high > $fhigh && $high < $fhigh * $step}]
} -result {1 1}

test fine_band-1.2 {a narrow peak between coarse points is still inside} -body {
    set coarse [log_sweep 0.8e9 6e9 100]
    lassign [response $coarse 2.451e9 200.0 1] re im
    lassign [measure::fine_band $coarse [measure::magnitude $re $im]] low high
    list [expr {$low < 2.451e9 && $high > 2.451e9}] [expr {$high / $low < 1.1}]
} -result {1 1}

test fine_band-1.3 {descending input gives the same band} -body {
    set coarse [log_sweep 0.8e9 6e9 100]
    lassign [response $coarse $f0 $q 1] re im
    set mags [measure::magnitude $re $im]
    expr {[measure::fine_band $coarse $mags] eq [measure::fine_band [lreverse $coarse] [lreverse $mags]]}
} -result 1

test fine_band-1.4 {a response falling to the end runs to that end} -body {
    set coarse [log_sweep 1e9 4e9 100]
    lassign [response $coarse 0.5e9 2.0 1] re im
    lassign [measure::fine_band $coarse [measure::magnitude $re $im]] low high
    list [expr {$low == [lindex $coarse 0]}] [expr {$high < 2e9}]
} -result {1 1}

test fine_band-1.5 {a garbled magnitude fails} -body {
    measure::fine_band {1e9 2e9 3e9} {0.1 x 0.2}
} -returnCodes error -match glob -result {*non-numeric*}

test band_inside-1.1 {a window with room beyond both half-power points holds the band} -body {
    set window [log_sweep [expr {$flow / 1.05}] [expr {$fhigh * 1.05}] 2000]
    lassign [response $window $f0 $q 1] re im
    measure::band_inside $window [measure::magnitude $re $im] 1.02
} -result 1

test band_inside-1.2 {a window that stops short of the high half-power point does not} -body {
    set window [log_sweep [expr {$flow / 1.05}] [expr {$fhigh * 0.99}] 2000]
    lassign [response $window $f0 $q 1] re im
    measure::band_inside $window [measure::magnitude $re $im] 1.02
} -result 0

test band_inside-1.3 {too little room beyond the low half-power point does not} -body {
    set window [log_sweep [expr {$flow / 1.01}] [expr {$fhigh * 1.05}] 2000]
    lassign [response $window $f0 $q 1] re im
    measure::band_inside $window [measure::magnitude $re $im] 1.02
} -result 0

test band_inside-1.4 {a window beside the peak does not} -body {
    set window [log_sweep 1e9 2e9 2000]
    lassign [response $window $f0 $q 1] re im
    measure::band_inside $window [measure::magnitude $re $im] 1.02
} -result 0

test band_inside-1.5 {a short magnitude list fails} -body {
    measure::band_inside {1e9 2e9 3e9 4e9} {0.1 0.2 0.1} 1.02
} -returnCodes error -match glob -result {*has 4 values but mags has 3*}

test merge_sweeps-1.1 {fine points replace the coarse ones in their span} -body {
    set merged [measure::merge_sweeps \
        [dict create freq {1 2 3 4 5 6} mag {10 20 30 40 50 60}] \
        [dict create freq {2.5 3 3.5 4} mag {25 31 35 41}]]
    list [dict get $merged freq] [dict get $merged mag]
} -result {{1 2 2.5 3 3.5 4 5 6} {10 20 25 31 35 41 50 60}}

test merge_sweeps-1.2 {a fine sweep outside the coarse one fails} -body {
    measure::merge_sweeps [dict create freq {1 2 3} mag {1 2 3}] [dict create freq {2.5 3.5} mag {2 3}]
} -returnCodes error -match glob -result {*not inside the coarse one*}

test merge_sweeps-1.3 {different columns fail} -body {
    measure::merge_sweeps [dict create freq {1 2 3} mag {1 2 3}] [dict create freq {1.5 2} re {2 3}]
} -returnCodes error -match glob -result {*different columns*}

test merge_sweeps-1.4 {a short column fails} -body {
    measure::merge_sweeps [dict create freq {1 2 3} mag {1 2}] [dict create freq {1.5 2} mag {2 3}]
} -returnCodes error -match glob -result {*has 2 values, not 3*}

# CLEANUP

file delete -force -- $scratch
cleanupTests
