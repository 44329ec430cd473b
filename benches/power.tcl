source [file join [file dirname [info script]] .. scripts bench.tcl]

bench::init

# TOP CODES IN FILTER MODE
# The whole circuit with its logic and test low, every code pin high, the source idle.
# The bias settles well inside 300 ns, so the supply current is averaged over the ten
# tclk periods after it; the reference current comes from vdd and is counted.
# xtrtol gives back the trtol of 7 that XSPICE would lower to 1 for the whole circuit.
set table [bench::run_table power_top [list \
    [bench::whole_lines 63 63 ""] \
    "rsp inp 0 25" "rsn inn 0 25" \
    ".save i(vdd)"] \
    {"set xtrtol=7" "tran 50p 400n"} {i(vdd)} 1]
set supply [measure::time_mean [dict get $table time] [dict get $table i(vdd)] 300e-9 400e-9]

bench::note "[bench::views], logic in d_cosim, corner $bench::corner, f0 code 63, Q code 63"
bench::figure power_mw [expr {-1e3 * $supply * $bench::vdd}]
