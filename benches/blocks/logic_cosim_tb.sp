test_logic through d_cosim with Icarus at tt, 1.2 V, 27 C

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../spice/test_logic.spice

.param vsupply=1.2 f_div=152.5e6 t_div={1/f_div} t_edge=50p
.temp 27

* SUPPLY
vdd vdd 0 {vsupply}
vss vss 0 0

* TESTER CLOCK AND PINS
vtclk tclk_src 0 pulse(0 {vsupply} 2n {t_edge} {t_edge} {5n-t_edge} 10n)
rtclk tclk_src tclk 50

* test rises three times: a full count, a count with no div_clk, and a
* window cut short at 1600 ns and then run again from 1650 ns.
vtest test_src 0 pwl(0 0 50n 0 50.05n {vsupply} 700n {vsupply} 700.05n 0
+ 800n 0 800.05n {vsupply} 1350n {vsupply} 1350.05n 0
+ 1400n 0 1400.05n {vsupply} 1600n {vsupply} 1600.05n 0
+ 1650n 0 1650.05n {vsupply})
rtest test_src test 50

vrst rst_src 0 pwl(0 0 20n 0 20.05n {vsupply})
rrst rst_src rst_n 50

* DIVIDED CLOCK
* The first train stops at 742 ns and the second starts at 1351 ns, which
* leaves div_clk absent through the second test.
vdiv1 div_src div_mid pulse(0 {vsupply} 1.3n {t_edge} {t_edge} {t_div/2-t_edge} {t_div} 113)
vdiv2 div_mid 0 pulse(0 {vsupply} 1351.3n {t_edge} {t_edge} {t_div/2-t_edge} {t_div} 200)
rdiv div_src div_clk 50

* LOGIC
xlogic tclk test rst_n div_clk div_en boost_en count0 count1 count2 count3 count4 count5
+ count6 count7 done vdd vss test_logic

* OUTPUT LOADS
* Each output sees about 20 fF of wire and next-stage gate.
xcl_div_en   div_en   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_boost_en boost_en vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count0   count0   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count1   count1   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count2   count2   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count3   count3   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count4   count4   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count5   count5   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count6   count6   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_count7   count7   vss cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcl_done     done     vss cap_cmim w=3.6e-6 l=3.6e-6 m=1

.control
save tclk test rst_n div_clk div_en boost_en done count0 count1 count2 count3 count4
+ count5 count6 count7
tran 10p 2100n 0 40p
linearize div_en boost_en done count0 count1 count2 count3 count4 count5 count6 count7

* Samples are taken by index on the 10 ps grid, and ngspice reads a bare ">"
* as redirection to a file, so the comparisons are written "gt".
let step = 10p
let half = 0.6
let expected = 152.5e6 * 200e-9
let failures = 0

* FULL COUNT
let at = 650n / step
let count_full = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let count_full = count_full + weight * (v(count$bit)[at] gt half)
  let weight = weight * 2
end
let done_full = v(done)[at] gt half
let div_en_full = v(div_en)[at] gt half
let boost_en_full = v(boost_en)[at] gt half
let failures = failures + (abs(count_full - expected) gt 1) + 1 - done_full
let failures = failures + 2 - div_en_full - boost_en_full

* CLEARED AFTER TEST FALLS
let at = 720n / step
let count_cleared = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let count_cleared = count_cleared + weight * (v(count$bit)[at] gt half)
  let weight = weight * 2
end
let done_cleared = v(done)[at] gt half
let div_en_cleared = v(div_en)[at] gt half
let failures = failures + (count_cleared gt 0) + done_cleared + div_en_cleared

* NO DIV_CLK
let at = 1300n / step
let count_absent = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let count_absent = count_absent + weight * (v(count$bit)[at] gt half)
  let weight = weight * 2
end
let done_absent = v(done)[at] gt half
let failures = failures + (count_absent gt 0) + 1 - done_absent

* TEST DROPPED MID-WINDOW
let at = 1610n / step
let count_dropped = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let count_dropped = count_dropped + weight * (v(count$bit)[at] gt half)
  let weight = weight * 2
end
let done_dropped = v(done)[at] gt half
let div_en_dropped = v(div_en)[at] gt half
let boost_en_dropped = v(boost_en)[at] gt half
let failures = failures + (count_dropped gt 0) + done_dropped + div_en_dropped + boost_en_dropped

* RUN AGAIN AFTER THE DROP
let at = 2060n / step
let count_again = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let count_again = count_again + weight * (v(count$bit)[at] gt half)
  let weight = weight * 2
end
let done_again = v(done)[at] gt half
let failures = failures + (abs(count_again - expected) gt 1) + 1 - done_again

echo
echo "count = $&count_full"
echo "done = $&done_full"
echo "expected = $&expected"
echo "div_en = $&div_en_full"
echo "boost_en = $&boost_en_full"
echo "count_cleared = $&count_cleared"
echo "done_cleared = $&done_cleared"
echo "div_en_cleared = $&div_en_cleared"
echo "count_absent = $&count_absent"
echo "done_absent = $&done_absent"
echo "count_dropped = $&count_dropped"
echo "done_dropped = $&done_dropped"
echo "div_en_dropped = $&div_en_dropped"
echo "boost_en_dropped = $&boost_en_dropped"
echo "count_again = $&count_again"
echo "done_again = $&done_again"
echo "failures = $&failures"

if failures gt 0
  quit 1
end
.endc

.end
