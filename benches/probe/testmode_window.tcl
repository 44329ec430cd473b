source [file join [file dirname [info script]] .. .. scripts sweep.tcl]

bench::init

# CODES
# The f0 codes nearest 2.2, 2.44 and 2.7 GHz at the sweep's probe Q code, and both ends.
set codes [dict create]
foreach name {low centre high} target {2.2e9 2.44e9 2.7e9} {
    dict set codes $name [sweep::f0_code $target $sweep::q_probe]
}
dict set codes bottom 0
dict set codes top 63

# LARGEST BOOST
# At DC in test mode the loop's memory is cut off from int, so the operating point leaves
# it wherever the switch's leakage puts it and the sink runs at any level. A copy of the
# cells without the sink gives the loop's own limit: the Q DAC at full scale plus the
# whole boost, as when the tank is still dead and the integrator has run to its rail.
# The memory gate then floats at DC, and the operating point at ss and -40 C failed
# without the 1 Gohm that holds it.
set text [bench::read_text $bench::netlist]
if {[regsub -line {^(XMsk .*)$} $text "* \\1 removed\nrhold mg vdd 1g" text] != 1} {
    error "testmode_window: no sink XMsk in amp_loop"
}
set cells $bench::netlist
set nosink [file join $bench::dir cells_no_sink.spice]
set out [open $nosink w]
puts $out $text
close $out

# G1 / gX
# Filter mode at Q code 63, then test mode at the largest boost, each at its own crossing
# frequency.
bench::note "[bench::views], corner $bench::corner, vdd $bench::vdd V, $bench::temp C"
dict for {name fcode} $codes {
    set bench::netlist $cells
    lassign [bench::g1_over_gx full_f$fcode $fcode 63 0 1000] full g1_full gx_full
    set bench::netlist $nosink
    lassign [bench::g1_over_gx boost_f$fcode $fcode 63 1 1000] boost g1_boost gx_boost f
    bench::note [format "%s, f0 code %d at %.3f GHz: G1 %.2f and %.2f mS, gX %.2f and %.2f mS" \
        $name $fcode [expr {$f / 1e9}] [expr {$g1_full * 1e3}] [expr {$g1_boost * 1e3}] \
        [expr {$gx_full * 1e3}] [expr {$gx_boost * 1e3}]]
    bench::figure code_$name $fcode
    bench::figure full_scale_$name $full
    bench::figure test_$name $boost
}
set bench::netlist $cells
