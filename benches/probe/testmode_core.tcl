source [file join [file dirname [info script]] .. .. scripts sweep.tcl]

bench::init

# CODES
# The f0 code nearest the target given (2.44 GHz by default) at the sweep's probe Q code,
# and the filter-mode f0 there at the Q code nearest Q 8.
set target [expr {[llength $argv] ? [lindex $argv 0] : 2.44e9}]
set fcode [sweep::f0_code $target $sweep::q_probe]
set qcode [sweep::q_code 8 $fcode]
set f0 [dict get [bench::response $fcode $qcode] f0]

# TEST MODE ON THE CORE
# filter_core with boost_en and div_en stepped up at t_test, and the counting bench's seeded
# source noise for 30 ns from there, trapezoidal at 12 ps as that bench runs.
set t_test 5e-9
set t_stop 300e-9
set core [bench::core_lines $fcode 0]
set step "pwl(0 0 $t_test 0 [expr {$t_test + 50e-12}] $bench::vdd)"
regsub {vboost bs 0 \S+} $core "vboost bs 0 $step" core
regsub {vdiven ds 0 \S+} $core "vdiven ds 0 $step" core
set vectors {v(xdut.xloop.int) v(xdut.xloop.gn) v(xdut.vq) v(xdut.xloop.ds)}
set table [measure::drop_repeats [bench::run_table core_f$fcode [list \
    $core \
    [bench::source_lines [bench::noise_pwl 102e-6 40e-12 $t_test [expr {$t_test + 30e-9}]]] \
    ".options method=trap" \
    ".save v(xdut.xp) v(xdut.xn) [join $vectors]"] \
    [list "tran 12p $t_stop 0 12p" "let vx = v(xdut.xp) - v(xdut.xn)"] \
    [list vx {*}$vectors]]]
set time [dict get $table time]
set vx [dict get $table vx]

# ENVELOPE BY 10 NS
bench::note "[bench::views], corner $bench::corner, vdd $bench::vdd V, $bench::temp C, f0 code $fcode, Q code $qcode"
bench::note "ns: swing at X (mV peak differential) / int / gn / vq / ds (mV)"
set rows {}
for {set t 10e-9} {$t < $t_stop - 1e-12} {set t [expr {$t + 10e-9}]} {
    set end [expr {$t + 10e-9}]
    set row [format "%3.0f: %5.1f" [expr {$t * 1e9}] [expr {1e3 * [measure::envelope $time $vx $t $end]}]]
    foreach vector $vectors {
        append row [format " / %3.0f" [expr {1e3 * [measure::time_mean $time [dict get $table $vector] $t $end]}]]
    }
    lappend rows $row
}
for {set i 0} {$i < [llength $rows]} {incr i 4} {bench::note [join [lrange $rows $i [expr {$i + 3}]] "   "]}

# SETTLED WINDOWS
bench::figure f0_code $fcode
bench::figure f0_filter_ghz [expr {$f0 / 1e9}]
foreach {name from to} {early 120e-9 150e-9 late 250e-9 300e-9} {
    set swing [expr {1e3 * [measure::envelope $time $vx $from $to]}]
    bench::figure swing_${name}_mv $swing
    if {$swing > 1.0} {
        set fosc [measure::frequency $time $vx $from $to]
        bench::figure pull_${name}_pct [expr {100.0 * ($fosc - $f0) / $f0}]
    }
}
