source [file join [file dirname [info script]] .. scripts bench4.tcl]

bench::init

# CODES AND FILTER-MODE F0
lassign [bench4::centre] fcode qcode
set f0s [bench4::tank_f0 $fcode $qcode]
set f0 [dict get $f0s f0]
set expected [expr {$f0 * 200e-9 / 16}]

# SEQUENCE
# Tank A is counted first. test falls 380 ns after it rose, once done has risen (350 to
# 370 ns in), tsel rises 2 ns later, and test rises again after the gap. The gap lets
# tank A die out and tank B's loop sample its detector's idle current without A's swing,
# which X_B carries while A runs.
set gap [expr {[info exists ::env(TSEL_GAP)] ? $::env(TSEL_GAP) * 1e-9 : 100e-9}]
set t_a 20e-9
set t_low [expr {$t_a + 380e-9}]
set t_sel [expr {$t_low + 2e-9}]
set t_b [expr {$t_low + $gap}]
set t_stop [expr {$t_b + 440e-9}]

# TEST MODE
# The source carries the seeded noise of testmode over the first 30 ns after each rise of
# test, which is where the tanks start. The run stops when done rises in the second
# window, or at the counter's timeout. As in testmode the run is trapezoidal at a 12 ps
# step, and xtrtol gives back the trtol of 7 that XSPICE lowers to 1.
set half [expr {$bench::vdd / 2}]
set counts {v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)}
set nodes {v(xdut.xcore.xap) v(xdut.xcore.xan) v(xdut.xcore.xbp) v(xdut.xcore.xbn)}
set table [measure::drop_repeats [bench::run_table testmode4 [list \
    {*}[bench4::whole_lines $fcode $qcode [bench4::steps [list $t_a $t_low $t_b]] [bench4::steps [list $t_sel]]] \
    {*}[bench4::noise_source testmode4_noise [list $t_a [expr {$t_a + 30e-9}] $t_b [expr {$t_b + 30e-9}]] 1] \
    ".options method=trap" \
    "bsecond second 0 v = time > $t_b ? v(done) : 0" \
    ".save [join $nodes] v(test) v(tsel) v(done) v(second) [join $counts]"] \
    [list "stop when v(second) > $half" "set xtrtol=7" "tran 12p $t_stop 0 12p" \
        "let vxa = v(xdut.xcore.xap) - v(xdut.xcore.xan)" \
        "let vxb = v(xdut.xcore.xbp) - v(xdut.xcore.xbn)"] \
    [list vxa vxb v(test) v(tsel) v(done) {*}$counts] 1]]
set time [dict get $table time]
set done [dict get $table v(done)]
if {[measure::lookup $time $done [expr {$t_low - 1e-9}]] < $half} {error "testmode4: done never rose for tank A"}
if {[lindex $done end] < $half || [lindex $time end] < $t_b} {error "testmode4: done never rose for tank B"}

# FIGURES
# Start, frequency and swing are read as testmode reads them, from each tank's own rise of
# test; the idle swing is the other tank's over the same window.
bench::note "[bench::views], logic in d_cosim, corner $bench::corner, f0 code $fcode, Q code $qcode"
bench::note "test at [expr {$t_a * 1e9}] ns (tsel low), down at [expr {$t_low * 1e9}] ns, tsel up at [expr {$t_sel * 1e9}] ns, test at [expr {$t_b * 1e9}] ns"
bench::figure f0_filter_ghz [expr {$f0 / 1e9}]
bench::figure tank_a_f0_ghz [expr {[dict get $f0s a] / 1e9}]
bench::figure tank_b_f0_ghz [expr {[dict get $f0s b] / 1e9}]
bench::figure expected_count $expected
bench::figure gap_ns [expr {$gap * 1e9}]
foreach tank {a b} other {b a} t0 [list $t_a $t_b] read [list [expr {$t_low - 1e-9}] [lindex $time end]] {
    set vx [dict get $table vx$tank]
    set count [bench4::count_at $table $read]
    set fosc [measure::frequency $time $vx [expr {$t0 + 180e-9}] [expr {$t0 + 280e-9}]]
    bench::figure start_${tank}_ns [expr {1e9 * [measure::start_time $time $vx $t0 [list [expr {$t0 + 230e-9}] [expr {$t0 + 280e-9}]]]}]
    bench::figure f_osc_${tank}_ghz [expr {$fosc / 1e9}]
    bench::figure f_osc_error_${tank}_pct [expr {100.0 * ($fosc - $f0) / $f0}]
    bench::figure amplitude_${tank}_mv [expr {1e3 * [measure::envelope $time $vx [expr {$t0 + 230e-9}] [expr {$t0 + 280e-9}]]}]
    bench::figure idle_${other}_mv [expr {1e3 * [measure::envelope $time [dict get $table vx$other] [expr {$t0 + 230e-9}] [expr {$t0 + 280e-9}]]}]
    bench::figure count_$tank $count
    bench::figure count_error_ratio_$tank [expr {abs($count - $expected) / (0.02 * $expected + 1)}]
}
