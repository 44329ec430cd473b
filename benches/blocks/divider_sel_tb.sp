divider chain of the fourth-order version, /16 from the selected tank's X to div_clk

* CORNER
* make writes corner.spice beside the copy: the kit's corner sections, vsupply, the
* temperature and f_top, the corner's top-code frequency.
.include corner.spice

* NETLISTS
.include ../../build/netlist/lim_x.spice
.include ../../build/netlist/lim_sel.spice
.include ../../build/netlist/tank_sel.spice
.include ../../build/netlist/div_amp.spice
.include ../../build/netlist/cml_div2.spice
.include ../../build/netlist/cml2cmos.spice
.include ../../build/netlist/tspc_div2.spice
.include ../../spice/narrow_gyre.spice
.include ../../spice/narrow_gyre4.spice

.param f_a=2.44e9 a_a=0.012 f_b=2.44e9 a_b=0.1 tsel_on=0 en_on=1
.options method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vsupply}
vss vss 0 0

* TEST-MODE CONTROLS AND REFERENCE
* The logic raises boost_en and div_en together; the bias cell sources idiv only then.
vtsel tsel 0 {vsupply*tsel_on}
vden div_en 0 pwl(0 0 1n 0 1.05n {vsupply*en_on})
vben boost_en 0 pwl(0 0 1n 0 1.05n {vsupply*en_on})
iidiv vdd idiv pwl(0 0 1n 0 1.05n {20u*en_on})

* TANK NODES
* Peak differential amplitudes a_a and a_b at X_A and X_B, each driven through 200 ohm.
vcm cm 0 0.45
vinap srcap cm sin(0 {a_a/2} {f_a})
vinan srcan cm sin(0 {-a_a/2} {f_a})
vinbp srcbp cm sin(0 {a_b/2} {f_b})
vinbn srcbn cm sin(0 {-a_b/2} {f_b})
rinap srcap xap 200
rinan srcan xan 200
rinbp srcbp xbp 200
rinbn srcbn xbn 200

* SELECTION AND DIVIDER
* The Q reference controls go to the Q reference legs, stood in for by their loads.
xtsel tsel boost_en div_en idiv forcea forceb offa offb idiva idivb vdd vss tank_sel
cfa forcea vss 15f
cfb forceb vss 15f
coa offa vss 15f
cob offb vss 15f
xlima xap xan idiva limap liman vdd vss lim_x
xlimb xbp xbn idivb limbp limbn vdd vss lim_x
xsel limap liman limbp limbn idiva idivb selp seln vdd vss lim_sel
xdiv selp seln div_en idiv div_clk vdd vss divider4

* WIRE LOADS
* as in filter_core4
cwlap xap vss 2f
cwlan xan vss 2f
cwlbp xbp vss 2f
cwlbn xbn vss 2f
cwsap limap vss 6f
cwsan liman vss 6f
cwsbp limbp vss 6f
cwsbn limbn vss 6f
cclk div_clk vss 5f

.control
* Edges are counted from 40 ns over a 64 ns window. Each case drives the selected tank at
* 12 mV and the other at 100 mV on a different frequency, so a count of the wrong tank
* shows.
set step = 2.5p
set first = 16000
set failures = 0
set ftop = "$&f_top"

* DIVISION
foreach sel 0 1
  foreach fsel $ftop 2.44e9
    if $fsel eq $ftop
      set fother = 2.44e9
    else
      set fother = $ftop
    end
    alterparam tsel_on = $sel
    alterparam en_on = 1
    if $sel eq 0
      alterparam f_a = $fsel
      alterparam a_a = 0.012
      alterparam f_b = $fother
      alterparam a_b = 0.1
    else
      alterparam f_b = $fsel
      alterparam a_b = 0.012
      alterparam f_a = $fother
      alterparam a_a = 0.1
    end
    reset
    tran $step 104n 0 $step
    let half = v(vdd)[0] / 2
    set half = "$&half"
    meas tran idd avg i(vdd) from=40n to=104n
    let idd_ma = -idd * 1e3
    set idd_ma = "$&idd_ma"
    linearize div_clk
    let high = v(div_clk) gt $half
    let n = length(high)
    let rising = (high[$first+1,n-1] - high[$first,n-2]) gt 0
    let edges = mean(rising) * length(rising)
    let expected = $fsel * 64n / 16
    let ratio = 0
    if edges gt 2
      meas tran t_first when v(div_clk)=$half rise=1 td=40n
      meas tran t_last when v(div_clk)=$half rise=$&edges td=40n
      let ratio = $fsel * (t_last - t_first) / (edges - 1)
    end
    let failures = $failures + (abs(edges - expected) gt 1) + (abs(ratio - 16) gt 0.1)
    set failures = "$&failures"
    echo "edges_tsel{$sel}_{$fsel} = $&edges"
    echo "expected_tsel{$sel}_{$fsel} = $&expected"
    echo "ratio_tsel{$sel}_{$fsel} = $&ratio"
    echo "idd_tsel{$sel}_{$fsel}_ma = $idd_ma"
  end
end

* NO INPUT
alterparam a_a = 0
alterparam a_b = 0
alterparam tsel_on = 0
alterparam en_on = 1
reset
tran $step 104n 0 $step
let half = v(vdd)[0] / 2
set half = "$&half"
linearize div_clk
let high = v(div_clk) gt $half
let n = length(high)
let rising = (high[$first+1,n-1] - high[$first,n-2]) gt 0
let edges = mean(rising) * length(rising)
let failures = $failures + (edges gt 0)
set failures = "$&failures"
echo "edges_no_input = $&edges"

* DISABLED
* tsel high in filter mode must draw nothing and clock nothing.
alterparam a_a = 0.1
alterparam a_b = 0.1
alterparam f_a = 2.44e9
alterparam f_b = 2.44e9
alterparam tsel_on = 1
alterparam en_on = 0
reset
tran $step 20n 0 $step
meas tran idd_off avg i(vdd) from=15n to=20n
meas tran clk_off avg v(div_clk) from=15n to=20n
meas tran force_off max v(forceb) from=15n to=20n
let idd_off_ua = -idd_off * 1e6
let failures = $failures + (idd_off_ua gt 1) + (clk_off gt 0.1) + (force_off gt 0.1)
set failures = "$&failures"
echo "idd_disabled_ua = $&idd_off_ua"
echo "div_clk_disabled_v = $&clk_off"
echo "forceb_disabled_v = $&force_off"

echo "failures = $failures"
if $failures gt 0
  quit 1
end
.endc

.end
