wrdata formats read by measure.tcl, run by make_cases.tcl

* SERIES RLC BAND-PASS, 2.44 GHZ, Q 8
.param f0=2.44e9 q=8 r=50
.param w0={2*3.14159265358979*f0}
.param ltank={q*r/w0} ctank={1/(w0*w0*ltank)}
vdrive in 0 dc 0 ac 1 pulse(0 1 0.2n 30p 30p 10n 20n)
lstable in stable_mid {ltank}
cstable stable_mid stable {ctank}
rstable stable 0 {r}

* Mirror pole pair: the negative resistor puts the poles in the right half plane.
lmirror in mirror_mid {ltank}
cmirror mirror_mid mirror {ctank}
rmirror mirror 0 {-r}

* SERIES RESISTOR AT 85 C AFTER A 290 K SOURCE
* dtemp is added to the circuit temperature of 27 C. The resistor's temp=
* parameter gave the wrong noise temperature in .noise, so it is not used.
.temp 27
vnoise source 0 dc 0 ac 1
rsource source series 50 dtemp=-10.15
rseries series noise_out 50 dtemp=58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1e9 6e9
wrdata ac.dat v(stable) v(mirror)
tran 5p 6n 0 5p
wrdata tran.dat v(stable)
noise v(noise_out) vnoise dec 10 1e9 4e9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
