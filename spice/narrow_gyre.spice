
* ANALOG CORE
* The benches that need no logic (AC, noise, bias start-up) use this level and drive
* boost_en and div_en themselves, as the logic holds both low in filter mode.
.subckt filter_core inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ boost_en div_en div_clk vdd vss
xbias iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5 boost_en div_en
+ vpb vb vq vq2 vcm vpf vbf idiv vgp vdd vss bias
xin inp inn xp xn vcm iref vdd vss gm_input
xres xp xn yp yn vb vpb vdd vss resonator
xq xp xn yp yn vq vq2 vgp vcm vdd vss qcell
xbuf xp xn outp outn vbf vpf vdd vss buffer
xdiv xp xn div_en idiv div_clk vdd vss divider
xloop xp xn boost_en vpf vpb vq vdd vss amp_loop

* INTER-CELL WIRE LOADS
* Estimated from a floorplan with the Q cell and the input pair on either side of the
* resonator and the followers below it, about 60 um of route on X and 30 um on Y.
cwxp xp vss 6f
cwxn xn vss 6f
cwyp yp vss 3f
cwyn yn vss 3f
cwop outp vss 8f
cwon outn vss 8f
cwvb vb vss 10f
cwvpb vpb vss 10f
cwvq vq vss 10f
cwvcm vcm vss 10f
cwdc div_clk vss 5f
.ends

* WHOLE IP WITH ITS LOGIC
.subckt narrow_gyre inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ test tclk rst_n count0 count1 count2 count3 count4 count5 count6 count7 done vdd vss
xcore inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ boost_en div_en div_clk vdd vss filter_core
xlogic tclk test rst_n div_clk div_en boost_en count0 count1 count2 count3 count4 count5 count6 count7
+ done vdd vss test_logic
cwben boost_en vss 10f
cwden div_en vss 10f
.ends

* TEST-MODE DIVIDER
.subckt divider xp xn div_en idiv div_clk vdd vss

* LIMITER FROM X
* Four gain stages with an offset loop, driven from X through their own coupling capacitors;
* they draw tail current only while idiv runs, that is in test mode.
xlim xp xn idiv limp limn vdd vss lim_x

* POST-AMPLIFIER
* idiv is the diode node inside div_amp and runs on as the tail gate line of the CML cells
* and of the limiter. div_amp takes the limiter's outputs through its coupling capacitors.
xamp limp limn div_en idiv clkp clkn vdd vss div_amp

* CML DIVIDE BY 2
xcml clkp clkn idiv halfp halfn vdd vss cml_div2

* CML TO CMOS
xconv halfp halfn idiv div_en clk2 vdd vss cml2cmos

* TSPC CHAIN
xtspc1 clk2 div_en clk4 vdd vss tspc_div2
xtspc2 clk4 div_en clk8 vdd vss tspc_div2
xtspc3 clk8 div_en div_clk vdd vss tspc_div2

* WIRE LOADS
* Estimated for a row of cells about 40 um long, with the tail gate line along all of it,
* and about 20 um from X to the limiter's coupling capacitors.
cwlxp xp vss 2f
cwlxn xn vss 2f
cwlp limp vss 3f
cwln limn vss 3f
cwckp clkp vss 3f
cwckn clkn vss 3f
cwhp halfp vss 3f
cwhn halfn vss 3f
cwc2 clk2 vss 3f
cwc4 clk4 vss 2f
cwc8 clk8 vss 2f
cwid idiv vss 15f
.ends
