noise figure of a 50 ohm resistor at 85 C after a 290 K 50 ohm source

* dtemp is added to the circuit temperature of 27 C. The resistor's temp=
* parameter gave the wrong noise temperature in .noise, so it is not used.
.temp 27
vsource source 0 dc 0 ac 1
rsource source series 50 dtemp=-10.15
rseries series out 50 dtemp=58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 11 2.39e9 2.49e9
setplot noise1
wrdata nf_series.dat inoise_spectrum
.endc
.end
