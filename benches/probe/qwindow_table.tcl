source [file join [file dirname [info script]] qwindow.tcl]

# CASES
# The four locked corners, the supply and temperature crossings of ss and ff, and ten
# mismatch seeds at tt. Each case keeps its corner's passives.
set cases {
    tt {} {} 0
    ss_hot {} {} 0
    ss_cold {} {} 0
    ff_cold {} {} 0
    ss_hot 1.32 85 0
    ss_cold 1.32 -40 0
    ff_cold 1.08 85 0
    ff_cold 1.08 -40 0
    ff_cold 1.32 85 0
}
for {set seed 1} {$seed <= 10} {incr seed} {lappend cases tt {} {} $seed}

puts [format "%-22s %6s %8s %8s %8s %8s %8s %10s %6s" case centre code_0 centre code_63 g1_ms gx_ms f0_top_ghz cq_ff]
set status 0
foreach {corner vdd temp seed} $cases {
    set label [probe::corner $corner $vdd $temp $seed]
    if {[catch {probe::window_case $label} row]} {
        puts [format "%-22s failed: %s" $label $row]
        set status 1
        continue
    }
    lassign $row label centre r0 g0 x0 f0 c0 rc gc xc fc cc r63 g63 x63 f63 c63
    puts [format "%-22s %6d %8.3f %8.3f %8.3f %8.2f %8.2f %10.3f %6.0f" $label $centre $r0 $rc $r63 \
        [expr {$gc * 1e3}] [expr {$xc * 1e3}] [expr {$f63 / 1e9}] [expr {$cc * 1e15}]]
}
exit $status
