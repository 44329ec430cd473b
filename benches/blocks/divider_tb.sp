divider chain, /16 from X through the limiter to div_clk

* CORNER
* make writes corner.spice beside the copy: the kit's corner sections, vsupply, the
* temperature and f_top, the corner's top-code frequency.
.include corner.spice

* NETLISTS
.include ../../build/netlist/lim_x.spice
.include ../../build/netlist/div_amp.spice
.include ../../build/netlist/cml_div2.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../spice/narrow_gyre.spice

.param f_in=2.44e9 a_in=0.012 en_on=1
.options method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vsupply}
vss vss 0 0

* ENABLE AND REFERENCE
* The bias cell sources idiv only in test mode, so it follows div_en here.
vden div_en 0 pwl(0 0 1n 0 1.05n {vsupply*en_on})
iidiv vdd idiv pwl(0 0 1n 0 1.05n {20u*en_on})

* TANK NODE
* a_in is the peak differential amplitude at X, driven through 200 ohm; the limiter's
* coupling capacitors load each pin with about 5 fF.
vcm cm 0 0.45
vinp srcp cm sin(0 {a_in/2} {f_in})
vinn srcn cm sin(0 {-a_in/2} {f_in})
rinp srcp xp 200
rinn srcn xn 200

* DIVIDER
xdiv xp xn div_en idiv div_clk vdd vss divider
cclk div_clk vss 5f

.control
* Edges are counted from 40 ns over a 64 ns window; the chain's first divided edge came
* at 13 to 26 ns in the four corners' runs. Values that outlive a plot are kept as
* variables, because linearize opens a new plot.
set step = 2.5p
set first = 16000
set failures = 0

* DIVISION
set ftop = "$&f_top"
foreach freq 1.2e9 2.44e9 $ftop
  foreach mv 12 100
    alterparam f_in = $freq
    alterparam a_in = {$mv}e-3
    alterparam en_on = 1
    reset
    tran $step 104n 0 $step
    let half = v(vdd)[0] / 2
    set half = "$&half"
    meas tran idd avg i(vdd) from=40n to=104n
    meas tran start when v(xdiv.clk2)=$half rise=1
    let idd_ma = -idd * 1e3
    let start_ns = (start - 1n) * 1e9
    set idd_ma = "$&idd_ma"
    set start_ns = "$&start_ns"
    linearize div_clk
    let high = v(div_clk) gt $half
    let n = length(high)
    let rising = (high[$first+1,n-1] - high[$first,n-2]) gt 0
    let edges = mean(rising) * length(rising)
    let expected = $freq * 64n / 16
    let ratio = 0
    if edges gt 2
      meas tran t_first when v(div_clk)=$half rise=1 td=40n
      meas tran t_last when v(div_clk)=$half rise=$&edges td=40n
      let ratio = $freq * (t_last - t_first) / (edges - 1)
    end
    let failures = $failures + (abs(edges - expected) gt 1) + (abs(ratio - 16) gt 0.1)
    set failures = "$&failures"
    echo "edges_{$freq}_{$mv}mv = $&edges"
    echo "expected_{$freq}_{$mv}mv = $&expected"
    echo "ratio_{$freq}_{$mv}mv = $&ratio"
    echo "idd_{$freq}_{$mv}mv_ma = $idd_ma"
    echo "start_{$freq}_{$mv}mv_ns = $start_ns"
  end
end

* NO INPUT
alterparam a_in = 0
alterparam en_on = 1
reset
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
let rising = (high[$first+1,n-1] - high[$first,n-2]) gt 0
let edges = mean(rising) * length(rising)
let failures = $failures + (edges gt 0)
set failures = "$&failures"
echo "edges_no_input = $&edges"
echo "static_clock_mv = $static_clock_mv"

* DISABLED
alterparam a_in = 0.1
alterparam f_in = 2.44e9
alterparam en_on = 0
reset
tran $step 20n 0 $step
meas tran idd_off avg i(vdd) from=15n to=20n
meas tran clk_off avg v(div_clk) from=15n to=20n
let idd_off_ua = -idd_off * 1e6
let failures = $failures + (idd_off_ua gt 1) + (clk_off gt 0.1)
set failures = "$&failures"
echo "idd_disabled_ua = $&idd_off_ua"
echo "div_clk_disabled_v = $&clk_off"

echo "failures = $failures"
if $failures gt 0
  quit 1
end
.endc

.end
