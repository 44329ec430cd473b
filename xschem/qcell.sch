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
C {ipin.sym} -300 160 0 0 {name=p7 lab=vgp}
C {ipin.sym} -300 180 0 0 {name=p8 lab=vg2}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p10 lab=vss}
T {G1 CELL AT X} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mg1p l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=d1p}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=g1p}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {NMOS pair near M2's current density, so
its share of G1 follows gm2} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mg1n l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=d1n}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=g1n}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {matched to Mg1p} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Ml1p l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l108 lab=d1p}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=h1p}
C {lab_pin.sym} 860 -30 0 1 {name=l110 lab=s1}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=s1}
T {PMOS pair at minimum length to keep its
gate load at X small, well on its source} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Ml1n l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l112 lab=d1n}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=h1n}
C {lab_pin.sym} 1280 -30 0 1 {name=l114 lab=s1}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=s1}
T {matched to Ml1p} 1200 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mt1 l=0.3u w=480u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l116 lab=s1}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=vqp}
C {lab_pin.sym} 20 140 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vdd}
T {tail, 30 times the reference leg} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mqm l=2u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l120 lab=vqp}
C {lab_pin.sym} 400 170 0 0 {name=l121 lab=vq}
C {lab_pin.sym} 440 200 0 1 {name=l122 lab=sq}
C {lab_pin.sym} 440 170 0 1 {name=l123 lab=vss}
T {turns the Q reference at vq round to
the PMOS tail, so current into vq adds to it} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=Mlr l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l124 lab=vqp}
C {lab_pin.sym} 820 170 0 0 {name=l125 lab=vgp}
C {lab_pin.sym} 860 140 0 1 {name=l126 lab=sr}
C {lab_pin.sym} 860 170 0 1 {name=l127 lab=sr}
T {replica of the pair, so the tail and its
reference see the same drain voltage} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 170 0 0 {name=Mtr l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 1 {name=l128 lab=sr}
C {lab_pin.sym} 1240 170 0 0 {name=l129 lab=vqp}
C {lab_pin.sym} 1280 140 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1280 170 0 1 {name=l131 lab=vdd}
T {tail reference, gate on the replica drain} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 340 0 0 {name=Rq w=1.3e-6 l=1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l132 lab=sq}
C {lab_pin.sym} 0 370 0 0 {name=l133 lab=vss}
T {rhigh, 16 mV against 11 mV on the rsil under
the vq diode at tt, with the opposite slope} -60 382 0 0 0.15 0.15 {}
T {BIAS AND COMMON MODE} -20 510 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 585 0 0 {name=Rn1p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 555 0 0 {name=l134 lab=d1p}
C {lab_pin.sym} 0 615 0 0 {name=l135 lab=g1p}
T {each NMOS gate sits at its own drain
through the resistor, so the drain common
mode is one Vgs above ground} -60 627 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 585 0 0 {name=Rn1n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 555 0 0 {name=l136 lab=d1n}
C {lab_pin.sym} 420 615 0 0 {name=l137 lab=g1n}
T {matched} 360 627 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 585 0 0 {name=Rp1p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 555 0 0 {name=l138 lab=h1p}
C {lab_pin.sym} 840 615 0 0 {name=l139 lab=vgp}
T {PMOS gates from the ground-referenced vgp} 780 627 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 585 0 0 {name=Rp1n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 555 0 0 {name=l140 lab=h1n}
C {lab_pin.sym} 1260 615 0 0 {name=l141 lab=vgp}
T {matched} 1200 627 0 0 0.15 0.15 {}
T {COUPLING TO X} -20 755 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 830 0 0 {name=Cd1pa model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 800 0 0 {name=l142a lab=xp}
C {lab_pin.sym} 0 860 0 0 {name=l143a lab=d1p}
C {sg13g2_pr/cap_cmim.sym} 70 830 0 0 {name=Cd1pb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 70 800 0 0 {name=l142b lab=xp}
C {lab_pin.sym} 70 860 0 0 {name=l143b lab=d1p}
C {sg13g2_pr/cap_cmim.sym} 140 830 0 0 {name=Cd1pc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 800 0 0 {name=l142c lab=xp}
C {lab_pin.sym} 140 860 0 0 {name=l143c lab=d1p}
C {sg13g2_pr/cap_cmim.sym} 210 830 0 0 {name=Cd1pd model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 210 800 0 0 {name=l142d lab=xp}
C {lab_pin.sym} 210 860 0 0 {name=l143d lab=d1p}
T {drains to X, twenty times the drain node} -60 872 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 830 0 0 {name=Cd1na model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 800 0 0 {name=l144a lab=xn}
C {lab_pin.sym} 420 860 0 0 {name=l145a lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 490 830 0 0 {name=Cd1nb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 490 800 0 0 {name=l144b lab=xn}
C {lab_pin.sym} 490 860 0 0 {name=l145b lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 560 830 0 0 {name=Cd1nc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 800 0 0 {name=l144c lab=xn}
C {lab_pin.sym} 560 860 0 0 {name=l145c lab=d1n}
C {sg13g2_pr/cap_cmim.sym} 630 830 0 0 {name=Cd1nd model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 630 800 0 0 {name=l144d lab=xn}
C {lab_pin.sym} 630 860 0 0 {name=l145d lab=d1n}
T {matched} 360 872 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 830 0 0 {name=Cg1p model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 800 0 0 {name=l146 lab=xn}
C {lab_pin.sym} 840 860 0 0 {name=l147 lab=g1p}
T {NMOS gates from the opposite X, so the
loop closes through the tank at low frequency} 780 872 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 830 0 0 {name=Cg1n model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 800 0 0 {name=l148 lab=xp}
C {lab_pin.sym} 1260 860 0 0 {name=l149 lab=g1n}
T {matched} 1200 872 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Ch1pa model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l150a lab=xn}
C {lab_pin.sym} 0 1030 0 0 {name=l151a lab=h1p}
C {sg13g2_pr/cap_cmim.sym} 70 1000 0 0 {name=Ch1pb model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 70 970 0 0 {name=l150b lab=xn}
C {lab_pin.sym} 70 1030 0 0 {name=l151b lab=h1p}
C {sg13g2_pr/cap_cmim.sym} 140 1000 0 0 {name=Ch1pc model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 970 0 0 {name=l150c lab=xn}
C {lab_pin.sym} 140 1030 0 0 {name=l151c lab=h1p}
C {sg13g2_pr/cap_cmim.sym} 210 1000 0 0 {name=Ch1pd model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 210 970 0 0 {name=l150d lab=xn}
C {lab_pin.sym} 210 1030 0 0 {name=l151d lab=h1p}
T {PMOS gates from the opposite X} -60 1042 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=Ch1na model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l152a lab=xp}
C {lab_pin.sym} 420 1030 0 0 {name=l153a lab=h1n}
C {sg13g2_pr/cap_cmim.sym} 490 1000 0 0 {name=Ch1nb model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 490 970 0 0 {name=l152b lab=xp}
C {lab_pin.sym} 490 1030 0 0 {name=l153b lab=h1n}
C {sg13g2_pr/cap_cmim.sym} 560 1000 0 0 {name=Ch1nc model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 970 0 0 {name=l152c lab=xp}
C {lab_pin.sym} 560 1030 0 0 {name=l153c lab=h1n}
C {sg13g2_pr/cap_cmim.sym} 630 1000 0 0 {name=Ch1nd model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 630 970 0 0 {name=l152d lab=xp}
C {lab_pin.sym} 630 1030 0 0 {name=l153d lab=h1n}
T {matched} 360 1042 0 0 0.15 0.15 {}
T {G2 PAIR AT Y} -20 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1245 0 0 {name=Mg2p l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1215 0 1 {name=l154 lab=d2p}
C {lab_pin.sym} -20 1245 0 0 {name=l155 lab=g2p}
C {lab_pin.sym} 20 1275 0 1 {name=l156 lab=s2}
C {lab_pin.sym} 20 1245 0 1 {name=l157 lab=vss}
T {weak inversion, so G2 follows its tail and the
loss at Y} -60 1287 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1245 0 0 {name=Mg2n l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1215 0 1 {name=l158 lab=d2n}
C {lab_pin.sym} 400 1245 0 0 {name=l159 lab=g2n}
C {lab_pin.sym} 440 1275 0 1 {name=l160 lab=s2}
C {lab_pin.sym} 440 1245 0 1 {name=l161 lab=vss}
T {matched to Mg2p} 360 1287 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1245 0 0 {name=Mt2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1215 0 1 {name=l162 lab=s2}
C {lab_pin.sym} 820 1245 0 0 {name=l163 lab=vq2}
C {lab_pin.sym} 860 1275 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 860 1245 0 1 {name=l165 lab=vss}
T {tail, four times the G2 reference} 780 1287 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1245 0 0 {name=Ml2p l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1275 0 1 {name=l166 lab=d2p}
C {lab_pin.sym} 1240 1245 0 0 {name=l167 lab=c2}
C {lab_pin.sym} 1280 1215 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1280 1245 0 1 {name=l169 lab=vdd}
T {load, wide for drain headroom at ss_hot} 1200 1287 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1415 0 0 {name=Ml2n l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1445 0 1 {name=l170 lab=d2n}
C {lab_pin.sym} -20 1415 0 0 {name=l171 lab=c2}
C {lab_pin.sym} 20 1385 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 20 1415 0 1 {name=l173 lab=vdd}
T {matched to Ml2p} -60 1457 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1415 0 0 {name=R2p w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1385 0 0 {name=l174 lab=d2p}
C {lab_pin.sym} 420 1445 0 0 {name=l175 lab=c2}
T {common-mode sense} 360 1457 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1415 0 0 {name=R2n w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1385 0 0 {name=l176 lab=d2n}
C {lab_pin.sym} 840 1445 0 0 {name=l177 lab=c2}
T {common-mode sense} 780 1457 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1415 0 0 {name=Cd2p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1385 0 0 {name=l178 lab=yp}
C {lab_pin.sym} 1260 1445 0 0 {name=l179 lab=d2p}
T {drain coupling} 1200 1457 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1585 0 0 {name=Cd2n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1555 0 0 {name=l180 lab=yn}
C {lab_pin.sym} 0 1615 0 0 {name=l181 lab=d2n}
T {matched} -60 1627 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1585 0 0 {name=Cg2p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1555 0 0 {name=l182 lab=yn}
C {lab_pin.sym} 420 1615 0 0 {name=l183 lab=g2p}
T {gate from the opposite Y} 360 1627 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1585 0 0 {name=Cg2n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1555 0 0 {name=l184 lab=yp}
C {lab_pin.sym} 840 1615 0 0 {name=l185 lab=g2n}
T {matched} 780 1627 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1585 0 0 {name=Rg2p w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1555 0 0 {name=l186 lab=g2p}
C {lab_pin.sym} 1260 1615 0 0 {name=l187 lab=vg2}
T {gate bias} 1200 1627 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1755 0 0 {name=Rg2n w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1725 0 0 {name=l188 lab=g2n}
C {lab_pin.sym} 0 1785 0 0 {name=l189 lab=vg2}
T {gate bias} -60 1797 0 0 0.15 0.15 {}
