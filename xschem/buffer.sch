v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=xp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=xn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 100 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbf}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vpf}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
T {COUPLING FROM X} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ccp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=gp}
T {150 fF, the bootstrapped follower input is
under 15 fF} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Ccn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l102 lab=xn}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=gn}
T {matched} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=Rbp w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 840 30 0 0 {name=l105 lab=vbf}
T {gate bias near 0.16 V so the source sits at
0.75 V} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=Rbn w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 1260 30 0 0 {name=l107 lab=vbf}
T {gate bias} 1200 42 0 0 0.15 0.15 {}
T {PMOS FOLLOWERS, N-WELL TIED TO SOURCE} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mfp l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l108 lab=vss}
C {lab_pin.sym} -20 170 0 0 {name=l109 lab=gp}
C {lab_pin.sym} 20 140 0 1 {name=l110 lab=outp}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=outp}
T {at 0.32 mA it still drives 20 fF of mixer
gate far above 3 GHz} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 170 0 0 {name=Mfn l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 400 170 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 440 140 0 1 {name=l114 lab=outn}
C {lab_pin.sym} 440 170 0 1 {name=l115 lab=outn}
T {matched to xfp} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=Msp l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l116 lab=outp}
C {lab_pin.sym} 820 170 0 0 {name=l117 lab=vpf}
C {lab_pin.sym} 860 140 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l119 lab=vdd}
T {16x the vpf diode, 0.32 mA, to hold the
centre-code current under 3.7 mA} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 170 0 0 {name=Msn l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 1 {name=l120 lab=outn}
C {lab_pin.sym} 1240 170 0 0 {name=l121 lab=vpf}
C {lab_pin.sym} 1280 140 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1280 170 0 1 {name=l123 lab=vdd}
T {matched to xsp} 1200 212 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 265 0 0 0.3 0.3 {}
C {capa.sym} 0 340 0 0 {name=Cwgp m=1 value=2f}
C {lab_pin.sym} 0 310 0 0 {name=l124 lab=gp}
C {lab_pin.sym} 0 370 0 0 {name=l125 lab=vss}
T {estimated wire load} -60 382 0 0 0.15 0.15 {}
C {capa.sym} 420 340 0 0 {name=Cwgn m=1 value=2f}
C {lab_pin.sym} 420 310 0 0 {name=l126 lab=gn}
C {lab_pin.sym} 420 370 0 0 {name=l127 lab=vss}
T {estimated wire load} 360 382 0 0 0.15 0.15 {}
