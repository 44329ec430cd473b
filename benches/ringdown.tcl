source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

# STEP RESPONSE AT THE TOP Q CODE
# A 2 mV step keeps the first ring well inside the G1 pair's linear range, so a pole pair
# that grows cannot hide behind compression. Three equal windows are compared, and the
# worse ratio counts, so a ring that settles at a constant amplitude reads near 1.
# The run is trapezoidal, which does not damp a ring at any step, so the 16 ps step cannot
# make a growing or lasting ring look as if it decays. At f0 code 63 (3.3 GHz at tt) that
# is 19 points a cycle; against 8 ps it read the same late windows within 0.3%, the first
# ring 2% higher and f 0.7% lower, in half the time (ring_f63 at tt on the extracted core,
# the note 'CPU time of the benches').
# The fourth-order pair rings at X_B through both tanks' gain, so its step is a quarter.
set step [expr {$bench::order == 4 ? "0.5m" : "2m"}]
set early {3e-9 8e-9}
set late {23e-9 28e-9}
set later {43e-9 48e-9}
set worst 0

# Below 20 uV the ring is lost in the solver's tolerances, so a ring that has fallen that far
# between the first two windows is not judged on the third.
set floor 20e-6
# --codes limits the f0 codes (the fourth-order mismatch samples take code 32 alone).
set fcodes {0 32 63}
if {[lsearch -exact $argv --codes] >= 0} {
    set fcodes [split [lindex $argv [expr {[lsearch -exact $argv --codes] + 1}]] ,]
}
lassign [bench::x_nodes] xp xn

# One ngspice run takes every f0 code in turn: the code pins are altered between the
# transients, and each transient solves its own operating point, so the deck is set up once.
set commands {}
foreach fcode $fcodes {
    lappend commands {*}[bench::session_codes $fcode 63] "tran 16p 49n 0 16p" \
        "let vx = v(xdut.$xp) - v(xdut.$xn)" "wrdata ring_f$fcode.dat vx" "destroy all"
}
bench::ngspice [bench::deck ringdown [join [list \
    [bench::core_lines [lindex $fcodes 0] 63] \
    [bench::source_lines "pwl(0 0 1n 0 1.02n $step)"] \
    ".options method=trap" \
    ".save v(xdut.$xp) v(xdut.$xn)" \
    [bench::control $commands]] \n]] {*}[lmap fcode $fcodes {string cat ring_f$fcode.dat}]
foreach fcode $fcodes {
    set table [measure::read_table [file join $bench::dir ring_f$fcode.dat]]
    set time [dict get $table time]
    set vx [dict get $table vx]
    set a1 [measure::envelope $time $vx {*}$early]
    set a2 [measure::envelope $time $vx {*}$late]
    set a3 [measure::envelope $time $vx {*}$later]
    if {$a1 > 0.010} {error "ringdown: first ring [format %.1f [expr {$a1 * 1e3}]] mV is above 10 mV"}
    set ratio [expr {$a2 / $a1}]
    if {$a2 > $floor} {
        set ratio [expr {max($ratio, $a3 / $a2)}]
        if {![measure::still_falling $time $vx [list $early $late $later]]} {
            set ratio [expr {max($ratio, 1.0)}]
        }
    }
    bench::figure ratio_f$fcode $ratio
    bench::figure first_ring_mv_f$fcode [expr {$a1 * 1e3}]
    set worst [expr {max($worst, $ratio)}]
}
bench::note "[bench::views], corner $bench::corner, Q code 63, f0 codes [join $fcodes { }], $step step, ring read at $xp and $xn"
bench::figure decay_ratio $worst
