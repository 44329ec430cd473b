source [file join [file dirname [info script]] gyrator.tcl]
source [file join [file dirname [info script]] qwindow.tcl]

puts [format "%-10s %5s %10s %10s %10s" corner code re_y_ms sum_g_ms gmb2_ms]
foreach corner {tt ss_hot ss_cold ff_cold} {
    probe::corner $corner
    set fcode [sweep::f0_code $sweep::f0_target $sweep::q_probe]
    lassign [probe::gyrator $fcode] real conductance gmb
    puts [format "%-10s %5d %10.3f %10.3f %10.3f" $corner $fcode [expr {1e3 * $real}] [expr {1e3 * $conductance}] [expr {1e3 * $gmb}]]
}
