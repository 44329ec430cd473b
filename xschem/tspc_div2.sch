v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 60 0 0 {name=p2 lab=div_en}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
T {FIRST STAGE, OPEN WHILE CLK IS LOW} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l100 lab=stack1}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=state}
C {lab_pin.sym} 20 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {minimum-length stack} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l104 lab=n1}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 440 -30 0 1 {name=l106 lab=stack1}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vdd}
T {minimum-length stack} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=state}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {single device, half width} 780 42 0 0 0.15 0.15 {}
T {SECOND STAGE, PRECHARGED WHILE CLK IS LOW} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l112 lab=n2}
C {lab_pin.sym} -20 170 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 20 140 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l115 lab=vdd}
T {precharge} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l116 lab=n2}
C {lab_pin.sym} 400 170 0 0 {name=l117 lab=n1}
C {lab_pin.sym} 440 200 0 1 {name=l118 lab=stack2}
C {lab_pin.sym} 440 170 0 1 {name=l119 lab=vss}
T {2 GHz at ss_hot with margin} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l120 lab=stack2}
C {lab_pin.sym} 820 170 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 860 200 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l123 lab=vss}
T {as Mn2} 780 212 0 0 0.15 0.15 {}
T {THIRD STAGE, FED BACK AS THE DATA INPUT} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l124 lab=state}
C {lab_pin.sym} -20 340 0 0 {name=l125 lab=n2}
C {lab_pin.sym} 20 310 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l127 lab=vdd}
T {pulls state high} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l128 lab=state}
C {lab_pin.sym} 400 340 0 0 {name=l129 lab=clk}
C {lab_pin.sym} 440 370 0 1 {name=l130 lab=stack3}
C {lab_pin.sym} 440 340 0 1 {name=l131 lab=vss}
T {as Mn2} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l132 lab=stack3}
C {lab_pin.sym} 820 340 0 0 {name=l133 lab=n2}
C {lab_pin.sym} 860 370 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 860 340 0 1 {name=l135 lab=vss}
T {as Mn2} 780 382 0 0 0.15 0.15 {}
T {RESET AND OUTPUT} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 510 0 0 {name=Mrst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l136 lab=state}
C {lab_pin.sym} -20 510 0 0 {name=l137 lab=div_en}
C {lab_pin.sym} 20 480 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l139 lab=vdd}
T {sets state high while disabled; clk
is then low, so nothing fights it} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 510 0 0 {name=Mop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 540 0 1 {name=l140 lab=q}
C {lab_pin.sym} 400 510 0 0 {name=l141 lab=state}
C {lab_pin.sym} 440 480 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 440 510 0 1 {name=l143 lab=vdd}
T {q low while disabled} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l144 lab=q}
C {lab_pin.sym} 820 510 0 0 {name=l145 lab=state}
C {lab_pin.sym} 860 540 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l147 lab=vss}
T {drives the next clock or div_clk} 780 552 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 605 0 0 0.3 0.3 {}
C {capa.sym} 0 680 0 0 {name=Cwst m=1 value=1f}
C {lab_pin.sym} 0 650 0 0 {name=l148 lab=state}
C {lab_pin.sym} 0 710 0 0 {name=l149 lab=vss}
T {estimated wire load} -60 722 0 0 0.15 0.15 {}
