source [file join [file dirname [info script]] probe.tcl]

probe::corner tt
lassign [sweep::centre] fcode qcode
puts "f0 code $fcode, Q code $qcode, tt"
foreach {block amps} [bench::block_currents $fcode $qcode] {
    puts [format "%-6s %7.3f mA" $block [expr {1e3 * $amps}]]
}
