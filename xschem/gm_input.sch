v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=xp}
C {iopin.sym} -300 100 0 0 {name=p4 lab=xn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vtail}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
T {INPUT COUPLING} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cip model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=gp}
T {600 fF, ten times the gate load with its Miller
part} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cin model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=gn}
T {matched} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=Rbp w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 840 30 0 0 {name=l105 lab=vcm}
T {gate bias, 11 kohm is far above the 25 ohm
source} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=Rbn w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 1260 30 0 0 {name=l107 lab=vcm}
T {gate bias} 1200 42 0 0 0.15 0.15 {}
T {PAIR AND TAIL} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mip l=0.2u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l108 lab=dn}
C {lab_pin.sym} -20 170 0 0 {name=l109 lab=gp}
C {lab_pin.sym} 20 200 0 1 {name=l110 lab=s}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=vss}
T {6 mS a side at 0.45 mA for the noise budget, L
0.2 for low output conductance} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Min l=0.2u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l112 lab=dp}
C {lab_pin.sym} 400 170 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 440 200 0 1 {name=l114 lab=s}
C {lab_pin.sym} 440 170 0 1 {name=l115 lab=vss}
T {matched to xmip} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mt l=1u w=144u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l116 lab=s}
C {lab_pin.sym} 820 170 0 0 {name=l117 lab=vtail}
C {lab_pin.sym} 860 200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l119 lab=vss}
T {18x the iref diode, 0.9 mA} 780 212 0 0 0.15 0.15 {}
T {LOADS} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mlp l=0.2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l120 lab=dp}
C {lab_pin.sym} -20 340 0 0 {name=l121 lab=c}
C {lab_pin.sym} 20 310 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l123 lab=vdd}
T {current-source load, keeps the resistive part
of gX small} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 340 0 0 {name=Mln l=0.2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l124 lab=dn}
C {lab_pin.sym} 400 340 0 0 {name=l125 lab=c}
C {lab_pin.sym} 440 310 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l127 lab=vdd}
T {matched to xlp} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 340 0 0 {name=Rcp w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 310 0 0 {name=l128 lab=dp}
C {lab_pin.sym} 840 370 0 0 {name=l129 lab=c}
T {common-mode sense} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 340 0 0 {name=Rcn w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 310 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 1260 370 0 0 {name=l131 lab=c}
T {common-mode sense} 1200 382 0 0 0.15 0.15 {}
T {OUTPUT COUPLING} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 510 0 0 {name=Cop model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 480 0 0 {name=l132 lab=dp}
C {lab_pin.sym} 0 540 0 0 {name=l133 lab=xp}
T {380 fF into X, keeps the pair's DC current out
of the resonator} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 510 0 0 {name=Con model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l134 lab=dn}
C {lab_pin.sym} 420 540 0 0 {name=l135 lab=xn}
T {matched} 360 552 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 605 0 0 0.3 0.3 {}
C {capa.sym} 0 680 0 0 {name=Cwdp m=1 value=3f}
C {lab_pin.sym} 0 650 0 0 {name=l136 lab=dp}
C {lab_pin.sym} 0 710 0 0 {name=l137 lab=vss}
T {estimated wire load} -60 722 0 0 0.15 0.15 {}
C {capa.sym} 420 680 0 0 {name=Cwdn m=1 value=3f}
C {lab_pin.sym} 420 650 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 420 710 0 0 {name=l139 lab=vss}
T {estimated wire load} 360 722 0 0 0.15 0.15 {}
C {capa.sym} 840 680 0 0 {name=Cwgp m=1 value=2f}
C {lab_pin.sym} 840 650 0 0 {name=l140 lab=gp}
C {lab_pin.sym} 840 710 0 0 {name=l141 lab=vss}
T {estimated wire load} 780 722 0 0 0.15 0.15 {}
C {capa.sym} 1260 680 0 0 {name=Cwgn m=1 value=2f}
C {lab_pin.sym} 1260 650 0 0 {name=l142 lab=gn}
C {lab_pin.sym} 1260 710 0 0 {name=l143 lab=vss}
T {estimated wire load} 1200 722 0 0 0.15 0.15 {}
