source [file join [file dirname [info script]] .. scripts bench.tcl]

bench::init
if {$bench::order != 4} {error "pair: the bench needs the fourth-order core (--order 4)"}

# The tanks are compared at fixed codes, so the bench needs no code search: the lowest,
# middle and highest f0 codes, at a middle Q code for the offset and at the top Q code for
# the round trip.
set fcodes {0 32 63}
set qmiddle 32
set qtop 63

# The mismatch samples take f0 code 32 alone, without the round trip (--spread).
set spread [expr {[lsearch -exact $argv --spread] >= 0}]
if {$spread} {set fcodes {32}}

# TANK NODES
# One AC run at the codes given, driven from the source or, with the source idle, by a
# differential current into X_B. Returns the complex differential voltages at X_A and X_B.
# Every run goes to the AC session, which holds the injection into X_B with no AC drive;
# each run sets the source's and the injection's AC magnitudes for its drive.
set bench::session_lines [list "iinjp 0 xdut.xbp dc 0 ac 0" "iinjn 0 xdut.xbn dc 0 ac 0 180"]

proc tank_ac {name fcode qcode drive} {
    switch -- $drive {
        source {set levels {1 0}}
        xb {set levels {0 1u}}
        default {error "pair: no drive $drive"}
    }
    lassign $levels source injection
    return [bench::session_run $fcode $qcode $name "dec 2000 0.8e9 6e9" {
        ar "real(v(xdut.xap) - v(xdut.xan))" ai "imag(v(xdut.xap) - v(xdut.xan))"
        br "real(v(xdut.xbp) - v(xdut.xbn))" bi "imag(v(xdut.xbp) - v(xdut.xbn))"
        outr "real(v(outp) - v(outn))" outi "imag(v(outp) - v(outn))"
    } [list "alter vsrc acmag = $source" "alter iinjp acmag = $injection" "alter iinjn acmag = $injection"]]
}

proc mag {table node} {
    return [lmap re [dict get $table ${node}r] im [dict get $table ${node}i] {expr {hypot($re, $im)}}]
}

# |num / den| over frequency
proc ratio_mag {table num den} {
    return [lmap n [mag $table $num] d [mag $table $den] {expr {$n / $d}}]
}

set offset_worst 0
set loop_worst 0
foreach fcode $fcodes {
    # TANK OFFSET
    # Tank A's peak is that of X_A against the source, and tank B's that of X_B against
    # X_A, since gm_couple is flat over the band.
    set forward [tank_ac pair_f${fcode}_q$qmiddle $fcode $qmiddle source]
    set freq [dict get $forward frequency]
    lassign [measure::peak $freq [mag $forward a]] f_a
    lassign [measure::peak $freq [ratio_mag $forward b a]] f_b
    set offset [expr {200.0 * abs($f_a - $f_b) / ($f_a + $f_b)}]
    bench::figure f_a_ghz_f$fcode [expr {$f_a / 1e9}]
    bench::figure f_b_ghz_f$fcode [expr {$f_b / 1e9}]
    bench::figure tank_offset_pct_f$fcode $offset
    set offset_worst [expr {max($offset_worst, $offset)}]
    if {$spread} {
        lassign [measure::peak $freq [mag $forward out]] f0
        bench::figure f0_ghz [expr {$f0 / 1e9}]
        bench::figure q [measure::q $freq [mag $forward out]]
        continue
    }

    # ROUND TRIP
    # G_AB from the source run and G_BA from a current into X_B with the source idle; the
    # largest product over the sweep counts.
    set top [tank_ac pair_f${fcode}_q$qtop $fcode $qtop source]
    set back [tank_ac pair_back_f${fcode}_q$qtop $fcode $qtop xb]
    if {[dict get $top frequency] ne [dict get $back frequency]} {
        error "pair: the two round-trip runs have different frequency points"
    }
    set loop 0.0
    foreach forward_gain [ratio_mag $top b a] reverse_gain [ratio_mag $back a b] {
        set loop [expr {max($loop, $forward_gain * $reverse_gain)}]
    }
    lassign [measure::peak [dict get $top frequency] [ratio_mag $top b a]] - gab_top
    bench::figure gain_ab_top_f$fcode $gab_top
    bench::figure round_trip_f$fcode $loop
    set loop_worst [expr {max($loop_worst, $loop)}]
}

bench::figure tank_offset_pct $offset_worst
if {$spread} {
    bench::note "[bench::views], corner $bench::corner, sample seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {none}}], f0 code 32, Q code $qmiddle"
} else {
    bench::note "[bench::views], corner $bench::corner, f0 codes [join $fcodes {, }], offset at Q code $qmiddle, round trip at Q code $qtop"
    bench::figure round_trip $loop_worst
}
