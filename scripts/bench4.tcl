source [file join [file dirname [info script]] sweep.tcl]

namespace eval bench4 {
    variable sweep "ac dec 1000 0.8e9 6e9"
}

proc bench4::spice {} {
    return [file join $bench::root spice narrow_gyre4.spice]
}

# FLAT CORE
# filter_core4's lines at the top level with vss tied to 0, so that a deck can reach the
# tank nodes and the loops by name.
proc bench4::core_words {} {
    set saved [list $bench::core $bench::levels]
    set bench::core filter_core4
    set bench::levels {narrow_gyre.spice narrow_gyre4.spice}
    set words [bench::core_words]
    lassign $saved bench::core bench::levels
    return $words
}

# The flat core at the codes, with boost_en, div_en and tsel driven through 1 kohm from the
# three source values given (a level or a pwl).
proc bench4::core_lines {fcode qcode boost div tsel} {
    set lines [list ".include [bench4::spice]"]
    foreach words [bench4::core_words] {lappend lines [join $words " "]}
    lappend lines [bench::pin_lines $fcode $qcode [list \
        "vboost bs 0 $boost" "rboost bs boost_en 1k" \
        "vdiven ds 0 $div" "rdiven ds div_en 1k" \
        "vtsel ts 0 $tsel" "rtsel ts tsel 1k"]]
    return $lines
}

# AC RESPONSE
# Overall gain to the mixer gates, tank A from the source, and X_B over X_A (tank B's own
# section) from one run. It takes the place of bench::ac, so the sweep's code search runs
# on the fourth-order response.
proc bench::ac {fcode qcode} {
    variable acmemo
    set key $fcode,$qcode
    if {[dict exists $acmemo $key]} {return [dict get $acmemo $key]}
    set table [bench::run_table ac4_f${fcode}_q$qcode \
        [list {*}[bench4::core_lines $fcode $qcode 0 0 0] [bench::source_lines "ac 1"] \
            ".save v(xap) v(xan) v(xbp) v(xbn) v(outp) v(outn)"] \
        [list $bench4::sweep \
            "let h = v(outp) - v(outn)" \
            "let a = v(xap) - v(xan)" \
            "let g = (v(xbp) - v(xbn)) / a" \
            "let hr = real(h)" "let hi = imag(h)" \
            "let ar = real(a)" "let ai = imag(a)" \
            "let gr = real(g)" "let gi = imag(g)"] \
        {hr hi ar ai gr gi}]
    set result [dict create freq [dict get $table frequency] \
        re [dict get $table hr] im [dict get $table hi] \
        mag [measure::magnitude [dict get $table hr] [dict get $table hi]] \
        amag [measure::magnitude [dict get $table ar] [dict get $table ai]] \
        gmag [measure::magnitude [dict get $table gr] [dict get $table gi]]]
    dict set acmemo $key $result
    return $result
}

# The code search reads f0, Q and the growing flag through bench::peak_ac, whose AC
# session holds the core of bench::order. The benches that source this file keep order 2
# and build the fourth-order core themselves, so the search reads the response above.
proc bench::peak_ac {fcode qcode} {
    return [bench::ac $fcode $qcode]
}

# Filter-mode f0 of the whole response and of each tank's own section
proc bench4::tank_f0 {fcode qcode} {
    set r [bench::ac $fcode $qcode]
    set freq [dict get $r freq]
    lassign [measure::peak $freq [dict get $r mag]] f0
    lassign [measure::peak $freq [dict get $r amag]] fa
    lassign [measure::peak $freq [dict get $r gmag]] fb
    return [dict create f0 $f0 a $fa b $fb]
}

# CENTRE CODES
# FOURTH_CODES (f0 code, Q code) skips the search, which otherwise finds the f0 code
# nearest 2.44 GHz at the Q code nearest an overall Q of 8.
proc bench4::centre {} {
    if {[info exists ::env(FOURTH_CODES)] && $::env(FOURTH_CODES) ne ""} {
        return [split $::env(FOURTH_CODES) ,]
    }
    return [sweep::centre 8]
}

# TEST MODE
# Low throughout (no times), high throughout (time 0), or toggled at the listed times
# with 50 ps edges, starting low
proc bench4::steps {times} {
    variable ::bench::vdd
    if {![llength $times]} {return 0}
    if {$times eq {0}} {return $vdd}
    set points {0 0}
    set level 0
    foreach t $times {
        lappend points $t $level
        set level [expr {$level ? 0 : $vdd}]
        lappend points [expr {$t + 50e-12}] $level
    }
    return "pwl($points)"
}

# Per tank: envelope of X over the window, frequency of X, and the frequency that div_clk
# shows (16 times its edge rate) over the same window.
proc bench4::tank_figures {table tank t1 t2} {
    set time [dict get $table time]
    set x [dict get $table vx$tank]
    set swing [measure::envelope $time $x $t1 $t2]
    set fx [expr {$swing > 2e-3 ? [measure::frequency $time $x $t1 $t2] : 0}]
    return [dict create swing $swing fx $fx]
}

proc bench4::div_frequency {table t1 t2} {
    variable ::bench::vdd
    set time [dict get $table time]
    lassign [measure::window_indices $time $t1 $t2] first last
    set edges [measure::crossings $time [dict get $table v(div_clk)] $first $last [expr {$vdd / 2}] 1]
    if {[llength $edges] < 3} {return 0}
    return [expr {16.0 * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# filter_core4 at the codes with boost_en and div_en stepped together at the times given,
# tsel stepped at its own times, seeded source noise, and a transient to t_stop that writes
# vxa and vxb (the differential voltages at X_A and X_B), div_clk and the vectors given.
proc bench4::testmode_core {name fcode qcode test_times tsel_times t_stop {vectors {}}} {
    variable ::bench::dir
    set test [bench4::steps $test_times]
    set vectors [list v(div_clk) {*}$vectors]
    set body [join [list \
        {*}[bench4::core_lines $fcode $qcode $test $test [bench4::steps $tsel_times]] \
        [bench::source_lines "trrandom(2 10p 0 200u 0)"] \
        ".save v(xap) v(xan) v(xbp) v(xbn) [join $vectors]" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 5p $t_stop 0 5p" \
        "let vxa = v(xap) - v(xan)" \
        "let vxb = v(xbp) - v(xbn)" \
        "wrdata $name.dat vxa vxb [join $vectors]" \
        ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat
    return [measure::drop_repeats [measure::read_table [file join $dir $name.dat]]]
}

# WHOLE CIRCUIT
# narrow_gyre4 with its logic, the tester pins driven through 50 ohm as in
# bench::whole_lines, and test and tsel from the two source values given.
proc bench4::whole_lines {fcode qcode test tsel} {
    variable ::bench::vdd
    return [list \
        ".include [bench4::spice]" \
        "xdut inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5 tsel test tclk rst_n count0 count1 count2 count3 count4 count5 count6 count7 done vdd 0 narrow_gyre4" \
        "vdd vdd 0 {vdd}" \
        "iref vdd iref 50u" \
        "cmixp outp 0 20f" \
        "cmixn outn 0 20f" \
        "vtclk tcs 0 pulse(0 $vdd 2n 50p 50p 4.95n 10n)" "rtclk tcs tclk 50" \
        "vtest ts 0 $test" "rtest ts test 50" \
        "vtsel ss 0 $tsel" "rtsel ss tsel 50" \
        "vrst rs 0 pwl(0 0 5n 0 5.05n $vdd)" "rrst rs rst_n 50" \
        [bench::code_sources f0_ $fcode] \
        [bench::code_sources q_ $qcode]]
}

# The count bits at the sample nearest a time
proc bench4::count_at {table t} {
    variable ::bench::vdd
    set time [dict get $table time]
    set count 0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[measure::lookup $time [dict get $table v(count$bit)] $t] > $vdd / 2} {
            incr count [expr {1 << $bit}]
        }
    }
    return $count
}

# SOURCE NOISE IN WINDOWS
# The seeded Gaussian voltage of testmode (102 uV rms a sample 40 ps apart, the 50 ohm
# density at f0) only over the given windows, as a PWL in an include file of its own.
# Outside them the source is quiet, so the time step is not cut where no tank has to start.
proc bench4::noise_source {name windows seed {sigma 102e-6} {step 40e-12}} {
    variable ::bench::dir
    expr {srand($seed)}
    set points {0 0}
    foreach {t1 t2} $windows {
        lappend points [format %.5e $t1] 0
        # Whole steps short of t2, so that no sample rounds onto the window's end.
        set samples [expr {int(ceil(($t2 - $t1) / $step - 0.5)) - 1}]
        for {set k 1} {$k <= $samples} {incr k} {
            set t [expr {$t1 + $k * $step}]
            set u [expr {max(rand(), 1e-12)}]
            set value [expr {$sigma * sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}]
            lappend points [format %.5e $t] [format %.4e $value]
        }
        lappend points [format %.5e $t2] 0
    }
    set out [open [file join $dir $name.inc] w]
    puts $out "vsrc sp sn dc 0 pwl("
    foreach {t v} $points {puts $out "+ $t $v"}
    puts $out "+ )"
    close $out
    variable ::bench::temp
    set dtemp [format %.4f [expr {16.85 - $temp}]]
    return [list ".include $name.inc" \
        "rsp sp inp 25 dtemp=$dtemp" \
        "rsn inn sn 25 dtemp=$dtemp" \
        "rgp sp 0 1meg dtemp=$dtemp" \
        "rgn sn 0 1meg dtemp=$dtemp"]
}
