
* FOURTH-ORDER ANALOG CORE
* Two tanks on the same f0 and Q codes in filter mode. Tank A is driven by the input stage,
* tank B by the coupling stage, and the buffer hangs on tank B.
.subckt filter_core4 inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ tsel boost_en div_en div_clk vdd vss

* BIAS
xbias iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 div_en vpb vb vq2 vcm vpf vbf idiv vgp vdd vss bias4
xqrefa q_0 q_1 q_2 q_3 q_4 q_5 forcea offa vpb vqa vdd vss qref
xqrefb q_0 q_1 q_2 q_3 q_4 q_5 forceb offb vpb vqb vdd vss qref

* TANK A
xin inp inn xap xan vcm iref vdd vss gm_input
xresa xap xan yap yan vb vpb vdd vss resonator
xqa xap xan yap yan vqa vq2 vgp vcm vdd vss qcell

* COUPLING
xcouple xap xan xbp xbn vpf vcm iref vdd vss gm_couple

* TANK B
xresb xbp xbn ybp ybn vb vpb vdd vss resonator
xqb xbp xbn ybp ybn vqb vq2 vgp vcm vdd vss qcell
xbuf xbp xbn outp outn vbf vpf vdd vss buffer

* TEST MODE
* Each tank has its own loop and limiter, which run only while tsel selects that tank.
* The limiters sit on tail lines of their own, and a CML selector on the same two lines
* passes the selected one to the divider, so each limiter keeps its own offset loop.
xloopa xap xan forcea vpf vpb vqa vdd vss amp_loop
xloopb xbp xbn forceb vpf vpb vqb vdd vss amp_loop
xlima xap xan idiva limap liman vdd vss lim_x
xlimb xbp xbn idivb limbp limbn vdd vss lim_x
xsel limap liman limbp limbn idiva idivb selp seln vdd vss lim_sel
xdiv selp seln div_en idiv div_clk vdd vss divider4

* TEST-MODE SELECTION
* tsel acts only through boost_en and div_en, so in filter mode every control is low.
xtsel tsel boost_en div_en idiv forcea forceb offa offb idiva idivb vdd vss tank_sel

* Estimated for about 60 um of route from each limiter to the selector, and about 80 um
* from tank_sel to each tank's Q reference and loop.
cwsap limap vss 6f
cwsan liman vss 6f
cwsbp limbp vss 6f
cwsbn limbn vss 6f
cwfa forcea vss 8f
cwfb forceb vss 8f
cwoa offa vss 8f
cwob offb vss 8f

* INTER-CELL WIRE LOADS
* Tank A with the input stage and tank B with the buffer as in the second-order core,
* the coupling stage between them about 40 um from either X, and the shared bias lines
* twice as long.
cwxap xap vss 6f
cwxan xan vss 6f
cwxbp xbp vss 6f
cwxbn xbn vss 6f
cwcap xap vss 4f
cwcan xan vss 4f
cwcbp xbp vss 4f
cwcbn xbn vss 4f
cwlap xap vss 2f
cwlan xan vss 2f
cwlbp xbp vss 2f
cwlbn xbn vss 2f
cwyap yap vss 3f
cwyan yan vss 3f
cwybp ybp vss 3f
cwybn ybn vss 3f
cwop outp vss 8f
cwon outn vss 8f
cwvb vb vss 20f
cwvpb vpb vss 20f
cwvqa vqa vss 10f
cwvqb vqb vss 10f
cwvq2 vq2 vss 10f
cwvcm vcm vss 20f
cwvpf vpf vss 10f
cwdc div_clk vss 5f
.ends

* WHOLE FOURTH-ORDER IP WITH ITS LOGIC
.subckt narrow_gyre4 inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ tsel test tclk rst_n count0 count1 count2 count3 count4 count5 count6 count7 done vdd vss
xcore inp inn outp outn iref f0_0 f0_1 f0_2 f0_3 f0_4 f0_5 q_0 q_1 q_2 q_3 q_4 q_5
+ tsel boost_en div_en div_clk vdd vss filter_core4
xlogic tclk test rst_n div_clk div_en boost_en count0 count1 count2 count3 count4 count5 count6 count7
+ done vdd vss test_logic
cwben boost_en vss 10f
cwden div_en vss 10f
.ends

* TEST-MODE DIVIDER
* The second-order divider without its limiter, which the core places once a tank.
.subckt divider4 limp limn div_en idiv div_clk vdd vss

* POST-AMPLIFIER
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
