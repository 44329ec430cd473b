source [file join [file dirname [info script]] .. scripts sweep.tcl]

bench::init

# CODES
lassign [sweep::centre] fcode qcode
set f0 [dict get [bench::response $fcode $qcode] f0]
set ac [bench::ac $fcode $qcode]

# TONE THROUGH THE WHOLE CIRCUIT
# The logic runs in d_cosim with test held low, so div_en and boost_en come from it.
# A 2 mV tone at 2.44 GHz is read over 24 whole cycles after 20 ns of settling.
# The run is trapezoidal at an 8 ps step (51 points a cycle), which does not damp the tone,
# and xtrtol gives back the trtol of 7 that XSPICE would lower to 1 for the whole circuit.
set tone 2.44e9
set amplitude 2e-3
set start 20e-9
set stop [expr {$start + 24 / $tone}]
set table [measure::drop_repeats [bench::run_table whole_tone [list \
    [bench::whole_lines $fcode $qcode ""] \
    [bench::source_lines "sin(0 $amplitude $tone)"] \
    ".options method=trap" \
    ".save v(outp) v(outn) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(done) v(xdut.div_en) v(xdut.boost_en)"] \
    [list "set xtrtol=7" "tran 8p [format %.6g $stop] 0 8p" "let vout = v(outp) - v(outn)"] \
    {vout v(done) v(xdut.div_en) v(xdut.boost_en)} 1]]
set time [dict get $table time]
set out [measure::tone_amplitude $time [dict get $table vout] $tone $start $stop]
foreach signal {v(done) v(xdut.div_en) v(xdut.boost_en)} {
    if {[tcl::mathfunc::max {*}[dict get $table $signal]] > $bench::vdd / 2} {
        error "whole: $signal rose in filter mode"
    }
}

bench::note "[bench::views], logic in d_cosim, corner $bench::corner, f0 code $fcode, Q code $qcode"
bench::figure tone_gain_db [expr {20.0 * log10($out / $amplitude)}]
bench::figure ac_gain_db_at_tone [measure::db_at [dict get $ac freq] [dict get $ac mag] $tone]
bench::figure f0_ghz [expr {$f0 / 1e9}]
bench::figure f0_code $fcode
bench::figure q_code $qcode
