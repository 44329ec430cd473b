source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

# CODES AND FILTER-MODE F0
lassign [sweep::centre] fcode qcode
set f0 [dict get [bench::response $fcode $qcode] f0]
set expected [expr {$f0 * 200e-9 / 16}]

# TEST MODE
# ngspice devices are silent in a transient, so the source carries a seeded Gaussian
# voltage with the 50 ohm thermal density over 50 GHz (about 200 uV rms across the
# differential pair), which is what starts the oscillation.
# The run stops when done rises, 370 to 390 ns with a counting divider. 460 ns leaves room
# for the counter's timeout, which raises done 430 to 440 ns in when no count arrives.
set t_test 20e-9
set counts {v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)}
set table [measure::drop_repeats [bench::run_table testmode [list \
    [bench::whole_lines $fcode $qcode $t_test] \
    [bench::source_lines "trrandom(2 10p 0 200u 0)"] \
    ".save v(xdut.xcore.xp) v(xdut.xcore.xn) v(test) v(done) [join $counts { }]"] \
    [list "stop when v(done) > [expr {$bench::vdd / 2}]" "tran 10p 460n 0 10p" \
        "let vx = v(xdut.xcore.xp) - v(xdut.xcore.xn)"] \
    [list vx v(test) v(done) {*}$counts] 1]]
set time [dict get $table time]
set vx [dict get $table vx]
if {[lindex [dict get $table v(done)] end] < $bench::vdd / 2} {error "testmode: done never rose"}
set count [bench::count_value $table]
set start [measure::start_time $time $vx $t_test {250e-9 300e-9}]
set fosc [measure::frequency $time $vx 200e-9 300e-9]

bench::note "[bench::views], logic in d_cosim, corner $bench::corner, f0 code $fcode, Q code $qcode"
bench::figure start_ns [expr {$start * 1e9}]
bench::figure f_osc_ghz [expr {$fosc / 1e9}]
bench::figure f0_filter_ghz [expr {$f0 / 1e9}]
bench::figure f_osc_error_pct [expr {100.0 * ($fosc - $f0) / $f0}]
bench::figure count $count
bench::figure expected_count $expected
bench::figure count_error_ratio [expr {abs($count - $expected) / (0.02 * $expected + 1)}]
bench::figure amplitude_mv [expr {1e3 * [measure::envelope $time $vx 250e-9 300e-9]}]
