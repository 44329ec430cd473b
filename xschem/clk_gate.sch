v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 60 0 0 {name=p2 lab=en}
C {opin.sym} -300 80 0 0 {name=p3 lab=y}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
T {NAND} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Map l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=nd}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mbp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=nd}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vdd}
T {} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Man l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=nd}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=en}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=mid}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {series pair twice the inverter NMOS} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mbn l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 lab=mid}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 1280 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vss}
T {clock on the device at ground} 1200 42 0 0 0.15 0.15 {}
T {INVERTER} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=nd}
C {lab_pin.sym} 20 200 0 1 {name=l118 lab=y}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vdd}
T {drives div_clk and the logic input} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Min l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l120 lab=y}
C {lab_pin.sym} 400 170 0 0 {name=l121 lab=nd}
C {lab_pin.sym} 440 200 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l123 lab=vss}
T {} 360 212 0 0 0.15 0.15 {}
