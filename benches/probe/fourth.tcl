source [file join [file dirname [info script]] .. .. scripts sweep.tcl]
source [file join [file dirname [info script]] .. .. scripts bench4.tcl]

bench::init

namespace eval fourth {
    variable spice [file join [pwd] spice narrow_gyre4.spice]
    variable sweep "ac dec 1000 0.8e9 6e9"
}

# FLAT CORE
# filter_core4's lines at the top level with vss tied to 0, so that the decks can reach
# X_A and X_B. Its port names are the names that bench::pin_lines drives.
proc fourth::core_words {} {
    return [bench4::core_words]
}

proc fourth::pins {fcode qcode} {
    return [bench::pin_lines $fcode $qcode {
        "vboost bs 0 0" "rboost bs boost_en 1k"
        "vdiven ds 0 0" "rdiven ds div_en 1k"
        "vtsel ts 0 0" "rtsel ts tsel 1k"}]
}

proc fourth::lines {fcode qcode extra} {
    variable spice
    set lines [list ".include $spice"]
    foreach words [fourth::core_words] {lappend lines [join $words " "]}
    lappend lines [fourth::pins $fcode $qcode] {*}$extra
    return $lines
}

# AC RESPONSE
# Overall gain from the source to the mixer gates, tank A from the source, and G_AB from
# X_A to X_B, all from one run. bench::ac is replaced, so the sweep's code search runs on
# the fourth-order response.
proc bench::ac {fcode qcode} {
    variable acmemo
    set key $fcode,$qcode
    if {[dict exists $acmemo $key]} {return [dict get $acmemo $key]}
    set table [bench::run_table ac4_f${fcode}_q$qcode \
        [fourth::lines $fcode $qcode [list [bench::source_lines "ac 1"] \
            ".save v(xap) v(xan) v(xbp) v(xbn) v(outp) v(outn)"]] \
        [list $fourth::sweep \
            "let h = v(outp) - v(outn)" \
            "let a = v(xap) - v(xan)" \
            "let g = (v(xbp) - v(xbn)) / a" \
            "let hr = real(h)" "let hi = imag(h)" \
            "let ar = real(a)" "let ai = imag(a)" \
            "let gr = real(g)" "let gi = imag(g)"] \
        {hr hi ar ai gr gi}]
    set result [dict create freq [dict get $table frequency] \
        re [dict get $table hr] im [dict get $table hi]]
    dict set result mag [measure::magnitude [dict get $table hr] [dict get $table hi]]
    foreach part {a g} {
        dict set result ${part}re [dict get $table ${part}r]
        dict set result ${part}im [dict get $table ${part}i]
        dict set result ${part}mag [measure::magnitude [dict get $table ${part}r] [dict get $table ${part}i]]
    }
    dict set acmemo $key $result
    return $result
}

# A code counts as growing when the overall response or tank A's shows it.
proc bench::response {fcode qcode} {
    set r [bench::ac $fcode $qcode]
    set freq [dict get $r freq]
    set mag [dict get $r mag]
    lassign [measure::peak $freq $mag] f0 peak
    set q [measure::q $freq $mag]
    set growing [expr {[measure::growing $freq [dict get $r re] [dict get $r im]]
        || [measure::growing $freq [dict get $r are] [dict get $r aim]]}]
    return [dict create f0 $f0 q $q peak $peak growing $growing]
}

# ROUND TRIP
# A current into X_B with the source idle gives G_BA from X_B back to X_A. The product
# with G_AB at the same frequencies is the loop gain through the coupling stage.
proc fourth::round_trip {fcode qcode} {
    set table [fourth::injected $fcode $qcode b]
    set r [bench::ac $fcode $qcode]
    set loop {}
    foreach fr [dict get $r gre] fi [dict get $r gim] br [dict get $table gr] bi [dict get $table gi] {
        lappend loop [expr {hypot($fr * $br - $fi * $bi, $fr * $bi + $fi * $br)}]
    }
    return [list [dict get $r freq] $loop]
}

# A differential current of 1 uA into X of one tank (a or b) with the source idle. The
# table holds that tank's impedance (zmag) and the ratio of the other X to this one.
proc fourth::injected {fcode qcode tank} {
    variable sweep
    set name inj${tank}_f${fcode}_q$qcode
    variable memo
    if {[info exists memo($name)]} {return $memo($name)}
    set here [expr {$tank eq "a" ? "xa" : "xb"}]
    set there [expr {$tank eq "a" ? "xb" : "xa"}]
    set memo($name) [bench::run_table $name \
        [fourth::lines $fcode $qcode [list [bench::source_lines "ac 0"] \
            "iinjp 0 ${here}p dc 0 ac 1u" "iinjn 0 ${here}n dc 0 ac 1u 180" \
            ".save v(xap) v(xan) v(xbp) v(xbn)"]] \
        [list $sweep \
            "let zmag = mag(v(${here}p) - v(${here}n)) / 2e-6" \
            "let g = (v(${there}p) - v(${there}n)) / (v(${here}p) - v(${here}n))" \
            "let gr = real(g)" "let gi = imag(g)"] \
        {zmag gr gi}]
    return $memo($name)
}

# SUPPLY CURRENT BY BLOCK
# As bench::block_currents, on filter_core4: an ammeter in each block's vdd pin, the mean
# over the last 100 ns of a 600 ns filter-mode transient.
proc fourth::block_currents {fcode qcode} {
    variable spice
    set lines [list ".include $spice"]
    set blocks {}
    foreach words [fourth::core_words] {
        set position [expr {[llength $words] - 3}]
        if {[string match x* [lindex $words 0]] && [lindex $words $position] eq "vdd"} {
            set name [lindex $words 0]
            set words [lreplace $words $position $position vdd_$name]
            lappend lines "vm_$name vdd vdd_$name 0"
            lappend blocks $name
        }
        lappend lines [join $words " "]
    }
    lappend lines [fourth::pins $fcode $qcode] "rsp inp 0 25" "rsn inn 0 25"
    set vectors [lmap block $blocks {string cat "i(vm_" $block ")"}]
    set table [bench::run_table current4_f${fcode}_q$qcode $lines {"tran 1n 600n 0 1n"} $vectors]
    set time [dict get $table time]
    set result {}
    foreach block $blocks vector $vectors {
        lappend result [string range $block 1 end] [expr {abs([measure::time_mean $time [dict get $table $vector] 500e-9 600e-9])}]
    }
    return $result
}

# CENTRE CODES
# FOURTH_CODES (f0 code, Q code) skips the search.
if {[info exists ::env(FOURTH_CODES)]} {
    lassign [split $::env(FOURTH_CODES) ,] fcode qcode
} else {
    lassign [sweep::centre 8] fcode qcode
}
set centre [bench::response $fcode $qcode]
if {[dict get $centre growing]} {error "fourth: codes $fcode and $qcode grow"}
set r [bench::ac $fcode $qcode]
set freq [dict get $r freq]
set f0 [dict get $centre f0]

# TANKS
lassign [measure::peak $freq [dict get $r amag]] fa
lassign [measure::peak $freq [dict get $r gmag]] fb
set gab [measure::lookup $freq [dict get $r gmag] $f0]
set qa [measure::q $freq [dict get $r amag]]
set qb [measure::q $freq [dict get $r gmag]]

# TANKS ON THEIR OWN
# Each tank's impedance peak with a current into its X, free of the slope of the stage
# that drives it.
set za [fourth::injected $fcode $qcode a]
set zb [fourth::injected $fcode $qcode b]
lassign [measure::peak [dict get $za frequency] [dict get $za zmag]] fza peakza
lassign [measure::peak [dict get $zb frequency] [dict get $zb zmag]] fzb peakzb

if {[info exists ::env(FOURTH_QUICK)]} {
    bench::note "quick run at f0 code $fcode, Q code $qcode, [bench::views], corner $bench::corner"
    foreach {name value} [list f0_ghz [expr {$f0 / 1e9}] q [dict get $centre q] \
            gain_db [expr {20.0 * log10([dict get $centre peak])}] \
            tank_a_f0_ghz [expr {$fa / 1e9}] tank_b_f0_ghz [expr {$fb / 1e9}] \
            tank_offset_pct [expr {100.0 * abs($fa - $fb) / $f0}] tank_a_q $qa tank_b_q $qb g_ab $gab] {
        bench::figure $name $value
    }
    exit 0
}

# NOISE AT THE PEAK
set body [join [list \
    {*}[fourth::lines $fcode $qcode [list [bench::source_lines "ac 1"]]] \
    [bench::control [list \
        "noise v(outp,outn) vsrc lin 3 [expr {0.999 * $f0}] [expr {1.001 * $f0}] 1" \
        "setplot noise1" \
        "wrdata noise4.dat inoise_spectrum onoise_spectrum"]]] \n]
bench::ngspice [bench::deck noise4 $body] noise4.dat
set noise [measure::read_table [file join $bench::dir noise4.dat]]
set nf [measure::nf_db [dict get $noise frequency] [dict get $noise inoise_spectrum] $f0 50]

# Q CODE ENDS AND THE LARGEST STABLE CODE
set low [bench::response $fcode 0]
set high [bench::response $fcode 63]
set top 63
if {[dict get $high growing]} {
    set lo $qcode
    set hi 63
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[dict get [bench::response $fcode $mid] growing]} {set hi $mid} else {set lo $mid}
    }
    set top $lo
}
set stable [bench::response $fcode $top]

# ROUND TRIP AT THE TOP CODE AND AT THE CENTRE
proc loop_figures {fcode qcode} {
    lassign [fourth::round_trip $fcode $qcode] freq loop
    set f [dict get [bench::response $fcode $qcode] f0]
    set inband {}
    foreach x $freq y $loop {if {$x > 0.8 * $f && $x < 1.2 * $f} {lappend inband $y}}
    return [list [measure::lookup $freq $loop $f] [tcl::mathfunc::max {*}$inband]]
}
lassign [loop_figures $fcode 63] trip_top trip_top_max
lassign [loop_figures $fcode $qcode] trip_centre trip_centre_max

# RINGDOWN AT THE TOP Q CODE
# As the ringdown bench, three windows at X_B and the worse ratio, but a 0.5 mV step,
# since X_B rings with the gain of both tanks.
set windows {{3e-9 8e-9} {23e-9 28e-9} {43e-9 48e-9}}
set table [bench::run_table ring4_f${fcode}_q63 \
    [fourth::lines $fcode 63 [list [bench::source_lines "pwl(0 0 1n 0 1.02n 0.5m)"] \
        ".save v(xbp) v(xbn)"]] \
    {"tran 2p 49n 0 4p" "let vx = v(xbp) - v(xbn)"} vx]
set time [dict get $table time]
set vx [dict get $table vx]
lassign [lmap window $windows {measure::envelope $time $vx {*}$window}] a1 a2 a3
set decay [expr {$a2 / $a1}]
if {$a2 > 20e-6} {
    set decay [expr {max($decay, $a3 / $a2)}]
    if {![measure::still_falling $time $vx $windows]} {set decay [expr {max($decay, 1.0)}]}
}

# SUPPLY CURRENT AT THE CENTRE CODES
set total 0.0
set currents [fourth::block_currents $fcode $qcode]
foreach {block amps} $currents {set total [expr {$total + $amps}]}

bench::note "[bench::views], corner $bench::corner, filter_core4, $bench::runs ngspice runs"
bench::note "centre codes: f0 code $fcode, Q code $qcode (overall Q nearest 8); top stable Q code $top"
bench::figure f0_code $fcode
bench::figure q_code $qcode
bench::figure f0_ghz [expr {$f0 / 1e9}]
bench::figure q [dict get $centre q]
bench::figure gain_db [expr {20.0 * log10([dict get $centre peak])}]
bench::figure rejection_db [measure::rejection_db $freq [dict get $r mag] 1.8e9]
bench::figure nf_db $nf
bench::figure tank_a_f0_ghz [expr {$fa / 1e9}]
bench::figure tank_b_f0_ghz [expr {$fb / 1e9}]
bench::figure tank_offset_pct [expr {100.0 * abs($fa - $fb) / $f0}]
bench::figure tank_a_own_f0_ghz [expr {$fza / 1e9}]
bench::figure tank_b_own_f0_ghz [expr {$fzb / 1e9}]
bench::figure tank_own_offset_pct [expr {100.0 * abs($fza - $fzb) / $f0}]
bench::figure tank_b_over_a_impedance [expr {$peakzb / $peakza}]
bench::figure tank_a_q $qa
bench::figure tank_b_q $qb
bench::figure g_ab $gab
bench::figure q_code0 [dict get $low q]
bench::figure growing_code0 [dict get $low growing]
bench::figure q_code63 [dict get $high q]
bench::figure growing_code63 [dict get $high growing]
bench::figure top_stable_code $top
bench::figure q_top_stable [dict get $stable q]
bench::figure f0_code0_ghz [expr {[dict get $low f0] / 1e9}]
bench::figure f0_top_stable_ghz [expr {[dict get $stable f0] / 1e9}]
bench::figure decay_ratio_top $decay
bench::figure first_ring_mv_top [expr {$a1 * 1e3}]
bench::figure round_trip_top $trip_top
bench::figure round_trip_top_band_max $trip_top_max
bench::figure round_trip_centre $trip_centre
bench::figure round_trip_centre_band_max $trip_centre_max
foreach {block amps} $currents {bench::figure current_${block}_ma [expr {1e3 * $amps}]}
bench::figure current_ma [expr {1e3 * $total}]
bench::figure power_mw [expr {1e3 * ($total + 50e-6) * $bench::vdd}]
