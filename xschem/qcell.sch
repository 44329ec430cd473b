v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=xp}
C {iopin.sym} -300 60 0 0 {name=p2 lab=xn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=yp}
C {iopin.sym} -300 100 0 0 {name=p4 lab=yn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vq}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vq2}
C {ipin.sym} -300 160 0 0 {name=p7 lab=vg1}
C {ipin.sym} -300 180 0 0 {name=p8 lab=vg2}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p10 lab=vss}
T {G1 PAIR AT X} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mg1p l=0.2u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=d1p}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=g1p}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {near M2's current density at full scale so G1
follows gm2 over corners} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mg1n l=0.2u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=d1n}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=g1n}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=s1}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {matched to xg1p} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mt1 l=0.5u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=s1}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=vq}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {tail, 20x the Q reference, Vdsat under 0.22 V
at 2.4 mA} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Ml1p l=0.2u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l112 lab=d1p}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=c1}
C {lab_pin.sym} 1280 -30 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vdd}
T {load carries the tail current with drains near
0.6 V at ss} 1200 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Ml1n l=0.2u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l116 lab=d1n}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=c1}
C {lab_pin.sym} 20 140 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vdd}
T {matched to xl1p} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 170 0 0 {name=R1p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 140 0 0 {name=l120 lab=d1p}
C {lab_pin.sym} 420 200 0 0 {name=l121 lab=c1}
T {common-mode sense, 21 kohm so it loads X by
under 0.05 mS} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 170 0 0 {name=R1n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 140 0 0 {name=l122 lab=d1n}
C {lab_pin.sym} 840 200 0 0 {name=l123 lab=c1}
T {common-mode sense} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 170 0 0 {name=R1s w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 140 0 0 {name=l124 lab=c1}
C {lab_pin.sym} 1260 200 0 0 {name=l125 lab=vss}
T {pulls 10 uA through the sense pair, lifts the
drains 0.1 V above vdd - Vgs} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=Cd1p model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=l126 lab=d1p}
C {lab_pin.sym} 0 370 0 0 {name=l127 lab=xp}
T {2.4 pF, ten times the drain node so the
capacitor corner moves G1 by under 1%} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 340 0 0 {name=Cd1n model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l128 lab=d1n}
C {lab_pin.sym} 420 370 0 0 {name=l129 lab=xn}
T {matched} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 340 0 0 {name=Cg1p model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 310 0 0 {name=l130 lab=g1p}
C {lab_pin.sym} 840 370 0 0 {name=l131 lab=xn}
T {gate from the opposite X, ten times Cgs of G1} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 340 0 0 {name=Cg1n model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 310 0 0 {name=l132 lab=g1n}
C {lab_pin.sym} 1260 370 0 0 {name=l133 lab=xp}
T {matched} 1200 382 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 510 0 0 {name=Rg1p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 480 0 0 {name=l134 lab=g1p}
C {lab_pin.sym} 0 540 0 0 {name=l135 lab=vg1}
T {gate bias, corner far below 10 MHz} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 510 0 0 {name=Rg1n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 480 0 0 {name=l136 lab=g1n}
C {lab_pin.sym} 420 540 0 0 {name=l137 lab=vg1}
T {gate bias} 360 552 0 0 0.15 0.15 {}
T {G2 PAIR AT Y} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=Mg2p l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l138 lab=d2p}
C {lab_pin.sym} -20 680 0 0 {name=l139 lab=g2p}
C {lab_pin.sym} 20 710 0 1 {name=l140 lab=s2}
C {lab_pin.sym} 20 680 0 1 {name=l141 lab=vss}
T {weak inversion, so G2 follows its tail and the
loss at Y} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=Mg2n l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l142 lab=d2n}
C {lab_pin.sym} 400 680 0 0 {name=l143 lab=g2n}
C {lab_pin.sym} 440 710 0 1 {name=l144 lab=s2}
C {lab_pin.sym} 440 680 0 1 {name=l145 lab=vss}
T {matched to xg2p} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=Mt2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l146 lab=s2}
C {lab_pin.sym} 820 680 0 0 {name=l147 lab=vq2}
C {lab_pin.sym} 860 710 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 860 680 0 1 {name=l149 lab=vss}
T {tail, 1:1 with the G2 reference} 780 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 680 0 0 {name=Ml2p l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 710 0 1 {name=l150 lab=d2p}
C {lab_pin.sym} 1240 680 0 0 {name=l151 lab=c2}
C {lab_pin.sym} 1280 650 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1280 680 0 1 {name=l153 lab=vdd}
T {load, wide for drain headroom at ss_hot} 1200 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Ml2n l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l154 lab=d2n}
C {lab_pin.sym} -20 850 0 0 {name=l155 lab=c2}
C {lab_pin.sym} 20 820 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l157 lab=vdd}
T {matched to xl2p} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 850 0 0 {name=R2p w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 820 0 0 {name=l158 lab=d2p}
C {lab_pin.sym} 420 880 0 0 {name=l159 lab=c2}
T {common-mode sense} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 850 0 0 {name=R2n w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 820 0 0 {name=l160 lab=d2n}
C {lab_pin.sym} 840 880 0 0 {name=l161 lab=c2}
T {common-mode sense} 780 892 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 850 0 0 {name=Cd2p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 820 0 0 {name=l162 lab=d2p}
C {lab_pin.sym} 1260 880 0 0 {name=l163 lab=yp}
T {drain coupling} 1200 892 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1020 0 0 {name=Cd2n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 990 0 0 {name=l164 lab=d2n}
C {lab_pin.sym} 0 1050 0 0 {name=l165 lab=yn}
T {matched} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1020 0 0 {name=Cg2p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l166 lab=g2p}
C {lab_pin.sym} 420 1050 0 0 {name=l167 lab=yn}
T {gate from the opposite Y} 360 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1020 0 0 {name=Cg2n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 990 0 0 {name=l168 lab=g2n}
C {lab_pin.sym} 840 1050 0 0 {name=l169 lab=yp}
T {matched} 780 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1020 0 0 {name=Rg2p w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 990 0 0 {name=l170 lab=g2p}
C {lab_pin.sym} 1260 1050 0 0 {name=l171 lab=vg2}
T {gate bias} 1200 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1190 0 0 {name=Rg2n w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1160 0 0 {name=l172 lab=g2n}
C {lab_pin.sym} 0 1220 0 0 {name=l173 lab=vg2}
T {gate bias} -60 1232 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 1285 0 0 0.3 0.3 {}
C {capa.sym} 0 1360 0 0 {name=Cwd1p m=1 value=4f}
C {lab_pin.sym} 0 1330 0 0 {name=l174 lab=d1p}
C {lab_pin.sym} 0 1390 0 0 {name=l175 lab=vss}
T {estimated wire load} -60 1402 0 0 0.15 0.15 {}
C {capa.sym} 420 1360 0 0 {name=Cwd1n m=1 value=4f}
C {lab_pin.sym} 420 1330 0 0 {name=l176 lab=d1n}
C {lab_pin.sym} 420 1390 0 0 {name=l177 lab=vss}
T {estimated wire load} 360 1402 0 0 0.15 0.15 {}
C {capa.sym} 840 1360 0 0 {name=Cwg1p m=1 value=4f}
C {lab_pin.sym} 840 1330 0 0 {name=l178 lab=g1p}
C {lab_pin.sym} 840 1390 0 0 {name=l179 lab=vss}
T {estimated wire load} 780 1402 0 0 0.15 0.15 {}
C {capa.sym} 1260 1360 0 0 {name=Cwg1n m=1 value=4f}
C {lab_pin.sym} 1260 1330 0 0 {name=l180 lab=g1n}
C {lab_pin.sym} 1260 1390 0 0 {name=l181 lab=vss}
T {estimated wire load} 1200 1402 0 0 0.15 0.15 {}
C {capa.sym} 0 1530 0 0 {name=Cws1 m=1 value=3f}
C {lab_pin.sym} 0 1500 0 0 {name=l182 lab=s1}
C {lab_pin.sym} 0 1560 0 0 {name=l183 lab=vss}
T {estimated wire load} -60 1572 0 0 0.15 0.15 {}
