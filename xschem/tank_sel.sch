v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=tsel}
C {ipin.sym} -300 60 0 0 {name=p2 lab=boost_en}
C {ipin.sym} -300 80 0 0 {name=p3 lab=div_en}
C {iopin.sym} -300 100 0 0 {name=p4 lab=idiv}
C {opin.sym} -300 120 0 0 {name=p5 lab=forcea}
C {opin.sym} -300 140 0 0 {name=p6 lab=forceb}
C {opin.sym} -300 160 0 0 {name=p7 lab=offa}
C {opin.sym} -300 180 0 0 {name=p8 lab=offb}
C {opin.sym} -300 200 0 0 {name=p9 lab=idiva}
C {opin.sym} -300 220 0 0 {name=p10 lab=idivb}
C {iopin.sym} -300 240 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p12 lab=vss}
T {INPUT INVERTERS} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=tsel}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=tsel_n}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {tester pin: low selects tank A} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mtsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=tsel_n}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=tsel}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mbsp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=boost_en}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=boost_n}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mbsn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 lab=boost_n}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=boost_en}
C {lab_pin.sym} 1280 30 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mdvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=div_en}
C {lab_pin.sym} 20 200 0 1 {name=l118 lab=div_n}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mdvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l120 lab=div_n}
C {lab_pin.sym} 400 170 0 0 {name=l121 lab=div_en}
C {lab_pin.sym} 440 200 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l123 lab=vss}
T {Q REFERENCE AND LOOP CONTROL} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 510 0 0 {name=Mfapa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} -20 510 0 0 {name=l125 lab=boost_n}
C {lab_pin.sym} 20 540 0 1 {name=l126 lab=forcea_m}
C {lab_pin.sym} 20 510 0 1 {name=l127 lab=vdd}
T {gated by boost_en, so tsel is idle in filter mode} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 510 0 0 {name=Mfapb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l128 lab=forcea_m}
C {lab_pin.sym} 400 510 0 0 {name=l129 lab=tsel}
C {lab_pin.sym} 440 540 0 1 {name=l130 lab=forcea}
C {lab_pin.sym} 440 510 0 1 {name=l131 lab=vdd}
T {stacked, twice the inverter's width} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mfana l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l132 lab=forcea}
C {lab_pin.sym} 820 510 0 0 {name=l133 lab=boost_n}
C {lab_pin.sym} 860 540 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=Mfanb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 480 0 1 {name=l136 lab=forcea}
C {lab_pin.sym} 1240 510 0 0 {name=l137 lab=tsel}
C {lab_pin.sym} 1280 540 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1280 510 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mobpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l141 lab=boost_n}
C {lab_pin.sym} 20 710 0 1 {name=l142 lab=offb_m}
C {lab_pin.sym} 20 680 0 1 {name=l143 lab=vdd}
T {own gate: the Q reference legs sit at opposite tanks} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Mobpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l144 lab=offb_m}
C {lab_pin.sym} 400 680 0 0 {name=l145 lab=tsel}
C {lab_pin.sym} 440 710 0 1 {name=l146 lab=offb}
C {lab_pin.sym} 440 680 0 1 {name=l147 lab=vdd}
T {stacked, twice the inverter's width} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=Mobna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l148 lab=offb}
C {lab_pin.sym} 820 680 0 0 {name=l149 lab=boost_n}
C {lab_pin.sym} 860 710 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 860 680 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 680 0 0 {name=Mobnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l152 lab=offb}
C {lab_pin.sym} 1240 680 0 0 {name=l153 lab=tsel}
C {lab_pin.sym} 1280 710 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1280 680 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mfbpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l157 lab=boost_n}
C {lab_pin.sym} 20 880 0 1 {name=l158 lab=forceb_m}
C {lab_pin.sym} 20 850 0 1 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mfbpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l160 lab=forceb_m}
C {lab_pin.sym} 400 850 0 0 {name=l161 lab=tsel_n}
C {lab_pin.sym} 440 880 0 1 {name=l162 lab=forceb}
C {lab_pin.sym} 440 850 0 1 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=Mfbna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l164 lab=forceb}
C {lab_pin.sym} 820 850 0 0 {name=l165 lab=boost_n}
C {lab_pin.sym} 860 880 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 860 850 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 850 0 0 {name=Mfbnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 820 0 1 {name=l168 lab=forceb}
C {lab_pin.sym} 1240 850 0 0 {name=l169 lab=tsel_n}
C {lab_pin.sym} 1280 880 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1280 850 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=Moapa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} -20 1020 0 0 {name=l173 lab=boost_n}
C {lab_pin.sym} 20 1050 0 1 {name=l174 lab=offa_m}
C {lab_pin.sym} 20 1020 0 1 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1020 0 0 {name=Moapb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l176 lab=offa_m}
C {lab_pin.sym} 400 1020 0 0 {name=l177 lab=tsel_n}
C {lab_pin.sym} 440 1050 0 1 {name=l178 lab=offa}
C {lab_pin.sym} 440 1020 0 1 {name=l179 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=Moana l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l180 lab=offa}
C {lab_pin.sym} 820 1020 0 0 {name=l181 lab=boost_n}
C {lab_pin.sym} 860 1050 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 860 1020 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1020 0 0 {name=Moanb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l184 lab=offa}
C {lab_pin.sym} 1240 1020 0 0 {name=l185 lab=tsel_n}
C {lab_pin.sym} 1280 1050 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1280 1020 0 1 {name=l187 lab=vss}
T {LIMITER ENABLES} -20 1285 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=Meapa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l189 lab=div_n}
C {lab_pin.sym} 20 1390 0 1 {name=l190 lab=ena_m}
C {lab_pin.sym} 20 1360 0 1 {name=l191 lab=vdd}
T {gated by div_en} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=Meapb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l192 lab=ena_m}
C {lab_pin.sym} 400 1360 0 0 {name=l193 lab=tsel}
C {lab_pin.sym} 440 1390 0 1 {name=l194 lab=ena}
C {lab_pin.sym} 440 1360 0 1 {name=l195 lab=vdd}
T {stacked, twice the inverter's width} 360 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Meana l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l196 lab=ena}
C {lab_pin.sym} 820 1360 0 0 {name=l197 lab=div_n}
C {lab_pin.sym} 860 1390 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 860 1360 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=Meanb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l200 lab=ena}
C {lab_pin.sym} 1240 1360 0 0 {name=l201 lab=tsel}
C {lab_pin.sym} 1280 1390 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1280 1360 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1530 0 0 {name=Meaip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} -20 1530 0 0 {name=l205 lab=ena}
C {lab_pin.sym} 20 1560 0 1 {name=l206 lab=ena_n}
C {lab_pin.sym} 20 1530 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1530 0 0 {name=Meain l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1500 0 1 {name=l208 lab=ena_n}
C {lab_pin.sym} 400 1530 0 0 {name=l209 lab=ena}
C {lab_pin.sym} 440 1560 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 440 1530 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1530 0 0 {name=Mebpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1500 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l213 lab=div_n}
C {lab_pin.sym} 860 1560 0 1 {name=l214 lab=enb_m}
C {lab_pin.sym} 860 1530 0 1 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1530 0 0 {name=Mebpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1500 0 1 {name=l216 lab=enb_m}
C {lab_pin.sym} 1240 1530 0 0 {name=l217 lab=tsel_n}
C {lab_pin.sym} 1280 1560 0 1 {name=l218 lab=enb}
C {lab_pin.sym} 1280 1530 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Mebna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l220 lab=enb}
C {lab_pin.sym} -20 1700 0 0 {name=l221 lab=div_n}
C {lab_pin.sym} 20 1730 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=Mebnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l224 lab=enb}
C {lab_pin.sym} 400 1700 0 0 {name=l225 lab=tsel_n}
C {lab_pin.sym} 440 1730 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 440 1700 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=Mebip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 820 1700 0 0 {name=l229 lab=enb}
C {lab_pin.sym} 860 1730 0 1 {name=l230 lab=enb_n}
C {lab_pin.sym} 860 1700 0 1 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=Mebin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l232 lab=enb_n}
C {lab_pin.sym} 1240 1700 0 0 {name=l233 lab=enb}
C {lab_pin.sym} 1280 1730 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1280 1700 0 1 {name=l235 lab=vss}
T {TAIL LINE SWITCHES} -20 1965 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=Mgan l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l236 lab=idiva}
C {lab_pin.sym} -20 2040 0 0 {name=l237 lab=ena}
C {lab_pin.sym} 20 2070 0 1 {name=l238 lab=idiv}
C {lab_pin.sym} 20 2040 0 1 {name=l239 lab=vss}
T {no DC current: passes the diode voltage, about 1 kohm against 0.4 pF of tails} -60 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2040 0 0 {name=Mgap l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2010 0 1 {name=l240 lab=idiv}
C {lab_pin.sym} 400 2040 0 0 {name=l241 lab=ena_n}
C {lab_pin.sym} 440 2070 0 1 {name=l242 lab=idiva}
C {lab_pin.sym} 440 2040 0 1 {name=l243 lab=vdd}
T {PMOS half: the NMOS alone is weak at ss_cold, 1.08 V} 360 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2040 0 0 {name=Moa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2010 0 1 {name=l244 lab=idiva}
C {lab_pin.sym} 820 2040 0 0 {name=l245 lab=ena_n}
C {lab_pin.sym} 860 2070 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 860 2040 0 1 {name=l247 lab=vss}
T {holds the unselected limiter and its selector half off} 780 2082 0 0 0.15 0.15 {}
C {capa.sym} 1260 2040 0 0 {name=Cwa m=1 value=10f}
C {lab_pin.sym} 1260 2010 0 0 {name=l248 lab=idiva}
C {lab_pin.sym} 1260 2070 0 0 {name=l249 lab=vss}
T {route to limiter A, about 60 um} 1200 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2210 0 0 {name=Mgbn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2180 0 1 {name=l250 lab=idivb}
C {lab_pin.sym} -20 2210 0 0 {name=l251 lab=enb}
C {lab_pin.sym} 20 2240 0 1 {name=l252 lab=idiv}
C {lab_pin.sym} 20 2210 0 1 {name=l253 lab=vss}
T {matched to Mgan} -60 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2210 0 0 {name=Mgbp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2180 0 1 {name=l254 lab=idiv}
C {lab_pin.sym} 400 2210 0 0 {name=l255 lab=enb_n}
C {lab_pin.sym} 440 2240 0 1 {name=l256 lab=idivb}
C {lab_pin.sym} 440 2210 0 1 {name=l257 lab=vdd}
T {matched to Mgap} 360 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2210 0 0 {name=Mob l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2180 0 1 {name=l258 lab=idivb}
C {lab_pin.sym} 820 2210 0 0 {name=l259 lab=enb_n}
C {lab_pin.sym} 860 2240 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 860 2210 0 1 {name=l261 lab=vss}
C {capa.sym} 1260 2210 0 0 {name=Cwb m=1 value=10f}
C {lab_pin.sym} 1260 2180 0 0 {name=l262 lab=idivb}
C {lab_pin.sym} 1260 2240 0 0 {name=l263 lab=vss}
T {route to limiter B, about 60 um} 1200 2252 0 0 0.15 0.15 {}
