current_design test_counter

# CLOCKS
create_clock -name div_clk -period 5.0 [get_ports div_clk]
create_clock -name tclk -period 10.0 [get_ports tclk]

# div_clk comes from the tank through the divider and has no phase relation to tclk.
set_clock_groups -asynchronous -group [get_clocks div_clk] -group [get_clocks tclk]

# The count bits cross without synchronisers. They have been still for at least two tclk
# cycles when count captures them, so the path is false even apart from the clock groups.
# A renamed register would leave the exception empty with only a warning, so it stops here.
set count_sources [get_cells edges*]
set count_captures [get_cells count*]
if {[llength $count_sources] != 8 || [llength $count_captures] != 8} {
    error "constraint.sdc: the count false path needs 8 edges and 8 count registers"
}
set_false_path -from $count_sources -to $count_captures

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# test and rst_n are asynchronous, and each domain releases its reset through its own two flops.
set_false_path -from [get_ports {test rst_n}]

set_output_delay 2.0 -clock tclk [get_ports {count[*] done}]
