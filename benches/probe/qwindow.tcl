source [file join [file dirname [info script]] probe.tcl]

# ONE CASE
# G1 / gX, G1, gX, the crossing frequency and the Q cell's capacitance at X, at f0 codes
# 0, 63 and the code nearest 2.44 GHz at the sweep's probe Q code, all at Q code 63.
proc probe::window_case {label} {
    set centre [sweep::f0_code $sweep::f0_target $sweep::q_probe]
    set row [list $label $centre]
    foreach fcode [list 0 $centre 63] {
        lassign [bench::g1_over_gx g1gx_f${fcode}_q63 $fcode 63 0 1000] ratio g1 gx f cq
        lappend row $ratio $g1 $gx $f $cq
    }
    return $row
}
