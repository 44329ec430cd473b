divider chain with no input under mismatch, /16 from X through the limiter to div_clk

* CORNER
* The mismatch sample is the ngspice seed, which make writes into seed.spice beside the copy.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include seed.spice
.param vsupply=1.2
.temp 27

* NETLISTS
.include ../../build/netlist/lim_x.spice
.include ../../build/netlist/div_amp.spice
.include ../../build/netlist/cml_div2.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../spice/narrow_gyre.spice

.options method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vsupply}
vss vss 0 0

* ENABLE AND REFERENCE
vden div_en 0 pwl(0 0 1n 0 1.05n {vsupply})
iidiv vdd idiv pwl(0 0 1n 0 1.05n 20u)

* TANK NODE AT REST
vcm cm 0 0.45
rinp cm xp 200
rinn cm xn 200

* DIVIDER
xdiv xp xn div_en idiv div_clk vdd vss divider
cclk div_clk vss 5f

.control
set step = 2.5p
tran $step 104n 0 $step
let half = v(vdd)[0] / 2
set half = "$&half"
let clock = v(xdiv.clkp) - v(xdiv.clkn)
meas tran clock_static avg clock from=40n to=104n
let static_clock_mv = clock_static * 1e3
set static_clock_mv = "$&static_clock_mv"
linearize div_clk
let high = v(div_clk) gt $half
let n = length(high)
let rising = (high[16001,n-1] - high[16000,n-2]) gt 0
let edges = mean(rising) * length(rising)
echo "edges_no_input = $&edges"
echo "static_clock_mv = $static_clock_mv"
.endc

.end
