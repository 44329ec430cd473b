source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init
if {$bench::order != 4} {error "pair: the bench needs the fourth-order core (--order 4)"}

# TANK NODES
# One AC run at the codes given, driven from the source or, with the source idle, by a
# differential current into X_B. Returns the complex differential voltages at X_A and X_B.
proc tank_ac {name fcode qcode drive} {
    switch -- $drive {
        source {set lines [list [bench::source_lines "ac 1"]]}
        xb {
            set lines [list [bench::source_lines "ac 0"] \
                "iinjp 0 xdut.xbp dc 0 ac 1u" "iinjn 0 xdut.xbn dc 0 ac 1u 180"]
        }
        default {error "pair: no drive $drive"}
    }
    set table [bench::run_table $name [list [bench::core_lines $fcode $qcode] {*}$lines] [list \
        "ac dec 2000 0.8e9 6e9" \
        "let va = v(xdut.xap) - v(xdut.xan)" \
        "let vb = v(xdut.xbp) - v(xdut.xbn)" \
        "let ar = real(va)" "let ai = imag(va)" "let br = real(vb)" "let bi = imag(vb)"] \
        {ar ai br bi}]
    return $table
}

# |b / a| over frequency, from the tables' real and imaginary parts
proc ratio_mag {table num den} {
    set result {}
    foreach nr [dict get $table ${num}r] ni [dict get $table ${num}i] \
            dr [dict get $table ${den}r] di [dict get $table ${den}i] {
        lappend result [expr {hypot($nr, $ni) / hypot($dr, $di)}]
    }
    return $result
}

proc mag {table node} {
    return [lmap re [dict get $table ${node}r] im [dict get $table ${node}i] {expr {hypot($re, $im)}}]
}

# CENTRE CODES
lassign [sweep::centre] fcode qcode
set overall [bench::response $fcode $qcode]
if {[dict get $overall growing]} {error "pair: codes $fcode and $qcode grow"}
set f0 [dict get $overall f0]

# TANK OFFSET AND COUPLING GAIN
# Tank A's peak is that of X_A against the source; tank B's is that of X_B against X_A,
# since gm_couple is flat over the band.
set forward [tank_ac pair_f${fcode}_q$qcode $fcode $qcode source]
set freq [dict get $forward frequency]
set gab [ratio_mag $forward b a]
lassign [measure::peak $freq [mag $forward a]] f_a
lassign [measure::peak $freq $gab] f_b gab_peak
set offset [expr {100.0 * abs($f_a - $f_b) / $f0}]

# ROUND TRIP AT THE TOP Q CODE
# G_AB from the source run and G_BA from a current into X_B with the source idle; their
# product peaks near the tanks' common f0.
set top 63
set forward_top [tank_ac pair_f${fcode}_q$top $fcode $top source]
set reverse_top [tank_ac pair_rev_f${fcode}_q$top $fcode $top xb]
if {[dict get $forward_top frequency] ne [dict get $reverse_top frequency]} {
    error "pair: the two round-trip runs have different frequency points"
}
set loop 0.0
set loop_f 0.0
foreach f [dict get $forward_top frequency] g1 [ratio_mag $forward_top b a] g2 [ratio_mag $reverse_top a b] {
    if {$g1 * $g2 > $loop} {
        set loop [expr {$g1 * $g2}]
        set loop_f $f
    }
}
lassign [measure::peak [dict get $forward_top frequency] [ratio_mag $forward_top b a]] - gab_top

bench::note "[bench::views], corner $bench::corner, f0 code $fcode, Q code $qcode, round trip at Q code $top"
bench::figure f0_ghz [expr {$f0 / 1e9}]
bench::figure q [dict get $overall q]
bench::figure f_a_ghz [expr {$f_a / 1e9}]
bench::figure f_b_ghz [expr {$f_b / 1e9}]
bench::figure tank_offset_pct $offset
bench::figure gain_ab $gab_peak
bench::figure gain_ab_top $gab_top
bench::figure round_trip $loop
bench::figure round_trip_ghz [expr {$loop_f / 1e9}]
bench::figure f0_code $fcode
bench::figure q_code $qcode
