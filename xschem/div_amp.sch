v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=div_en}
C {iopin.sym} -300 100 0 0 {name=p4 lab=idiv}
C {opin.sym} -300 120 0 0 {name=p5 lab=outp}
C {opin.sym} -300 140 0 0 {name=p6 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
T {ENABLE} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l100 lab=div_en_n}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=div_en}
C {lab_pin.sym} 20 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
T {static inverter} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Men l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=div_en_n}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=div_en}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {static inverter} 360 42 0 0 0.15 0.15 {}
T {REFERENCE AND PMOS BIAS} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mref l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l108 lab=idiv}
C {lab_pin.sym} -20 170 0 0 {name=l109 lab=idiv}
C {lab_pin.sym} 20 200 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=vss}
T {20 uA diode, the tails are
multiples of it} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Moff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l112 lab=idiv}
C {lab_pin.sym} 400 170 0 0 {name=l113 lab=div_en_n}
C {lab_pin.sym} 440 200 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l115 lab=vss}
T {pulls the tail gates to vss when
disabled, as idiv then floats} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mbn l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l116 lab=pbias}
C {lab_pin.sym} 820 170 0 0 {name=l117 lab=idiv}
C {lab_pin.sym} 860 200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l119 lab=vss}
T {20 uA into the PMOS diode} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 170 0 0 {name=Mbp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 1 {name=l120 lab=pbias}
C {lab_pin.sym} 1240 170 0 0 {name=l121 lab=pbias}
C {lab_pin.sym} 1280 140 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1280 170 0 1 {name=l123 lab=vdd}
T {bleeder reference} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mboff l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l124 lab=pbias}
C {lab_pin.sym} -20 340 0 0 {name=l125 lab=div_en}
C {lab_pin.sym} 20 310 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l127 lab=vdd}
T {bleeders off when disabled} -60 382 0 0 0.15 0.15 {}
T {INPUT COUPLING} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 510 0 0 {name=Ccp model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 480 0 0 {name=l128 lab=inp}
C {lab_pin.sym} 0 540 0 0 {name=l129 lab=gp}
T {40 fF in series with the stage 1
gate, about 9 fF seen on inp} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 510 0 0 {name=Ccn model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l130 lab=inn}
C {lab_pin.sym} 420 540 0 0 {name=l131 lab=gn}
T {matched} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 510 0 0 {name=Rbp w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 480 0 0 {name=l132 lab=gp}
C {lab_pin.sym} 840 540 0 0 {name=l133 lab=vcm}
T {20 kohm, high-pass near 0.2 GHz} 780 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 510 0 0 {name=Rbn w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 480 0 0 {name=l134 lab=gn}
C {lab_pin.sym} 1260 540 0 0 {name=l135 lab=vcm}
T {gate bias from the stage 3
common-mode node} 1200 552 0 0 0.15 0.15 {}
T {STAGE 1} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l136 lab=out1n}
C {lab_pin.sym} -20 680 0 0 {name=l137 lab=gp}
C {lab_pin.sym} 20 710 0 1 {name=l138 lab=tail1}
C {lab_pin.sym} 20 680 0 1 {name=l139 lab=vss}
T {31 uA/um at balance} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=M1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l140 lab=out1p}
C {lab_pin.sym} 400 680 0 0 {name=l141 lab=gn}
C {lab_pin.sym} 440 710 0 1 {name=l142 lab=tail1}
C {lab_pin.sym} 440 680 0 1 {name=l143 lab=vss}
T {matched to M1p} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=Mt1 l=0.2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l144 lab=tail1}
C {lab_pin.sym} 820 680 0 0 {name=l145 lab=idiv}
C {lab_pin.sym} 860 710 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 860 680 0 1 {name=l147 lab=vss}
T {12.5x, 250 uA} 780 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 680 0 0 {name=R1p w=0.5e-6 l=7.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 650 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1260 710 0 0 {name=l149 lab=out1p}
T {3.8 kohm} 1200 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=R1n w=0.5e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 820 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 0 880 0 0 {name=l151 lab=out1n}
T {5% long, the built-in offset that
holds the divider still with no input} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mb1p l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 880 0 1 {name=l152 lab=out1p}
C {lab_pin.sym} 400 850 0 0 {name=l153 lab=pbias}
C {lab_pin.sym} 440 820 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 440 850 0 1 {name=l155 lab=vdd}
T {bleeds 60 uA so the load can
be high for gain} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 850 0 0 {name=Mb1n l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 880 0 1 {name=l156 lab=out1n}
C {lab_pin.sym} 820 850 0 0 {name=l157 lab=pbias}
C {lab_pin.sym} 860 820 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 860 850 0 1 {name=l159 lab=vdd}
T {matched to Mb1p} 780 892 0 0 0.15 0.15 {}
T {STAGE 2} -20 945 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=M2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l160 lab=out2n}
C {lab_pin.sym} -20 1020 0 0 {name=l161 lab=out1p}
C {lab_pin.sym} 20 1050 0 1 {name=l162 lab=tail2}
C {lab_pin.sym} 20 1020 0 1 {name=l163 lab=vss}
T {as stage 1} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1020 0 0 {name=M2n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l164 lab=out2p}
C {lab_pin.sym} 400 1020 0 0 {name=l165 lab=out1n}
C {lab_pin.sym} 440 1050 0 1 {name=l166 lab=tail2}
C {lab_pin.sym} 440 1020 0 1 {name=l167 lab=vss}
T {as stage 1} 360 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=Mt2 l=0.2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l168 lab=tail2}
C {lab_pin.sym} 820 1020 0 0 {name=l169 lab=idiv}
C {lab_pin.sym} 860 1050 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 860 1020 0 1 {name=l171 lab=vss}
T {250 uA} 780 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1020 0 0 {name=R2p w=0.5e-6 l=7.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 990 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 1260 1050 0 0 {name=l173 lab=out2p}
T {3.8 kohm} 1200 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1190 0 0 {name=R2n w=0.5e-6 l=7.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1160 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 0 1220 0 0 {name=l175 lab=out2n}
T {3.8 kohm} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1190 0 0 {name=Mb2p l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1220 0 1 {name=l176 lab=out2p}
C {lab_pin.sym} 400 1190 0 0 {name=l177 lab=pbias}
C {lab_pin.sym} 440 1160 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 440 1190 0 1 {name=l179 lab=vdd}
T {60 uA} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1190 0 0 {name=Mb2n l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1220 0 1 {name=l180 lab=out2n}
C {lab_pin.sym} 820 1190 0 0 {name=l181 lab=pbias}
C {lab_pin.sym} 860 1160 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 860 1190 0 1 {name=l183 lab=vdd}
T {60 uA} 780 1232 0 0 0.15 0.15 {}
T {STAGE 3} -20 1285 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M3p l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l184 lab=outn}
C {lab_pin.sym} -20 1360 0 0 {name=l185 lab=out2p}
C {lab_pin.sym} 20 1390 0 1 {name=l186 lab=tail3}
C {lab_pin.sym} 20 1360 0 1 {name=l187 lab=vss}
T {smaller, it switches fully} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1360 0 0 {name=M3n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l188 lab=outp}
C {lab_pin.sym} 400 1360 0 0 {name=l189 lab=out2n}
C {lab_pin.sym} 440 1390 0 1 {name=l190 lab=tail3}
C {lab_pin.sym} 440 1360 0 1 {name=l191 lab=vss}
T {matched to M3p} 360 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Mt3 l=0.2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l192 lab=tail3}
C {lab_pin.sym} 820 1360 0 0 {name=l193 lab=idiv}
C {lab_pin.sym} 860 1390 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 860 1360 0 1 {name=l195 lab=vss}
T {250 uA} 780 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1360 0 0 {name=R3p w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1330 0 0 {name=l196 lab=vcm}
C {lab_pin.sym} 1260 1390 0 0 {name=l197 lab=outp}
T {2 kohm, 0.5 V full swing} 1200 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1530 0 0 {name=R3n w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1500 0 0 {name=l198 lab=vcm}
C {lab_pin.sym} 0 1560 0 0 {name=l199 lab=outn}
T {2 kohm} -60 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1530 0 0 {name=Rc w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1500 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 420 1560 0 0 {name=l201 lab=vcm}
T {400 ohm, puts the clock common
mode 0.35 V under vdd} 360 1572 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 1625 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=Cwgp m=1 value=2f}
C {lab_pin.sym} 0 1670 0 0 {name=l202 lab=gp}
C {lab_pin.sym} 0 1730 0 0 {name=l203 lab=vss}
T {estimated wire load} -60 1742 0 0 0.15 0.15 {}
C {capa.sym} 420 1700 0 0 {name=Cwgn m=1 value=2f}
C {lab_pin.sym} 420 1670 0 0 {name=l204 lab=gn}
C {lab_pin.sym} 420 1730 0 0 {name=l205 lab=vss}
T {estimated wire load} 360 1742 0 0 0.15 0.15 {}
C {capa.sym} 840 1700 0 0 {name=Cw1p m=1 value=2f}
C {lab_pin.sym} 840 1670 0 0 {name=l206 lab=out1p}
C {lab_pin.sym} 840 1730 0 0 {name=l207 lab=vss}
T {estimated wire load} 780 1742 0 0 0.15 0.15 {}
C {capa.sym} 1260 1700 0 0 {name=Cw1n m=1 value=2f}
C {lab_pin.sym} 1260 1670 0 0 {name=l208 lab=out1n}
C {lab_pin.sym} 1260 1730 0 0 {name=l209 lab=vss}
T {estimated wire load} 1200 1742 0 0 0.15 0.15 {}
C {capa.sym} 0 1870 0 0 {name=Cw2p m=1 value=2f}
C {lab_pin.sym} 0 1840 0 0 {name=l210 lab=out2p}
C {lab_pin.sym} 0 1900 0 0 {name=l211 lab=vss}
T {estimated wire load} -60 1912 0 0 0.15 0.15 {}
C {capa.sym} 420 1870 0 0 {name=Cw2n m=1 value=2f}
C {lab_pin.sym} 420 1840 0 0 {name=l212 lab=out2n}
C {lab_pin.sym} 420 1900 0 0 {name=l213 lab=vss}
T {estimated wire load} 360 1912 0 0 0.15 0.15 {}
