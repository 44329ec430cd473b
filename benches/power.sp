filter-mode supply power at the highest f0 and Q codes

.include $ROOT/spice/narrow_gyre.spice
.include $ROOT/spice/test_logic.spice
* ngspice lowercases this path, so the project must sit under a lowercase path.
.param test_logic_vvp="$ROOT/build/rtl/test_counter.vvp"
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u

* SOURCE AND LOADS
* The 50 ohm source is idle, so the figure is the quiescent filter-mode power.
rsp inp 0 25
rsn inn 0 25
cmixp outp 0 20f
cmixn outn 0 20f

* CODES
* Every code pin is high through 1 kohm.
vcode code 0 {vdd}
rf0 code f0_0 1k
rf1 code f0_1 1k
rf2 code f0_2 1k
rf3 code f0_3 1k
rf4 code f0_4 1k
rf5 code f0_5 1k
rq0 code q_0 1k
rq1 code q_1 1k
rq2 code q_2 1k
rq3 code q_3 1k
rq4 code q_4 1k
rq5 code q_5 1k

* TESTER PINS
* test stays low; tclk runs at 100 MHz and rst_n is released at 5 ns.
vtclk tcs 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rtclk tcs tclk 50
vtest test 0 0
vrst rs 0 pwl(0 0 5n 0 5.05n {vdd})
rrst rs rst_n 50

xdut inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ test tclk rst_n count0 count1 count2 count3 count4 count5 count6 count7 done vdd 0 narrow_gyre

* POWER
* The bias loop settles well inside 300 ns; the average is taken over ten tclk periods
* after it. The 50 uA reference comes from vdd too and is counted.
.save i(vdd) v(outp) v(outn)
.tran 50p 400n
.meas tran supply_a avg i(vdd) from=300n to=400n
.meas tran power_mw param='-supply_a * vdd * 1e3'
.end
