v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=q_0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=q_1}
C {ipin.sym} -300 80 0 0 {name=p3 lab=q_2}
C {ipin.sym} -300 100 0 0 {name=p4 lab=q_3}
C {ipin.sym} -300 120 0 0 {name=p5 lab=q_4}
C {ipin.sym} -300 140 0 0 {name=p6 lab=q_5}
C {ipin.sym} -300 160 0 0 {name=p7 lab=force}
C {ipin.sym} -300 180 0 0 {name=p8 lab=off}
C {ipin.sym} -300 200 0 0 {name=p9 lab=vpb}
C {opin.sym} -300 220 0 0 {name=p10 lab=vq}
C {iopin.sym} -300 240 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p12 lab=vss}
T {CODE INVERTERS} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mqin0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=q0n}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=q_0}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {inverter} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mqip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=q_0}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=q0n}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vdd}
T {inverter} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mqin1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 lab=q1n}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=q_1}
C {lab_pin.sym} 860 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vss}
T {inverter} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mqip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l113 lab=q_1}
C {lab_pin.sym} 1280 30 0 1 {name=l114 lab=q1n}
C {lab_pin.sym} 1280 0 0 1 {name=l115 lab=vdd}
T {inverter} 1200 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mqin2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l116 lab=q2n}
C {lab_pin.sym} -20 170 0 0 {name=l117 lab=q_2}
C {lab_pin.sym} 20 200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l119 lab=vss}
T {inverter} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 170 0 0 {name=Mqip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 400 170 0 0 {name=l121 lab=q_2}
C {lab_pin.sym} 440 200 0 1 {name=l122 lab=q2n}
C {lab_pin.sym} 440 170 0 1 {name=l123 lab=vdd}
T {inverter} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mqin3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l124 lab=q3n}
C {lab_pin.sym} 820 170 0 0 {name=l125 lab=q_3}
C {lab_pin.sym} 860 200 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 860 170 0 1 {name=l127 lab=vss}
T {inverter} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 170 0 0 {name=Mqip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 140 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1240 170 0 0 {name=l129 lab=q_3}
C {lab_pin.sym} 1280 200 0 1 {name=l130 lab=q3n}
C {lab_pin.sym} 1280 170 0 1 {name=l131 lab=vdd}
T {inverter} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mqin4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l132 lab=q4n}
C {lab_pin.sym} -20 340 0 0 {name=l133 lab=q_4}
C {lab_pin.sym} 20 370 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l135 lab=vss}
T {inverter} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 340 0 0 {name=Mqip4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 400 340 0 0 {name=l137 lab=q_4}
C {lab_pin.sym} 440 370 0 1 {name=l138 lab=q4n}
C {lab_pin.sym} 440 340 0 1 {name=l139 lab=vdd}
T {inverter} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mqin5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l140 lab=q5n}
C {lab_pin.sym} 820 340 0 0 {name=l141 lab=q_5}
C {lab_pin.sym} 860 370 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 860 340 0 1 {name=l143 lab=vss}
T {inverter} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 340 0 0 {name=Mqip5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1240 340 0 0 {name=l145 lab=q_5}
C {lab_pin.sym} 1280 370 0 1 {name=l146 lab=q5n}
C {lab_pin.sym} 1280 340 0 1 {name=l147 lab=vdd}
T {inverter} 1200 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mfin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l148 lab=fn}
C {lab_pin.sym} -20 510 0 0 {name=l149 lab=force}
C {lab_pin.sym} 20 540 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l151 lab=vss}
T {inverter} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 510 0 0 {name=Mfip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 400 510 0 0 {name=l153 lab=force}
C {lab_pin.sym} 440 540 0 1 {name=l154 lab=fn}
C {lab_pin.sym} 440 510 0 1 {name=l155 lab=vdd}
T {inverter} 360 552 0 0 0.15 0.15 {}
T {Q DAC, MULTIPLYING THE IB REFERENCE} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mqb l=0.3u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l157 lab=vpb}
C {lab_pin.sym} 20 710 0 1 {name=l158 lab=vq}
C {lab_pin.sym} 20 680 0 1 {name=l159 lab=vdd}
T {base leg, 0.2 of full scale, so code 0 reaches
an overall Q under 4 at ss_cold} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Mq0 l=0.6u w=0.29u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 400 680 0 0 {name=l161 lab=vpb}
C {lab_pin.sym} 440 710 0 1 {name=l162 lab=b0}
C {lab_pin.sym} 440 680 0 1 {name=l163 lab=vdd}
T {LSB, 1.3% of full scale} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 680 0 0 {name=Msq0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l164 lab=b0}
C {lab_pin.sym} 820 680 0 0 {name=l165 lab=q0n}
C {lab_pin.sym} 860 710 0 1 {name=l166 lab=vq}
C {lab_pin.sym} 860 680 0 1 {name=l167 lab=vdd}
T {code switch} 780 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 680 0 0 {name=Mtq0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l168 lab=b0}
C {lab_pin.sym} 1240 680 0 0 {name=l169 lab=fn}
C {lab_pin.sym} 1280 710 0 1 {name=l170 lab=vq}
C {lab_pin.sym} 1280 680 0 1 {name=l171 lab=vdd}
T {force to full scale} 1200 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mq1 l=0.3u w=0.29u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l173 lab=vpb}
C {lab_pin.sym} 20 880 0 1 {name=l174 lab=b1}
C {lab_pin.sym} 20 850 0 1 {name=l175 lab=vdd}
T {binary weight 2} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Msq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l176 lab=b1}
C {lab_pin.sym} 400 850 0 0 {name=l177 lab=q1n}
C {lab_pin.sym} 440 880 0 1 {name=l178 lab=vq}
C {lab_pin.sym} 440 850 0 1 {name=l179 lab=vdd}
T {code switch} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 850 0 0 {name=Mtq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l180 lab=b1}
C {lab_pin.sym} 820 850 0 0 {name=l181 lab=fn}
C {lab_pin.sym} 860 880 0 1 {name=l182 lab=vq}
C {lab_pin.sym} 860 850 0 1 {name=l183 lab=vdd}
T {force to full scale} 780 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 850 0 0 {name=Mq2 l=0.3u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 820 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1240 850 0 0 {name=l185 lab=vpb}
C {lab_pin.sym} 1280 880 0 1 {name=l186 lab=b2}
C {lab_pin.sym} 1280 850 0 1 {name=l187 lab=vdd}
T {binary weight 4} 1200 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=Msq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l188 lab=b2}
C {lab_pin.sym} -20 1020 0 0 {name=l189 lab=q2n}
C {lab_pin.sym} 20 1050 0 1 {name=l190 lab=vq}
C {lab_pin.sym} 20 1020 0 1 {name=l191 lab=vdd}
T {code switch} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1020 0 0 {name=Mtq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l192 lab=b2}
C {lab_pin.sym} 400 1020 0 0 {name=l193 lab=fn}
C {lab_pin.sym} 440 1050 0 1 {name=l194 lab=vq}
C {lab_pin.sym} 440 1020 0 1 {name=l195 lab=vdd}
T {force to full scale} 360 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1020 0 0 {name=Mq3 l=0.3u w=1.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 820 1020 0 0 {name=l197 lab=vpb}
C {lab_pin.sym} 860 1050 0 1 {name=l198 lab=b3}
C {lab_pin.sym} 860 1020 0 1 {name=l199 lab=vdd}
T {binary weight 8} 780 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1020 0 0 {name=Msq3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l200 lab=b3}
C {lab_pin.sym} 1240 1020 0 0 {name=l201 lab=q3n}
C {lab_pin.sym} 1280 1050 0 1 {name=l202 lab=vq}
C {lab_pin.sym} 1280 1020 0 1 {name=l203 lab=vdd}
T {code switch} 1200 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1190 0 0 {name=Mtq3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l204 lab=b3}
C {lab_pin.sym} -20 1190 0 0 {name=l205 lab=fn}
C {lab_pin.sym} 20 1220 0 1 {name=l206 lab=vq}
C {lab_pin.sym} 20 1190 0 1 {name=l207 lab=vdd}
T {force to full scale} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1190 0 0 {name=Mq4 l=0.3u w=2.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 400 1190 0 0 {name=l209 lab=vpb}
C {lab_pin.sym} 440 1220 0 1 {name=l210 lab=b4}
C {lab_pin.sym} 440 1190 0 1 {name=l211 lab=vdd}
T {binary weight 16} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1190 0 0 {name=Msq4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1160 0 1 {name=l212 lab=b4}
C {lab_pin.sym} 820 1190 0 0 {name=l213 lab=q4n}
C {lab_pin.sym} 860 1220 0 1 {name=l214 lab=vq}
C {lab_pin.sym} 860 1190 0 1 {name=l215 lab=vdd}
T {code switch} 780 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1190 0 0 {name=Mtq4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1160 0 1 {name=l216 lab=b4}
C {lab_pin.sym} 1240 1190 0 0 {name=l217 lab=fn}
C {lab_pin.sym} 1280 1220 0 1 {name=l218 lab=vq}
C {lab_pin.sym} 1280 1190 0 1 {name=l219 lab=vdd}
T {force to full scale} 1200 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=Mq5 l=0.3u w=4.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l221 lab=vpb}
C {lab_pin.sym} 20 1390 0 1 {name=l222 lab=b5}
C {lab_pin.sym} 20 1360 0 1 {name=l223 lab=vdd}
T {binary weight 32} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=Msq5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l224 lab=b5}
C {lab_pin.sym} 400 1360 0 0 {name=l225 lab=q5n}
C {lab_pin.sym} 440 1390 0 1 {name=l226 lab=vq}
C {lab_pin.sym} 440 1360 0 1 {name=l227 lab=vdd}
T {code switch} 360 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1360 0 0 {name=Mtq5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l228 lab=b5}
C {lab_pin.sym} 820 1360 0 0 {name=l229 lab=fn}
C {lab_pin.sym} 860 1390 0 1 {name=l230 lab=vq}
C {lab_pin.sym} 860 1360 0 1 {name=l231 lab=vdd}
T {force to full scale} 780 1402 0 0 0.15 0.15 {}
T {Q REFERENCE DIODE} -20 1455 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1530 0 0 {name=Mqd l=2u w=14.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l232 lab=vq}
C {lab_pin.sym} -20 1530 0 0 {name=l233 lab=vq}
C {lab_pin.sym} 20 1560 0 1 {name=l234 lab=qs}
C {lab_pin.sym} 20 1530 0 1 {name=l235 lab=vss}
T {long like its mirror in the Q cell; 4.5% wider
than the second-order diode, so full scale holds the
round trip through the coupling stage at ff_cold} -60 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 1530 0 0 {name=Rqs w=1e-6 l=33.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1500 0 0 {name=l236 lab=qs}
C {lab_pin.sym} 420 1560 0 0 {name=l237 lab=vss}
T {scaled with xmqd; rsil rises with temperature
and the rhigh under the Q cell's mirror falls} 360 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1530 0 0 {name=Moff l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1500 0 1 {name=l238 lab=vq}
C {lab_pin.sym} 820 1530 0 0 {name=l239 lab=off}
C {lab_pin.sym} 860 1560 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 860 1530 0 1 {name=l241 lab=vss}
T {holds vq far below the Q cell mirror's
threshold against full scale and boost, so G1 is off} 780 1572 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 1625 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=Cwvq m=1 value=20f}
C {lab_pin.sym} 0 1670 0 0 {name=l242 lab=vq}
C {lab_pin.sym} 0 1730 0 0 {name=l243 lab=vss}
T {estimated wire load} -60 1742 0 0 0.15 0.15 {}
