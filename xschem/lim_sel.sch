v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ap}
C {ipin.sym} -300 60 0 0 {name=p2 lab=an}
C {ipin.sym} -300 80 0 0 {name=p3 lab=bp}
C {ipin.sym} -300 100 0 0 {name=p4 lab=bn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=idiva}
C {ipin.sym} -300 140 0 0 {name=p6 lab=idivb}
C {opin.sym} -300 160 0 0 {name=p7 lab=outp}
C {opin.sym} -300 180 0 0 {name=p8 lab=outn}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p10 lab=vss}
T {TANK A HALF} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Map l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=ap}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=ta}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {as the limiter's last pair: switched fully by its 0.4 V} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Man l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=an}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=ta}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {matched to Map} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mta l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=ta}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=idiva}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {0.4 mA on limiter A's own tail line} 780 42 0 0 0.15 0.15 {}
T {TANK B HALF} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mbp l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l112 lab=outn}
C {lab_pin.sym} -20 340 0 0 {name=l113 lab=bp}
C {lab_pin.sym} 20 370 0 1 {name=l114 lab=tb}
C {lab_pin.sym} 20 340 0 1 {name=l115 lab=vss}
T {matched to Map} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mbn l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l116 lab=outp}
C {lab_pin.sym} 400 340 0 0 {name=l117 lab=bn}
C {lab_pin.sym} 440 370 0 1 {name=l118 lab=tb}
C {lab_pin.sym} 440 340 0 1 {name=l119 lab=vss}
T {matched to Map} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mtb l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l120 lab=tb}
C {lab_pin.sym} 820 340 0 0 {name=l121 lab=idivb}
C {lab_pin.sym} 860 370 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 860 340 0 1 {name=l123 lab=vss}
T {matched to Mta} 780 382 0 0 0.15 0.15 {}
T {SHARED LOADS} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=Rp w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 0 710 0 0 {name=l125 lab=outp}
T {as the limiter's last stage, about 1 kohm} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 680 0 0 {name=Rn w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 650 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 420 710 0 0 {name=l127 lab=outn}
T {matched to Rp} 360 722 0 0 0.15 0.15 {}
C {capa.sym} 840 680 0 0 {name=Cwp m=1 value=3f}
C {lab_pin.sym} 840 650 0 0 {name=l128 lab=outp}
C {lab_pin.sym} 840 710 0 0 {name=l129 lab=vss}
T {route to the post-amplifier} 780 722 0 0 0.15 0.15 {}
C {capa.sym} 1260 680 0 0 {name=Cwn m=1 value=3f}
C {lab_pin.sym} 1260 650 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 1260 710 0 0 {name=l131 lab=vss}
T {route to the post-amplifier} 1200 722 0 0 0.15 0.15 {}
