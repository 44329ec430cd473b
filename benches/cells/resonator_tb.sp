resonator alone: differential impedance at X with its bias from replicas

* BIAS
* The same replicas as the bias block at the centre current, 0.3 mA a side: a PMOS
* diode for vpb at a quarter of Ib, and M2 on M1 at a tenth of Ib for vb.
vdd vdd 0 {vdd}
vss vss 0 0
iref vpb 0 75u
xmpd vpb vpb vdd vdd sg13_lv_pmos w=15u l=0.3u ng=4
xmrp vb vpb vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2
xmw vb vb yr vss sg13_lv_nmos w=128u l=0.2u ng=8
xm1r yr yr vss vss sg13_lv_nmos w=3.6u l=0.2u ng=2

* TANK
xdut xp xn yp yn vb vpb vdd vss resonator
iin xn xp dc 0 ac 1

.control
ac lin 1151 0.5g 12g
let z = vm(xp, xn)
let phase = vp(xp, xn)
meas ac f_peak when phase = 0 fall = 1
meas ac zpeak find z at = f_peak
let zlow = zpeak / sqrt(2)
meas ac f_low when z = zlow rise = 1
meas ac f_high when z = zlow fall = 1
let f_tank_ghz = f_peak / 1e9
let q0 = f_peak / (f_high - f_low)
let z_peak_ohm = zpeak
print f_tank_ghz q0 z_peak_ohm
.endc
.end
