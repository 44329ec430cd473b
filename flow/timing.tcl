# CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

report_parasitic_annotation

foreach clock {div_clk tclk} {
    puts [format "period %s %.4f" $clock [get_property [get_clocks $clock] period]]
}

# ELECTRICAL RULES
# The fanout count crashes OpenROAD unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical slew [sta::max_slew_violation_count]"
puts "electrical capacitance [sta::max_capacitance_violation_count]"
puts "electrical fanout [sta::max_fanout_violation_count]"

# WORST SLACK BY GROUP
# The asynchronous group holds the recovery and removal checks of the reset synchronisers.
foreach {delay check} {max setup min hold} {
    foreach group {div_clk tclk asynchronous} {
        set paths [find_timing_paths -path_group $group -path_delay $delay]
        if {[llength $paths] == 0} {
            puts "slack $check $group none"
        } else {
            puts [format "slack %s %s %.4f" $check $group [get_property [lindex $paths 0] slack]]
        }
    }
}

report_checks -path_delay max -group_path_count 1 -fields {slew cap}
report_checks -path_delay min -group_path_count 1 -fields {slew cap}
