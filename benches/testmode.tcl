source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

# CODES AND FILTER-MODE F0
# --target HZ counts at the f0 code nearest HZ in place of 2.44 GHz.
set at [lsearch -exact $argv --target]
if {$at >= 0} {set sweep::f0_target [lindex $argv [expr {$at + 1}]]}
lassign [sweep::centre] fcode qcode
set f0 [dict get [bench::response $fcode $qcode] f0]
set expected [expr {$f0 * 200e-9 / 16}]

# TEST MODE
# ngspice devices are silent in a transient, so the source carries a seeded Gaussian
# voltage with the 50 ohm thermal density at f0, which is what starts the oscillation.
# Samples 40 ps apart, joined linearly, have a density of sigma^2 T sinc^4(f T) at f; at
# 102 uV rms that is the density of 141 uV every 20 ps (the source before) within 0.5% at
# 2.44 GHz, with half the breakpoints.
# The noise lasts from test's rise for t_noise only. Every sample is a breakpoint after
# which the time step starts again below 1 ps, and once the tank has grown well clear of
# the noise floor the noise changes nothing the bench reads.
# XSPICE lowers trtol to 1 for the whole circuit when a deck holds A devices; xtrtol keeps
# the 7 that every bench without the logic runs at.
# Without the breakpoints the steps grow, and gear's own damping at 2.4 GHz would then pull
# the swing and f_osc (by 1% at 12 ps). The run is trapezoidal, which keeps the swing, and
# holds its step to 12 ps, where its frequency error is about 0.3% (a count of 30 moves by
# 0.1). Against 8 ps, a run to 90 ns at tt (with the noise then in use, 141 uV every 20 ps)
# read f_osc 0.14% lower and the swing 0.4% higher over 70 to 90 ns, in 17% less time (the
# note 'CPU time of the benches').
# The run stops when done rises, 370 to 390 ns with a counting divider. 460 ns leaves room
# for the counter's timeout, which raises done 430 to 440 ns in when no count arrives.
# At the stop ngspice prints "doAnalyses: Too many iterations without convergence" and
# "tran simulation interrupted": the first is the message that the operating point's
# direct iteration left behind before gmin stepping solved it, which ngspice prints again
# when the stop interrupts the run. The bench reads the run only up to done's rise, and
# fails where done never rose.
set t_test 20e-9
set t_noise 30e-9
set noise_end [expr {$t_test + $t_noise}]
set counts {v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)}
set table [measure::drop_repeats [bench::run_table testmode [list \
    [bench::whole_lines $fcode $qcode $t_test] \
    [bench::source_lines [bench::noise_pwl 102e-6 40e-12 $t_test $noise_end]] \
    ".options method=trap" \
    ".save v(xdut.xcore.xp) v(xdut.xcore.xn) v(test) v(done) [join $counts { }]"] \
    [list "stop when v(done) > [expr {$bench::vdd / 2}]" "set xtrtol=7" "tran 12p 460n 0 12p" \
        "let vx = v(xdut.xcore.xp) - v(xdut.xcore.xn)"] \
    [list vx v(test) v(done) {*}$counts] 1]]
set time [dict get $table time]
set vx [dict get $table vx]
if {[lindex [dict get $table v(done)] end] < $bench::vdd / 2} {error "testmode: done never rose"}

# COUNT
# Printed ahead of the start checks, so that a tank that never started still shows the
# count that the tester would read.
set count [bench::count_value $table]
bench::note "[bench::views], logic in d_cosim, corner $bench::corner, f0 code $fcode, Q code $qcode"
bench::figure f0_filter_ghz [expr {$f0 / 1e9}]
bench::figure count $count
bench::figure expected_count $expected
bench::figure count_error_ratio [expr {abs($count - $expected) / (0.02 * $expected + 1)}]
bench::figure amplitude_mv [expr {1e3 * [measure::envelope $time $vx 250e-9 300e-9]}]

# START FROM THE NOISE
# The tank must have grown tenfold over its noise floor before the noise stops, so that
# the start is the noise's and not the solver's.
set floor [measure::envelope $time $vx [expr {$t_test + 1e-9}] [expr {$t_test + 5e-9}]]
set grown [measure::envelope $time $vx [expr {$noise_end - 4e-9}] $noise_end]
if {$grown < 10 * $floor} {
    error "testmode: the tank stood at [format %.3g [expr {$grown * 1e3}]] mV, under ten times its noise floor, when the noise stopped"
}
set start [measure::start_time $time $vx $t_test {250e-9 300e-9}]
set fosc [measure::frequency $time $vx 200e-9 300e-9]

bench::figure start_ns [expr {$start * 1e9}]
bench::figure f_osc_ghz [expr {$fosc / 1e9}]
bench::figure f_osc_error_pct [expr {100.0 * ($fosc - $f0) / $f0}]
bench::figure noise_growth [expr {$grown / $floor}]
