source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

# CODE ENDS
# Test mode at the lowest and highest f0 codes on the analog core alone. boost_en and
# div_en rise together at t_test, as the logic raises them, and the source carries the
# same seeded noise as the testmode bench to start the tank.
set t_test 5e-9
set t_stop 150e-9
set settle [list 120e-9 $t_stop]

set swings {}
set pulls {}
set starts {}
foreach fcode {0 63} {
    set qcode [sweep::q_code 8 $fcode]
    set f0 [dict get [bench::response $fcode $qcode] f0]

    set core [bench::core_lines $fcode 0]
    set step "pwl(0 0 $t_test 0 [expr {$t_test + 50e-12}] $bench::vdd)"
    regsub {vboost bs 0 \S+} $core "vboost bs 0 $step" core
    regsub {vdiven ds 0 \S+} $core "vdiven ds 0 $step" core

    set name ends_f$fcode
    set body [join [list \
        $core \
        [bench::source_lines "trrandom(2 10p 0 200u 0)"] \
        ".save v(xdut.xp) v(xdut.xn)" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 5p $t_stop 0 5p" \
        "let vx = v(xdut.xp) - v(xdut.xn)" \
        "wrdata $name.dat vx" \
        ".endc"] \n]
    bench::ngspice [bench::deck $name $body] $name.dat
    set table [measure::drop_repeats [measure::read_table [file join $bench::dir $name.dat]]]
    set time [dict get $table time]
    set vx [dict get $table vx]

    set swing [expr {1e3 * [measure::envelope $time $vx {*}$settle]}]
    set fosc [measure::frequency $time $vx {*}$settle]
    set pull [expr {100.0 * ($fosc - $f0) / $f0}]
    set start [expr {1e9 * [measure::start_time $time $vx $t_test $settle]}]

    bench::note "[bench::views], corner $bench::corner, f0 code $fcode, filter-mode Q code $qcode"
    bench::figure ends_f${fcode}_f0_filter_ghz [expr {$f0 / 1e9}]
    bench::figure ends_f${fcode}_f_osc_ghz [expr {$fosc / 1e9}]
    bench::figure ends_f${fcode}_swing_mv $swing
    bench::figure ends_f${fcode}_pull_pct $pull
    bench::figure ends_f${fcode}_start_ns $start
    lappend swings $swing
    lappend pulls [expr {abs($pull)}]
    lappend starts $start
}

# SUMMARY
bench::figure ends_swing_mv_min [tcl::mathfunc::min {*}$swings]
bench::figure ends_swing_mv_max [tcl::mathfunc::max {*}$swings]
bench::figure ends_pull_pct_max [tcl::mathfunc::max {*}$pulls]
bench::figure ends_start_ns_max [tcl::mathfunc::max {*}$starts]
