v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=xp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=xn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=idiv}
C {opin.sym} -300 100 0 0 {name=p4 lab=outp}
C {opin.sym} -300 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 140 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vss}
T {INPUT FROM X} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ccp model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=xp}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=gp}
T {about 10 fF, about 5 fF in series at X, counted in CX} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Ccn model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l102 lab=xn}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=gn}
T {matched to Ccp} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=Rbp w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 840 30 0 0 {name=l105 lab=fbn}
T {about 40 kohm: input corner near 0.3 GHz} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=Rbn w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 1260 30 0 0 {name=l107 lab=fbp}
T {bias from the offset loop, crossed for negative feedback} 1200 42 0 0 0.15 0.15 {}
T {STAGE 1 (half size: small gate at X)} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=M1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l108 lab=o1n}
C {lab_pin.sym} -20 170 0 0 {name=l109 lab=gp}
C {lab_pin.sym} 20 200 0 1 {name=l110 lab=t1}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=vss}
T {pair: moderate inversion, gain about 2 a stage at 3 GHz} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=M1n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l112 lab=o1p}
C {lab_pin.sym} 400 170 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 440 200 0 1 {name=l114 lab=t1}
C {lab_pin.sym} 440 170 0 1 {name=l115 lab=vss}
T {matched to M1p} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mt1 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l116 lab=t1}
C {lab_pin.sym} 820 170 0 0 {name=l117 lab=idiv}
C {lab_pin.sym} 860 200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l119 lab=vss}
T {200 uA, 10 times the idiv diode} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 170 0 0 {name=R1p w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 140 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l121 lab=o1p}
T {load: 0.26 V of drop at ss_cold leaves the tail 0.12 V} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R1n w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 0 370 0 0 {name=l123 lab=o1n}
T {matched to R1p} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mx1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l124 lab=o1n}
C {lab_pin.sym} 400 340 0 0 {name=l125 lab=o1p}
C {lab_pin.sym} 440 370 0 1 {name=l126 lab=x1}
C {lab_pin.sym} 440 340 0 1 {name=l127 lab=vss}
T {cross pair: its negative conductance raises the gain} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mx1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l128 lab=o1p}
C {lab_pin.sym} 820 340 0 0 {name=l129 lab=o1n}
C {lab_pin.sym} 860 370 0 1 {name=l130 lab=x1}
C {lab_pin.sym} 860 340 0 1 {name=l131 lab=vss}
T {matched to Mx1p} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=Mtx1 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l132 lab=x1}
C {lab_pin.sym} 1240 340 0 0 {name=l133 lab=idiv}
C {lab_pin.sym} 1280 370 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1280 340 0 1 {name=l135 lab=vss}
T {half the pair current} 1200 382 0 0 0.15 0.15 {}
T {STAGE 2 (full size)} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M2p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l136 lab=o2n}
C {lab_pin.sym} -20 510 0 0 {name=l137 lab=o1p}
C {lab_pin.sym} 20 540 0 1 {name=l138 lab=t2}
C {lab_pin.sym} 20 510 0 1 {name=l139 lab=vss}
T {pair: moderate inversion, gain about 2 a stage at 3 GHz} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=M2n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l140 lab=o2p}
C {lab_pin.sym} 400 510 0 0 {name=l141 lab=o1n}
C {lab_pin.sym} 440 540 0 1 {name=l142 lab=t2}
C {lab_pin.sym} 440 510 0 1 {name=l143 lab=vss}
T {matched to M2p} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mt2 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l144 lab=t2}
C {lab_pin.sym} 820 510 0 0 {name=l145 lab=idiv}
C {lab_pin.sym} 860 540 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l147 lab=vss}
T {400 uA, 20 times the idiv diode} 780 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 510 0 0 {name=R2p w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 480 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1260 540 0 0 {name=l149 lab=o2p}
T {load: 0.26 V of drop at ss_cold leaves the tail 0.12 V} 1200 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=R2n w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 0 710 0 0 {name=l151 lab=o2n}
T {matched to R2p} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=Mx2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l152 lab=o2n}
C {lab_pin.sym} 400 680 0 0 {name=l153 lab=o2p}
C {lab_pin.sym} 440 710 0 1 {name=l154 lab=x2}
C {lab_pin.sym} 440 680 0 1 {name=l155 lab=vss}
T {cross pair: its negative conductance raises the gain} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=Mx2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l156 lab=o2p}
C {lab_pin.sym} 820 680 0 0 {name=l157 lab=o2n}
C {lab_pin.sym} 860 710 0 1 {name=l158 lab=x2}
C {lab_pin.sym} 860 680 0 1 {name=l159 lab=vss}
T {matched to Mx2p} 780 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 680 0 0 {name=Mtx2 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l160 lab=x2}
C {lab_pin.sym} 1240 680 0 0 {name=l161 lab=idiv}
C {lab_pin.sym} 1280 710 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1280 680 0 1 {name=l163 lab=vss}
T {half the pair current} 1200 722 0 0 0.15 0.15 {}
T {STAGE 3 (full size)} -20 775 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M3p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l164 lab=o3n}
C {lab_pin.sym} -20 850 0 0 {name=l165 lab=o2p}
C {lab_pin.sym} 20 880 0 1 {name=l166 lab=t3}
C {lab_pin.sym} 20 850 0 1 {name=l167 lab=vss}
T {pair: moderate inversion, gain about 2 a stage at 3 GHz} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 850 0 0 {name=M3n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l168 lab=o3p}
C {lab_pin.sym} 400 850 0 0 {name=l169 lab=o2n}
C {lab_pin.sym} 440 880 0 1 {name=l170 lab=t3}
C {lab_pin.sym} 440 850 0 1 {name=l171 lab=vss}
T {matched to M3p} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=Mt3 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l172 lab=t3}
C {lab_pin.sym} 820 850 0 0 {name=l173 lab=idiv}
C {lab_pin.sym} 860 880 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 860 850 0 1 {name=l175 lab=vss}
T {400 uA, 20 times the idiv diode} 780 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 850 0 0 {name=R3p w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 820 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1260 880 0 0 {name=l177 lab=o3p}
T {load: 0.26 V of drop at ss_cold leaves the tail 0.12 V} 1200 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=R3n w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 990 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 0 1050 0 0 {name=l179 lab=o3n}
T {matched to R3p} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1020 0 0 {name=Mx3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l180 lab=o3n}
C {lab_pin.sym} 400 1020 0 0 {name=l181 lab=o3p}
C {lab_pin.sym} 440 1050 0 1 {name=l182 lab=x3}
C {lab_pin.sym} 440 1020 0 1 {name=l183 lab=vss}
T {cross pair: its negative conductance raises the gain} 360 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=Mx3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l184 lab=o3p}
C {lab_pin.sym} 820 1020 0 0 {name=l185 lab=o3n}
C {lab_pin.sym} 860 1050 0 1 {name=l186 lab=x3}
C {lab_pin.sym} 860 1020 0 1 {name=l187 lab=vss}
T {matched to Mx3p} 780 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1020 0 0 {name=Mtx3 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l188 lab=x3}
C {lab_pin.sym} 1240 1020 0 0 {name=l189 lab=idiv}
C {lab_pin.sym} 1280 1050 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1280 1020 0 1 {name=l191 lab=vss}
T {half the pair current} 1200 1062 0 0 0.15 0.15 {}
T {STAGE 4 (full size, drives div_amp)} -20 1115 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=M4p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l192 lab=outn}
C {lab_pin.sym} -20 1190 0 0 {name=l193 lab=o3p}
C {lab_pin.sym} 20 1220 0 1 {name=l194 lab=t4}
C {lab_pin.sym} 20 1190 0 1 {name=l195 lab=vss}
T {pair: moderate inversion, gain about 2 a stage at 3 GHz} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1190 0 0 {name=M4n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l196 lab=outp}
C {lab_pin.sym} 400 1190 0 0 {name=l197 lab=o3n}
C {lab_pin.sym} 440 1220 0 1 {name=l198 lab=t4}
C {lab_pin.sym} 440 1190 0 1 {name=l199 lab=vss}
T {matched to M4p} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1190 0 0 {name=Mt4 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1160 0 1 {name=l200 lab=t4}
C {lab_pin.sym} 820 1190 0 0 {name=l201 lab=idiv}
C {lab_pin.sym} 860 1220 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 860 1190 0 1 {name=l203 lab=vss}
T {400 uA, 20 times the idiv diode} 780 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1190 0 0 {name=R4p w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1160 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 1260 1220 0 0 {name=l205 lab=outp}
T {load: 0.26 V of drop at ss_cold leaves the tail 0.12 V} 1200 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=R4n w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1330 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 0 1390 0 0 {name=l207 lab=outn}
T {matched to R4p} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1360 0 0 {name=Mx4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l208 lab=outn}
C {lab_pin.sym} 400 1360 0 0 {name=l209 lab=outp}
C {lab_pin.sym} 440 1390 0 1 {name=l210 lab=x4}
C {lab_pin.sym} 440 1360 0 1 {name=l211 lab=vss}
T {cross pair: its negative conductance raises the gain} 360 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Mx4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l212 lab=outp}
C {lab_pin.sym} 820 1360 0 0 {name=l213 lab=outn}
C {lab_pin.sym} 860 1390 0 1 {name=l214 lab=x4}
C {lab_pin.sym} 860 1360 0 1 {name=l215 lab=vss}
T {matched to Mx4p} 780 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=Mtx4 l=0.2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l216 lab=x4}
C {lab_pin.sym} 1240 1360 0 0 {name=l217 lab=idiv}
C {lab_pin.sym} 1280 1390 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1280 1360 0 1 {name=l219 lab=vss}
T {half the pair current} 1200 1402 0 0 0.15 0.15 {}
T {OFFSET LOOP} -20 1455 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1530 0 0 {name=Rfp w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1500 0 0 {name=l220 lab=outp}
C {lab_pin.sym} 0 1560 0 0 {name=l221 lab=fbp}
T {about 270 kohm} -60 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 1530 0 0 {name=Rfn w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1500 0 0 {name=l222 lab=outn}
C {lab_pin.sym} 420 1560 0 0 {name=l223 lab=fbn}
T {matched to Rfp} 360 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1530 0 0 {name=Cf model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1500 0 0 {name=l224 lab=fbp}
C {lab_pin.sym} 840 1560 0 0 {name=l225 lab=fbn}
T {about 0.5 pF across: differential pole near 0.6 MHz, common mode follows the outputs} 780 1572 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 1625 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=Cwo1p m=1 value=2f}
C {lab_pin.sym} 0 1670 0 0 {name=l226 lab=o1p}
C {lab_pin.sym} 0 1730 0 0 {name=l227 lab=vss}
T {route to the next stage} -60 1742 0 0 0.15 0.15 {}
C {capa.sym} 420 1700 0 0 {name=Cwo1n m=1 value=2f}
C {lab_pin.sym} 420 1670 0 0 {name=l228 lab=o1n}
C {lab_pin.sym} 420 1730 0 0 {name=l229 lab=vss}
T {route to the next stage} 360 1742 0 0 0.15 0.15 {}
C {capa.sym} 840 1700 0 0 {name=Cwo2p m=1 value=2f}
C {lab_pin.sym} 840 1670 0 0 {name=l230 lab=o2p}
C {lab_pin.sym} 840 1730 0 0 {name=l231 lab=vss}
T {route to the next stage} 780 1742 0 0 0.15 0.15 {}
C {capa.sym} 1260 1700 0 0 {name=Cwo2n m=1 value=2f}
C {lab_pin.sym} 1260 1670 0 0 {name=l232 lab=o2n}
C {lab_pin.sym} 1260 1730 0 0 {name=l233 lab=vss}
T {route to the next stage} 1200 1742 0 0 0.15 0.15 {}
C {capa.sym} 0 1870 0 0 {name=Cwo3p m=1 value=2f}
C {lab_pin.sym} 0 1840 0 0 {name=l234 lab=o3p}
C {lab_pin.sym} 0 1900 0 0 {name=l235 lab=vss}
T {route to the next stage} -60 1912 0 0 0.15 0.15 {}
C {capa.sym} 420 1870 0 0 {name=Cwo3n m=1 value=2f}
C {lab_pin.sym} 420 1840 0 0 {name=l236 lab=o3n}
C {lab_pin.sym} 420 1900 0 0 {name=l237 lab=vss}
T {route to the next stage} 360 1912 0 0 0.15 0.15 {}
C {capa.sym} 840 1870 0 0 {name=Cwoutp m=1 value=2f}
C {lab_pin.sym} 840 1840 0 0 {name=l238 lab=outp}
C {lab_pin.sym} 840 1900 0 0 {name=l239 lab=vss}
T {route to the next stage} 780 1912 0 0 0.15 0.15 {}
C {capa.sym} 1260 1870 0 0 {name=Cwoutn m=1 value=2f}
C {lab_pin.sym} 1260 1840 0 0 {name=l240 lab=outn}
C {lab_pin.sym} 1260 1900 0 0 {name=l241 lab=vss}
T {route to the next stage} 1200 1912 0 0 0.15 0.15 {}
