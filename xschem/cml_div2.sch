v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clkp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=clkn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vtail}
C {opin.sym} -300 100 0 0 {name=p4 lab=outp}
C {opin.sym} -300 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vss}
T {MASTER LATCH, OPEN WHILE CLKP IS HIGH} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mcms l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=sense_m}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=clkp}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=tail_m}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {clock pair} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mcmh l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=hold_m}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=clkn}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=tail_m}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {clock pair} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mtm l=0.2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=tail_m}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=vtail}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {7.5x, 150 uA} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Msmp l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 lab=mn}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 1280 30 0 1 {name=l114 lab=sense_m}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vss}
T {sense, fed back inverted} 1200 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Msmn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l116 lab=mp}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 20 200 0 1 {name=l118 lab=sense_m}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vss}
T {sense} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mhmp l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l120 lab=mn}
C {lab_pin.sym} 400 170 0 0 {name=l121 lab=mp}
C {lab_pin.sym} 440 200 0 1 {name=l122 lab=hold_m}
C {lab_pin.sym} 440 170 0 1 {name=l123 lab=vss}
T {hold wider than sense for a firm
latch at low clock rates} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mhmn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l124 lab=mp}
C {lab_pin.sym} 820 170 0 0 {name=l125 lab=mn}
C {lab_pin.sym} 860 200 0 1 {name=l126 lab=hold_m}
C {lab_pin.sym} 860 170 0 1 {name=l127 lab=vss}
T {hold} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 170 0 0 {name=Rmp w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 140 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l129 lab=mp}
T {2 kohm, 0.3 V swing} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=Rmn w=0.5e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 0 370 0 0 {name=l131 lab=mn}
T {3% long so a latch that starts
balanced still resolves} -60 382 0 0 0.15 0.15 {}
T {SLAVE LATCH, OPEN WHILE CLKN IS HIGH} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mcss l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l132 lab=sense_s}
C {lab_pin.sym} -20 510 0 0 {name=l133 lab=clkn}
C {lab_pin.sym} 20 540 0 1 {name=l134 lab=tail_s}
C {lab_pin.sym} 20 510 0 1 {name=l135 lab=vss}
T {clock pair} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Mcsh l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l136 lab=hold_s}
C {lab_pin.sym} 400 510 0 0 {name=l137 lab=clkp}
C {lab_pin.sym} 440 540 0 1 {name=l138 lab=tail_s}
C {lab_pin.sym} 440 510 0 1 {name=l139 lab=vss}
T {clock pair} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mts l=0.2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l140 lab=tail_s}
C {lab_pin.sym} 820 510 0 0 {name=l141 lab=vtail}
C {lab_pin.sym} 860 540 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l143 lab=vss}
T {150 uA} 780 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=Mssp l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 480 0 1 {name=l144 lab=outn}
C {lab_pin.sym} 1240 510 0 0 {name=l145 lab=mp}
C {lab_pin.sym} 1280 540 0 1 {name=l146 lab=sense_s}
C {lab_pin.sym} 1280 510 0 1 {name=l147 lab=vss}
T {sense} 1200 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=Mssn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l148 lab=outp}
C {lab_pin.sym} -20 680 0 0 {name=l149 lab=mn}
C {lab_pin.sym} 20 710 0 1 {name=l150 lab=sense_s}
C {lab_pin.sym} 20 680 0 1 {name=l151 lab=vss}
T {sense} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=Mhsp l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l152 lab=outn}
C {lab_pin.sym} 400 680 0 0 {name=l153 lab=outp}
C {lab_pin.sym} 440 710 0 1 {name=l154 lab=hold_s}
C {lab_pin.sym} 440 680 0 1 {name=l155 lab=vss}
T {hold} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=Mhsn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l156 lab=outp}
C {lab_pin.sym} 820 680 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 860 710 0 1 {name=l158 lab=hold_s}
C {lab_pin.sym} 860 680 0 1 {name=l159 lab=vss}
T {hold} 780 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 680 0 0 {name=Rsp w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 650 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1260 710 0 0 {name=l161 lab=outp}
T {2 kohm} 1200 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=Rsn w=0.5e-6 l=3.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 820 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 0 880 0 0 {name=l163 lab=outn}
T {3% long, as Rmn} -60 892 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 945 0 0 0.3 0.3 {}
C {capa.sym} 0 1020 0 0 {name=Cwmp m=1 value=3f}
C {lab_pin.sym} 0 990 0 0 {name=l164 lab=mp}
C {lab_pin.sym} 0 1050 0 0 {name=l165 lab=vss}
T {estimated wire load} -60 1062 0 0 0.15 0.15 {}
C {capa.sym} 420 1020 0 0 {name=Cwmn m=1 value=3f}
C {lab_pin.sym} 420 990 0 0 {name=l166 lab=mn}
C {lab_pin.sym} 420 1050 0 0 {name=l167 lab=vss}
T {estimated wire load} 360 1062 0 0 0.15 0.15 {}
C {capa.sym} 840 1020 0 0 {name=Cwop m=1 value=3f}
C {lab_pin.sym} 840 990 0 0 {name=l168 lab=outp}
C {lab_pin.sym} 840 1050 0 0 {name=l169 lab=vss}
T {estimated wire load} 780 1062 0 0 0.15 0.15 {}
C {capa.sym} 1260 1020 0 0 {name=Cwon m=1 value=3f}
C {lab_pin.sym} 1260 990 0 0 {name=l170 lab=outn}
C {lab_pin.sym} 1260 1050 0 0 {name=l171 lab=vss}
T {estimated wire load} 1200 1062 0 0 0.15 0.15 {}
