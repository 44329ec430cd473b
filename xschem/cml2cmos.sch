v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vtail}
C {ipin.sym} -300 100 0 0 {name=p4 lab=div_en}
C {opin.sym} -300 120 0 0 {name=p5 lab=out}
C {iopin.sym} -300 140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vss}
T {PAIR AND MIRROR} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {takes the full CML swing} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=stage}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {matched to M1} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mt l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=vtail}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {5x, 100 uA} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mm1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l112 lab=mirror}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=mirror}
C {lab_pin.sym} 1280 -30 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vdd}
T {mirror diode} 1200 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mm2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l116 lab=stage}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=mirror}
C {lab_pin.sym} 20 140 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vdd}
T {matched to Mm1} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 170 0 0 {name=Mup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 1 {name=l120 lab=stage}
C {lab_pin.sym} 400 170 0 0 {name=l121 lab=div_en}
C {lab_pin.sym} 440 140 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 440 170 0 1 {name=l123 lab=vdd}
T {holds stage high when disabled,
so out sits low} 360 212 0 0 0.15 0.15 {}
T {INVERTERS} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mi1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l124 lab=inv1}
C {lab_pin.sym} -20 340 0 0 {name=l125 lab=stage}
C {lab_pin.sym} 20 310 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l127 lab=vdd}
T {light first load} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l128 lab=inv1}
C {lab_pin.sym} 400 340 0 0 {name=l129 lab=stage}
C {lab_pin.sym} 440 370 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 440 340 0 1 {name=l131 lab=vss}
T {light first load} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 340 0 0 {name=Mi2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l132 lab=inv2}
C {lab_pin.sym} 820 340 0 0 {name=l133 lab=inv1}
C {lab_pin.sym} 860 310 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 860 340 0 1 {name=l135 lab=vdd}
T {as the first} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=Mi2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l136 lab=inv2}
C {lab_pin.sym} 1240 340 0 0 {name=l137 lab=inv1}
C {lab_pin.sym} 1280 370 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1280 340 0 1 {name=l139 lab=vss}
T {as the first} 1200 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 510 0 0 {name=Mi3p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l140 lab=out}
C {lab_pin.sym} -20 510 0 0 {name=l141 lab=inv2}
C {lab_pin.sym} 20 480 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l143 lab=vdd}
T {drives the first TSPC clock} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Mi3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l144 lab=out}
C {lab_pin.sym} 400 510 0 0 {name=l145 lab=inv2}
C {lab_pin.sym} 440 540 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 440 510 0 1 {name=l147 lab=vss}
T {drives the first TSPC clock} 360 552 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 605 0 0 0.3 0.3 {}
C {capa.sym} 0 680 0 0 {name=Cwm m=1 value=2f}
C {lab_pin.sym} 0 650 0 0 {name=l148 lab=mirror}
C {lab_pin.sym} 0 710 0 0 {name=l149 lab=vss}
T {estimated wire load} -60 722 0 0 0.15 0.15 {}
C {capa.sym} 420 680 0 0 {name=Cws m=1 value=2f}
C {lab_pin.sym} 420 650 0 0 {name=l150 lab=stage}
C {lab_pin.sym} 420 710 0 0 {name=l151 lab=vss}
T {estimated wire load} 360 722 0 0 0.15 0.15 {}
