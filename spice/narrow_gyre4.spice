
* TEST-MODE DIVIDER, TWO TANKS
* Each tank has its own limiter on a tail line of its own, so only the selected one draws
* current; a CML selector on the same two lines passes that limiter to the post-amplifier.
* The limiters' outputs stay apart, so each keeps its own offset loop.
.subckt divider_sel xap xan xbp xbn div_en idiv idiva idivb div_clk vdd vss
xlima xap xan idiva limap liman vdd vss lim_x
xlimb xbp xbn idivb limbp limbn vdd vss lim_x
xsel limap liman limbp limbn idiva idivb selp seln vdd vss lim_sel
xamp selp seln div_en idiv clkp clkn vdd vss div_amp
xcml clkp clkn idiv halfp halfn vdd vss cml_div2
xconv halfp halfn idiv div_en clk2 vdd vss cml2cmos
xtspc1 clk2 div_en clk4 vdd vss tspc_div2
xtspc2 clk4 div_en clk8 vdd vss tspc_div2
xtspc3 clk8 div_en div_clk vdd vss tspc_div2

* WIRE LOADS
* The limiters sit beside their tanks and the selector between them, about 60 um from
* either limiter; the rest of the row is that of the second-order divider.
cwlaxp xap vss 2f
cwlaxn xan vss 2f
cwlbxp xbp vss 2f
cwlbxn xbn vss 2f
cwlap limap vss 6f
cwlan liman vss 6f
cwlbp limbp vss 6f
cwlbn limbn vss 6f
cwckp clkp vss 3f
cwckn clkn vss 3f
cwhp halfp vss 3f
cwhn halfn vss 3f
cwc2 clk2 vss 3f
cwc4 clk4 vss 2f
cwc8 clk8 vss 2f
cwid idiv vss 15f
.ends
