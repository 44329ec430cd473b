Q cell alone: negative conductance and capacitance at X at 2.44 GHz with ideal bias

* BIAS
* Fixed currents into copies of the bias block's legs: the vq diode over its rsil at
* 75 uA, which gives about 0.6 mA of G1 tail, the G2 reference at 5 uA and vgp from
* 20 uA into its rppd. vg2 is held at the input common mode.
vdd vdd 0 {vdd}
vss vss 0 0
iq vdd vq 75u
xmqd vq vq qs vss sg13_lv_nmos w=16u l=2u ng=4
xrqs qs vss vss rsil w=1e-6 l=35e-6 b=0
iq2 vdd vq2 5u
xmgd vq2 vq2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1
igp vdd vgp 20u
xrgp vgp vss vss rppd w=0.5e-6 l=30e-6 b=0
vg2 vg2 0 0.55

* PORTS
* X and Y sit at the resonator's levels. X is driven differentially, Y is held.
vxp xp 0 dc 0.35 ac 0.5
vxn xn 0 dc 0.35 ac 0.5 180
vyp yp 0 0.5
vyn yn 0 0.5

xdut xp xn yp yn vq vq2 vgp vg2 vdd vss qcell

.control
op
let supply_ma = -1e3 * i(vdd)
print supply_ma
ac lin 1 2.44g 2.44g
let ydiff = (i(vxn) - i(vxp)) / 2
let g1_ms = -2e3 * real(ydiff)
let cx_ff = 2e15 * imag(ydiff) / (2 * pi * 2.44e9)
print g1_ms cx_ff
.endc
.end
