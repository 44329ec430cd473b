source [file join [file dirname [info script]] cmloop.tcl]

puts [format "%-8s %-8s %-14s %9s %13s %6s %10s" corner loop node step_mv overshoot_pct ring settle_ns]
foreach corner {tt ss_hot ss_cold ff_cold} {
    probe::corner $corner
    foreach row [probe::cm_case] {
        lassign $row loop net step peak ring settle
        puts [format "%-8s %-8s %-14s %9.2f %13.0f %6.2f %10.1f" $corner $loop [string range $net 5 end] $step $peak $ring $settle]
    }
}
