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

    set name ends_f$fcode
    set table [bench::testmode_core $name $fcode $t_test $t_stop]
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
