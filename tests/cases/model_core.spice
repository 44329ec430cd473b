* Two-block core for the probe tests

.subckt other a b
r1 a b 1k
.ends

.subckt filter_core inp inn xp xn vdd vss
* TANK
xtank xp xn vdd vss tank w=2u ; a trailing note
xload xp xn
+ vb vdd vss load
cwire xp vss 5f
rbias vb vss 10k
.ends
