source [file join [file dirname [info script]] .. scripts bench4.tcl]

bench::init

# CODES AND FILTER-MODE F0
lassign [bench4::centre] fcode qcode
set f0 [bench4::tank_f0 $fcode $qcode]
bench::note "[bench::views], filter_core4, corner $bench::corner, f0 code $fcode, Q code $qcode"
bench::figure f0_ghz [expr {[dict get $f0 f0] / 1e9}]
bench::figure tank_a_f0_ghz [expr {[dict get $f0 a] / 1e9}]
bench::figure tank_b_f0_ghz [expr {[dict get $f0 b] / 1e9}]

# EACH TANK SELECTED FROM FILTER MODE
# boost_en and div_en rise at 5 ns; swing and frequency are read over the last 50 ns.
# TSEL_SKIP_SELECT=1 leaves these two runs out.
set t_on 5e-9
set t_stop 200e-9
set loops {v(xloopa.mg) v(xloopb.mg) v(xloopa.int) v(xloopb.int)}
set selections [expr {[info exists ::env(TSEL_SKIP_SELECT)] && $::env(TSEL_SKIP_SELECT) ? {} : {0 1}}]
foreach tsel $selections tank {a b} other {b a} {
    if {$tsel eq ""} {continue}
    set table [bench4::testmode_core sel_$tank $fcode $qcode [list $t_on] \
        [expr {$tsel ? [list 0] : {}}] $t_stop $loops]
    set run [bench4::tank_figures $table $tank 150e-9 200e-9]
    set idle [bench4::tank_figures $table $other 150e-9 200e-9]
    set fx [dict get $run fx]
    set fdiv [bench4::div_frequency $table 150e-9 200e-9]
    set ftank [dict get $f0 $tank]
    bench::figure sel${tank}_swing_${tank}_mv [expr {1e3 * [dict get $run swing]}]
    bench::figure sel${tank}_swing_${other}_mv [expr {1e3 * [dict get $idle swing]}]
    bench::figure sel${tank}_f_x_ghz [expr {$fx / 1e9}]
    bench::figure sel${tank}_f_div_ghz [expr {$fdiv / 1e9}]
    bench::figure sel${tank}_pull_pct [expr {$fx > 0 ? 100.0 * ($fx - $ftank) / $ftank : -100}]
    if {[dict get $run swing] > 2e-3} {
        bench::figure sel${tank}_start_ns [expr {1e9 * [measure::start_time [dict get $table time] \
            [dict get $table vx$tank] $t_on {150e-9 200e-9}]}]
    }
    foreach node {mg int} {
        bench::figure sel${tank}_${other}_${node}_v [measure::time_mean [dict get $table time] \
            [dict get $table v(xloop$other.$node)] 190e-9 200e-9]
    }
}

# RE-ENTRY
# Tank A for 150 ns, test lowered, tsel raised 2 ns later, and test raised again after
# each gap in TSEL_GAPS (ns); tank B is then read as above and compared with its run from
# filter mode.
set gaps [expr {[info exists ::env(TSEL_GAPS)] ? $::env(TSEL_GAPS) : "100"}]
foreach gap $gaps {
    set t_off [expr {$t_on + 150e-9}]
    set t_again [expr {$t_off + $gap * 1e-9}]
    set t_end [expr {$t_again + 195e-9}]
    set table [bench4::testmode_core reentry_$gap $fcode $qcode [list $t_on $t_off $t_again] \
        [list [expr {$t_off + 2e-9}]] $t_end $loops]
    set run [bench4::tank_figures $table b [expr {$t_end - 50e-9}] $t_end]
    set idle [bench4::tank_figures $table a [expr {$t_end - 50e-9}] $t_end]
    set fx [dict get $run fx]
    bench::figure gap${gap}_swing_b_mv [expr {1e3 * [dict get $run swing]}]
    bench::figure gap${gap}_swing_a_mv [expr {1e3 * [dict get $idle swing]}]
    bench::figure gap${gap}_f_x_ghz [expr {$fx / 1e9}]
    bench::figure gap${gap}_f_div_ghz [expr {[bench4::div_frequency $table [expr {$t_end - 50e-9}] $t_end] / 1e9}]
    bench::figure gap${gap}_pull_pct [expr {$fx > 0 ? 100.0 * ($fx - [dict get $f0 b]) / [dict get $f0 b] : -100}]
    bench::figure gap${gap}_b_mg_at_test_v [measure::lookup [dict get $table time] [dict get $table v(xloopb.mg)] $t_again]
}
