source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

# ENDS OF THE F0 DAC
set qlow [sweep::q_code 8 0]
set qhigh [sweep::q_code 8 63]
set low [bench::response 0 $qlow]
set high [bench::response 63 $qhigh]

# EVERY F0 CODE
# Taken at the Q code nearest Q 8 at the centre, so the step is the DAC's and not Q's.
# The fourth-order core sweeps every code at tt only, to save CI time; its tanks are the
# second-order ones, whose table covers every corner.
lassign [sweep::centre] fcentre qcentre
set previous ""
set step_max 0
set step_code 0
set table {}
set last [expr {$bench::order == 4 && $bench::corner ne "tt" ? -1 : 63}]
for {set code 0} {$code <= $last} {incr code} {
    set f0 [dict get [bench::response $code $qcentre] f0]
    lappend table $code $f0
    if {$previous ne ""} {
        set step [expr {100.0 * ($f0 - $previous) / $previous}]
        if {$step <= 0} {error "range: f0 falls from code [expr {$code - 1}] to $code"}
        if {$step > $step_max} {
            set step_max $step
            set step_code $code
        }
    }
    set previous $f0
}
set fnear [dict get [bench::response $fcentre $qcentre] f0]

bench::note "[bench::views], corner $bench::corner, $bench::runs ngspice runs"
bench::note "lowest f0 code at Q code $qlow, highest at Q code $qhigh, step sweep at Q code $qcentre"
if {$last == 63} {bench::note "largest step below code $step_code"}
bench::figure f0_low_ghz [expr {[dict get $low f0] / 1e9}]
bench::figure f0_high_ghz [expr {[dict get $high f0] / 1e9}]
bench::figure q_at_f0_low [dict get $low q]
bench::figure q_at_f0_high [dict get $high q]
if {$last == 63} {bench::figure step_max_pct $step_max}
bench::figure centre_code $fcentre
bench::figure centre_error_pct [expr {100.0 * ($fnear - $sweep::f0_target) / $sweep::f0_target}]

# CODE TABLE
# For the datasheet, every f0 code at the centre Q code.
foreach {code f0} $table {
    bench::figure [format "code_%02d_f0_ghz" $code] [expr {$f0 / 1e9}]
}
