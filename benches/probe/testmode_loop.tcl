source [file join [file dirname [info script]] probe.tcl]

# USAGE
# tclsh benches/probe/testmode_loop.tcl CORNER CODE ?SEED? ?STEP?
# CODE is an f0 code or centre. SEED 0 is the nominal run. STEP (nA) is an extra
# current sunk from int at 150 ns, and the run goes on to 300 ns.
lassign $argv corner code seed step
if {$seed eq ""} {set seed 0}
if {$step eq ""} {set step 0}
set label [probe::corner $corner "" "" $seed]

set t_test 5e-9
set t_stop [expr {$step ? 300e-9 : 150e-9}]
set t_step 150e-9
set settle [list 120e-9 150e-9]

if {$code eq "centre"} {set code [sweep::f0_code $sweep::f0_target $sweep::q_probe]}
set qcode [sweep::q_code 8 $code]
set f0 [dict get [bench::response $code $qcode] f0]

# SET-POINT STEP
# A step run uses its own copy of the cells with a current source at int. It lowers
# the set point by the step.
if {$step} {
    set text [bench::read_text $bench::netlist]
    set at [string first "\n.ends" $text [string first ".subckt amp_loop " $text]]
    set amps [expr {$step * 1e-9}]
    set source "\nistep int vss pwl(0 0 $t_step 0 [expr {$t_step + 1e-9}] $amps)"
    set bench::netlist [file join $bench::dir cells_step$step.spice]
    set out [open $bench::netlist w]
    puts $out "[string range $text 0 [expr {$at - 1}]]$source[string range $text $at end]"
    close $out
}

set name loop_f$code
if {$step} {append name _step$step}
set vectors {v(xdut.xloop.int) v(xdut.xloop.gn) v(xdut.vq)}
set table [bench::testmode_core $name $code $t_test $t_stop $vectors]
set time [dict get $table time]
set vx [dict get $table vx]
set int [dict get $table v(xdut.xloop.int)]
set gn [dict get $table v(xdut.xloop.gn)]

# ENVELOPE BY 10 NS
set rows {}
for {set t 10e-9} {$t < $t_stop - 1e-12} {set t [expr {$t + 10e-9}]} {
    set end [expr {min($t + 10e-9, [lindex $time end])}]
    lappend rows [format "%3.0f:%5.1f/%3.0f/%3.0f" [expr {$t * 1e9}] \
        [expr {1e3 * [measure::envelope $time $vx $t $end]}] \
        [expr {1e3 * [measure::time_mean $time $int $t $end]}] \
        [expr {1e3 * [measure::time_mean $time $gn $t $end]}]]
}
bench::note "schematic, $label, f0 code $code, Q code $qcode at Q 8, step $step nA"
bench::note "ns: swing mV / int mV / gn mV"
for {set i 0} {$i < [llength $rows]} {incr i 5} {puts "# [join [lrange $rows $i [expr {$i + 4}]] {  }]"}

set swing [expr {1e3 * [measure::envelope $time $vx {*}$settle]}]
set fosc [measure::frequency $time $vx {*}$settle]
bench::figure f0_filter_ghz [expr {$f0 / 1e9}]
bench::figure f_osc_ghz [expr {$fosc / 1e9}]
bench::figure swing_mv $swing
bench::figure pull_pct [expr {100.0 * ($fosc - $f0) / $f0}]
bench::figure start_ns [expr {1e9 * [measure::start_time $time $vx $t_test $settle]}]
if {$step} {
    # Overshoot of the swing after the step, against its new settled value.
    set late [expr {1e3 * [measure::envelope $time $vx 270e-9 300e-9]}]
    set peak 0.0
    for {set t $t_step} {$t < 270e-9} {set t [expr {$t + 2e-9}]} {
        set a [expr {1e3 * [measure::envelope $time $vx $t [expr {$t + 2e-9}]]}]
        if {abs($a - $late) > abs($peak)} {set peak [expr {$a - $late}]}
    }
    bench::figure swing_late_mv $late
    bench::figure overshoot_pct [expr {100.0 * $peak / $late}]
}
