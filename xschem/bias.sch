v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 60 0 0 {name=p2 lab=f0_0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=f0_1}
C {ipin.sym} -300 100 0 0 {name=p4 lab=f0_2}
C {ipin.sym} -300 120 0 0 {name=p5 lab=f0_3}
C {ipin.sym} -300 140 0 0 {name=p6 lab=f0_4}
C {ipin.sym} -300 160 0 0 {name=p7 lab=f0_5}
C {ipin.sym} -300 180 0 0 {name=p8 lab=q_0}
C {ipin.sym} -300 200 0 0 {name=p9 lab=q_1}
C {ipin.sym} -300 220 0 0 {name=p10 lab=q_2}
C {ipin.sym} -300 240 0 0 {name=p11 lab=q_3}
C {ipin.sym} -300 260 0 0 {name=p12 lab=q_4}
C {ipin.sym} -300 280 0 0 {name=p13 lab=q_5}
C {ipin.sym} -300 300 0 0 {name=p14 lab=boost_en}
C {ipin.sym} -300 320 0 0 {name=p15 lab=div_en}
C {opin.sym} -300 340 0 0 {name=p16 lab=vpb}
C {opin.sym} -300 360 0 0 {name=p17 lab=vb}
C {opin.sym} -300 380 0 0 {name=p18 lab=vq}
C {opin.sym} -300 400 0 0 {name=p19 lab=vq2}
C {opin.sym} -300 420 0 0 {name=p20 lab=vcm}
C {opin.sym} -300 440 0 0 {name=p21 lab=vpf}
C {opin.sym} -300 460 0 0 {name=p22 lab=vbf}
C {opin.sym} -300 480 0 0 {name=p23 lab=idiv}
C {opin.sym} -300 540 0 0 {name=p26 lab=vgp}
C {iopin.sym} -300 500 0 0 {name=p24 lab=vdd}
C {iopin.sym} -300 520 0 0 {name=p25 lab=vss}
T {REFERENCE} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn0 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {50 uA diode, L 1 um for mirror accuracy} -60 42 0 0 0.15 0.15 {}
T {F0 DAC} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mfb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l104 lab=vpb}
C {lab_pin.sym} -20 170 0 0 {name=l105 lab=iref}
C {lab_pin.sym} 20 200 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l107 lab=vss}
T {base leg 25 uA, lowest f0 code near 1.55 GHz
at tt} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mf0 l=1u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l108 lab=a0}
C {lab_pin.sym} 400 170 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 440 200 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l111 lab=vss}
T {LSB 1.5 uA, 12 uA of Ib, so the top code
clears 2.92 GHz at ss_hot} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Msf0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l112 lab=vpb}
C {lab_pin.sym} 820 170 0 0 {name=l113 lab=f0_0}
C {lab_pin.sym} 860 200 0 1 {name=l114 lab=a0}
C {lab_pin.sym} 860 170 0 1 {name=l115 lab=vss}
T {switch on the reference side} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 170 0 0 {name=Mf1 l=1u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 140 0 1 {name=l116 lab=a1}
C {lab_pin.sym} 1240 170 0 0 {name=l117 lab=iref}
C {lab_pin.sym} 1280 200 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1280 170 0 1 {name=l119 lab=vss}
T {binary weight 2} 1200 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Msf1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l120 lab=vpb}
C {lab_pin.sym} -20 340 0 0 {name=l121 lab=f0_1}
C {lab_pin.sym} 20 370 0 1 {name=l122 lab=a1}
C {lab_pin.sym} 20 340 0 1 {name=l123 lab=vss}
T {switch on the reference side} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mf2 l=1u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l124 lab=a2}
C {lab_pin.sym} 400 340 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 440 370 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 440 340 0 1 {name=l127 lab=vss}
T {binary weight 4} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Msf2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l128 lab=vpb}
C {lab_pin.sym} 820 340 0 0 {name=l129 lab=f0_2}
C {lab_pin.sym} 860 370 0 1 {name=l130 lab=a2}
C {lab_pin.sym} 860 340 0 1 {name=l131 lab=vss}
T {switch on the reference side} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=Mf3 l=1u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l132 lab=a3}
C {lab_pin.sym} 1240 340 0 0 {name=l133 lab=iref}
C {lab_pin.sym} 1280 370 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1280 340 0 1 {name=l135 lab=vss}
T {binary weight 8} 1200 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Msf3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l136 lab=vpb}
C {lab_pin.sym} -20 510 0 0 {name=l137 lab=f0_3}
C {lab_pin.sym} 20 540 0 1 {name=l138 lab=a3}
C {lab_pin.sym} 20 510 0 1 {name=l139 lab=vss}
T {switch on the reference side} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Mf4 l=1u w=3.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l140 lab=a4}
C {lab_pin.sym} 400 510 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 440 540 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 440 510 0 1 {name=l143 lab=vss}
T {binary weight 16} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Msf4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l144 lab=vpb}
C {lab_pin.sym} 820 510 0 0 {name=l145 lab=f0_4}
C {lab_pin.sym} 860 540 0 1 {name=l146 lab=a4}
C {lab_pin.sym} 860 510 0 1 {name=l147 lab=vss}
T {switch on the reference side} 780 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=Mf5 l=1u w=7.68u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 480 0 1 {name=l148 lab=a5}
C {lab_pin.sym} 1240 510 0 0 {name=l149 lab=iref}
C {lab_pin.sym} 1280 540 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1280 510 0 1 {name=l151 lab=vss}
T {binary weight 32} 1200 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=Msf5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l152 lab=vpb}
C {lab_pin.sym} -20 680 0 0 {name=l153 lab=f0_5}
C {lab_pin.sym} 20 710 0 1 {name=l154 lab=a5}
C {lab_pin.sym} 20 680 0 1 {name=l155 lab=vss}
T {switch on the reference side} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Mpr l=0.3u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 1 {name=l156 lab=vpb}
C {lab_pin.sym} 400 680 0 0 {name=l157 lab=vpb}
C {lab_pin.sym} 440 650 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 440 680 0 1 {name=l159 lab=vdd}
T {Ib reference diode, 1:8 with the resonator
sources} 360 722 0 0 0.15 0.15 {}
T {CODE INVERTERS} -20 775 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mqin0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l160 lab=q0n}
C {lab_pin.sym} -20 850 0 0 {name=l161 lab=q_0}
C {lab_pin.sym} 20 880 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l163 lab=vss}
T {inverter} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mqip0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 880 0 1 {name=l164 lab=q0n}
C {lab_pin.sym} 400 850 0 0 {name=l165 lab=q_0}
C {lab_pin.sym} 440 820 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 440 850 0 1 {name=l167 lab=vdd}
T {inverter} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=Mqin1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l168 lab=q1n}
C {lab_pin.sym} 820 850 0 0 {name=l169 lab=q_1}
C {lab_pin.sym} 860 880 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 860 850 0 1 {name=l171 lab=vss}
T {inverter} 780 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 850 0 0 {name=Mqip1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l172 lab=q1n}
C {lab_pin.sym} 1240 850 0 0 {name=l173 lab=q_1}
C {lab_pin.sym} 1280 820 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1280 850 0 1 {name=l175 lab=vdd}
T {inverter} 1200 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=Mqin2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l176 lab=q2n}
C {lab_pin.sym} -20 1020 0 0 {name=l177 lab=q_2}
C {lab_pin.sym} 20 1050 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l179 lab=vss}
T {inverter} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1020 0 0 {name=Mqip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 1 {name=l180 lab=q2n}
C {lab_pin.sym} 400 1020 0 0 {name=l181 lab=q_2}
C {lab_pin.sym} 440 990 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 440 1020 0 1 {name=l183 lab=vdd}
T {inverter} 360 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=Mqin3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l184 lab=q3n}
C {lab_pin.sym} 820 1020 0 0 {name=l185 lab=q_3}
C {lab_pin.sym} 860 1050 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 860 1020 0 1 {name=l187 lab=vss}
T {inverter} 780 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1020 0 0 {name=Mqip3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 1 {name=l188 lab=q3n}
C {lab_pin.sym} 1240 1020 0 0 {name=l189 lab=q_3}
C {lab_pin.sym} 1280 990 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1280 1020 0 1 {name=l191 lab=vdd}
T {inverter} 1200 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=Mqin4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l192 lab=q4n}
C {lab_pin.sym} -20 1190 0 0 {name=l193 lab=q_4}
C {lab_pin.sym} 20 1220 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l195 lab=vss}
T {inverter} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1190 0 0 {name=Mqip4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1220 0 1 {name=l196 lab=q4n}
C {lab_pin.sym} 400 1190 0 0 {name=l197 lab=q_4}
C {lab_pin.sym} 440 1160 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 440 1190 0 1 {name=l199 lab=vdd}
T {inverter} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1190 0 0 {name=Mqin5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1160 0 1 {name=l200 lab=q5n}
C {lab_pin.sym} 820 1190 0 0 {name=l201 lab=q_5}
C {lab_pin.sym} 860 1220 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 860 1190 0 1 {name=l203 lab=vss}
T {inverter} 780 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1190 0 0 {name=Mqip5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1220 0 1 {name=l204 lab=q5n}
C {lab_pin.sym} 1240 1190 0 0 {name=l205 lab=q_5}
C {lab_pin.sym} 1280 1160 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1280 1190 0 1 {name=l207 lab=vdd}
T {inverter} 1200 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mbin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l208 lab=bn}
C {lab_pin.sym} -20 1360 0 0 {name=l209 lab=boost_en}
C {lab_pin.sym} 20 1390 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 20 1360 0 1 {name=l211 lab=vss}
T {inverter} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=Mbip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1390 0 1 {name=l212 lab=bn}
C {lab_pin.sym} 400 1360 0 0 {name=l213 lab=boost_en}
C {lab_pin.sym} 440 1330 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 440 1360 0 1 {name=l215 lab=vdd}
T {inverter} 360 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Mdin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l216 lab=den}
C {lab_pin.sym} 820 1360 0 0 {name=l217 lab=div_en}
C {lab_pin.sym} 860 1390 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 860 1360 0 1 {name=l219 lab=vss}
T {inverter} 780 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1360 0 0 {name=Mdip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1390 0 1 {name=l220 lab=den}
C {lab_pin.sym} 1240 1360 0 0 {name=l221 lab=div_en}
C {lab_pin.sym} 1280 1330 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1280 1360 0 1 {name=l223 lab=vdd}
T {inverter} 1200 1402 0 0 0.15 0.15 {}
T {Q DAC, MULTIPLYING THE IB REFERENCE} -20 1455 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1530 0 0 {name=Mqb l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1560 0 1 {name=l224 lab=vq}
C {lab_pin.sym} -20 1530 0 0 {name=l225 lab=vpb}
C {lab_pin.sym} 20 1500 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l227 lab=vdd}
T {base leg, 0.42 of full scale, gives Q near 2 at
code 0} -60 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1530 0 0 {name=Mq0 l=0.6u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1560 0 1 {name=l228 lab=b0}
C {lab_pin.sym} 400 1530 0 0 {name=l229 lab=vpb}
C {lab_pin.sym} 440 1500 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 440 1530 0 1 {name=l231 lab=vdd}
T {LSB, 0.9% of full scale} 360 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1530 0 0 {name=Msq0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1560 0 1 {name=l232 lab=vq}
C {lab_pin.sym} 820 1530 0 0 {name=l233 lab=q0n}
C {lab_pin.sym} 860 1500 0 1 {name=l234 lab=b0}
C {lab_pin.sym} 860 1530 0 1 {name=l235 lab=vdd}
T {code switch} 780 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1530 0 0 {name=Mtq0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1560 0 1 {name=l236 lab=vq}
C {lab_pin.sym} 1240 1530 0 0 {name=l237 lab=bn}
C {lab_pin.sym} 1280 1500 0 1 {name=l238 lab=b0}
C {lab_pin.sym} 1280 1530 0 1 {name=l239 lab=vdd}
T {test mode forces full scale} 1200 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=Mq1 l=0.3u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l240 lab=b1}
C {lab_pin.sym} -20 1700 0 0 {name=l241 lab=vpb}
C {lab_pin.sym} 20 1670 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l243 lab=vdd}
T {binary weight 2} -60 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1700 0 0 {name=Msq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l244 lab=vq}
C {lab_pin.sym} 400 1700 0 0 {name=l245 lab=q1n}
C {lab_pin.sym} 440 1670 0 1 {name=l246 lab=b1}
C {lab_pin.sym} 440 1700 0 1 {name=l247 lab=vdd}
T {code switch} 360 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=Mtq1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l248 lab=vq}
C {lab_pin.sym} 820 1700 0 0 {name=l249 lab=bn}
C {lab_pin.sym} 860 1670 0 1 {name=l250 lab=b1}
C {lab_pin.sym} 860 1700 0 1 {name=l251 lab=vdd}
T {test mode forces full scale} 780 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1700 0 0 {name=Mq2 l=0.3u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l252 lab=b2}
C {lab_pin.sym} 1240 1700 0 0 {name=l253 lab=vpb}
C {lab_pin.sym} 1280 1670 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 1280 1700 0 1 {name=l255 lab=vdd}
T {binary weight 4} 1200 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1870 0 0 {name=Msq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1900 0 1 {name=l256 lab=vq}
C {lab_pin.sym} -20 1870 0 0 {name=l257 lab=q2n}
C {lab_pin.sym} 20 1840 0 1 {name=l258 lab=b2}
C {lab_pin.sym} 20 1870 0 1 {name=l259 lab=vdd}
T {code switch} -60 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1870 0 0 {name=Mtq2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1900 0 1 {name=l260 lab=vq}
C {lab_pin.sym} 400 1870 0 0 {name=l261 lab=bn}
C {lab_pin.sym} 440 1840 0 1 {name=l262 lab=b2}
C {lab_pin.sym} 440 1870 0 1 {name=l263 lab=vdd}
T {test mode forces full scale} 360 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1870 0 0 {name=Mq3 l=0.3u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1900 0 1 {name=l264 lab=b3}
C {lab_pin.sym} 820 1870 0 0 {name=l265 lab=vpb}
C {lab_pin.sym} 860 1840 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} 860 1870 0 1 {name=l267 lab=vdd}
T {binary weight 8} 780 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1870 0 0 {name=Msq3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1900 0 1 {name=l268 lab=vq}
C {lab_pin.sym} 1240 1870 0 0 {name=l269 lab=q3n}
C {lab_pin.sym} 1280 1840 0 1 {name=l270 lab=b3}
C {lab_pin.sym} 1280 1870 0 1 {name=l271 lab=vdd}
T {code switch} 1200 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=Mtq3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l272 lab=vq}
C {lab_pin.sym} -20 2040 0 0 {name=l273 lab=bn}
C {lab_pin.sym} 20 2010 0 1 {name=l274 lab=b3}
C {lab_pin.sym} 20 2040 0 1 {name=l275 lab=vdd}
T {test mode forces full scale} -60 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2040 0 0 {name=Mq4 l=0.3u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 1 {name=l276 lab=b4}
C {lab_pin.sym} 400 2040 0 0 {name=l277 lab=vpb}
C {lab_pin.sym} 440 2010 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 440 2040 0 1 {name=l279 lab=vdd}
T {binary weight 16} 360 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2040 0 0 {name=Msq4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=l280 lab=vq}
C {lab_pin.sym} 820 2040 0 0 {name=l281 lab=q4n}
C {lab_pin.sym} 860 2010 0 1 {name=l282 lab=b4}
C {lab_pin.sym} 860 2040 0 1 {name=l283 lab=vdd}
T {code switch} 780 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2040 0 0 {name=Mtq4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 1 {name=l284 lab=vq}
C {lab_pin.sym} 1240 2040 0 0 {name=l285 lab=bn}
C {lab_pin.sym} 1280 2010 0 1 {name=l286 lab=b4}
C {lab_pin.sym} 1280 2040 0 1 {name=l287 lab=vdd}
T {test mode forces full scale} 1200 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2210 0 0 {name=Mq5 l=0.3u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2240 0 1 {name=l288 lab=b5}
C {lab_pin.sym} -20 2210 0 0 {name=l289 lab=vpb}
C {lab_pin.sym} 20 2180 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 20 2210 0 1 {name=l291 lab=vdd}
T {binary weight 32} -60 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2210 0 0 {name=Msq5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2240 0 1 {name=l292 lab=vq}
C {lab_pin.sym} 400 2210 0 0 {name=l293 lab=q5n}
C {lab_pin.sym} 440 2180 0 1 {name=l294 lab=b5}
C {lab_pin.sym} 440 2210 0 1 {name=l295 lab=vdd}
T {code switch} 360 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2210 0 0 {name=Mtq5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2240 0 1 {name=l296 lab=vq}
C {lab_pin.sym} 820 2210 0 0 {name=l297 lab=bn}
C {lab_pin.sym} 860 2180 0 1 {name=l298 lab=b5}
C {lab_pin.sym} 860 2210 0 1 {name=l299 lab=vdd}
T {test mode forces full scale} 780 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2380 0 0 {name=Mqd l=2u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2350 0 1 {name=l312 lab=vq}
C {lab_pin.sym} 820 2380 0 0 {name=l313 lab=vq}
C {lab_pin.sym} 860 2410 0 1 {name=l314 lab=qs}
C {lab_pin.sym} 860 2380 0 1 {name=l315 lab=vss}
T {Q reference diode, long like its mirror in
the Q cell; 14 um sets full scale 9% above the
schematic window, for the G1 drive that the
extracted Q cell loses} 780 2422 0 0 0.15 0.15 {}
T {G2 TAIL REFERENCE} -20 2475 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2550 0 0 {name=Mg2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2580 0 1 {name=l316 lab=vq2}
C {lab_pin.sym} -20 2550 0 0 {name=l317 lab=vpb}
C {lab_pin.sym} 20 2520 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 20 2550 0 1 {name=l319 lab=vdd}
T {G2 tail follows Ib, about Ib/15} -60 2592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2550 0 0 {name=Mgd l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2520 0 1 {name=l320 lab=vq2}
C {lab_pin.sym} 400 2550 0 0 {name=l321 lab=vq2}
C {lab_pin.sym} 440 2580 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 440 2550 0 1 {name=l323 lab=vss}
T {G2 tail diode} 360 2592 0 0 0.15 0.15 {}
T {VB REPLICA} -20 2645 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=Mrp l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 1 {name=l324 lab=vb}
C {lab_pin.sym} -20 2720 0 0 {name=l325 lab=vpb}
C {lab_pin.sym} 20 2690 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 20 2720 0 1 {name=l327 lab=vdd}
T {Ib/40 into the replica stack} -60 2762 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2720 0 0 {name=Mw l=0.2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2690 0 1 {name=l328 lab=vb}
C {lab_pin.sym} 400 2720 0 0 {name=l329 lab=vb}
C {lab_pin.sym} 440 2750 0 1 {name=l330 lab=yr}
C {lab_pin.sym} 440 2720 0 1 {name=l331 lab=vss}
T {weakly inverted, vb = Vgs1 + Vth, so X tracks Y
less Vdsat2 over corners} 360 2762 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2720 0 0 {name=M1r l=0.2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2690 0 1 {name=l332 lab=yr}
C {lab_pin.sym} 820 2720 0 0 {name=l333 lab=yr}
C {lab_pin.sym} 860 2750 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 860 2720 0 1 {name=l335 lab=vss}
T {M1 at its own density, reproduces Y} 780 2762 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2720 0 0 {name=Cb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2690 0 0 {name=l336 lab=vb}
C {lab_pin.sym} 1260 2750 0 0 {name=l337 lab=vss}
T {holds vb quiet, it is the CG gate} 1200 2762 0 0 0.15 0.15 {}
T {INPUT COMMON MODE} -20 2815 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2890 0 0 {name=Mfx l=0.3u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2920 0 1 {name=l338 lab=xr}
C {lab_pin.sym} -20 2890 0 0 {name=l339 lab=vpf}
C {lab_pin.sym} 20 2860 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 20 2890 0 1 {name=l341 lab=vdd}
T {9 uA into the level resistor} -60 2932 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2890 0 0 {name=Mcp l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2920 0 1 {name=l342 lab=vcm}
C {lab_pin.sym} 400 2890 0 0 {name=l343 lab=vpf}
C {lab_pin.sym} 440 2860 0 1 {name=l344 lab=vdd}
C {lab_pin.sym} 440 2890 0 1 {name=l345 lab=vdd}
T {11 uA into the input replica} 360 2932 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2890 0 0 {name=Mcr l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2860 0 1 {name=l346 lab=vcm}
C {lab_pin.sym} 820 2890 0 0 {name=l347 lab=vcm}
C {lab_pin.sym} 860 2920 0 1 {name=l348 lab=xr}
C {lab_pin.sym} 860 2890 0 1 {name=l349 lab=vss}
T {input pair replica, density a little above the
pair} 780 2932 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 2890 0 0 {name=Rx w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2860 0 0 {name=l350 lab=xr}
C {lab_pin.sym} 1260 2920 0 0 {name=l351 lab=vss}
T {11 kohm, puts the input pair sources near 0.22
V} 1200 2932 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3060 0 0 {name=Cc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3030 0 0 {name=l352 lab=vcm}
C {lab_pin.sym} 0 3090 0 0 {name=l353 lab=vss}
T {decoupling} -60 3102 0 0 0.15 0.15 {}
T {FIXED REFERENCES} -20 3155 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3230 0 0 {name=Mfn l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3200 0 1 {name=l354 lab=vpf}
C {lab_pin.sym} -20 3230 0 0 {name=l355 lab=iref}
C {lab_pin.sym} 20 3260 0 1 {name=l356 lab=vss}
C {lab_pin.sym} 20 3230 0 1 {name=l357 lab=vss}
T {20 uA} -60 3272 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3230 0 0 {name=Mpf l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3260 0 1 {name=l358 lab=vpf}
C {lab_pin.sym} 400 3230 0 0 {name=l359 lab=vpf}
C {lab_pin.sym} 440 3200 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 440 3230 0 1 {name=l361 lab=vdd}
T {buffer and fixed-current diode} 360 3272 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3230 0 0 {name=Mbf l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3260 0 1 {name=l362 lab=vbf}
C {lab_pin.sym} 820 3230 0 0 {name=l363 lab=vpf}
C {lab_pin.sym} 860 3200 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 860 3230 0 1 {name=l365 lab=vdd}
T {10 uA} 780 3272 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 3230 0 0 {name=Rbf w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3200 0 0 {name=l366 lab=vbf}
C {lab_pin.sym} 1260 3260 0 0 {name=l367 lab=vss}
T {15 kohm, follower gate bias near 0.16 V} 1200 3272 0 0 0.15 0.15 {}
T {DIVIDER REFERENCE} -20 3325 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=Mdv l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l368 lab=dd}
C {lab_pin.sym} -20 3400 0 0 {name=l369 lab=vpf}
C {lab_pin.sym} 20 3370 0 1 {name=l370 lab=vdd}
C {lab_pin.sym} 20 3400 0 1 {name=l371 lab=vdd}
T {20 uA into the divider} -60 3442 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3400 0 0 {name=Msdv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3430 0 1 {name=l372 lab=idiv}
C {lab_pin.sym} 400 3400 0 0 {name=l373 lab=den}
C {lab_pin.sym} 440 3370 0 1 {name=l374 lab=dd}
C {lab_pin.sym} 440 3400 0 1 {name=l375 lab=vdd}
T {on only in test mode} 360 3442 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 3495 0 0 0.3 0.3 {}
C {capa.sym} 0 3570 0 0 {name=Cwvpb m=1 value=20f}
C {lab_pin.sym} 0 3540 0 0 {name=l376 lab=vpb}
C {lab_pin.sym} 0 3600 0 0 {name=l377 lab=vss}
T {estimated wire load} -60 3612 0 0 0.15 0.15 {}
C {capa.sym} 420 3570 0 0 {name=Cwvb m=1 value=20f}
C {lab_pin.sym} 420 3540 0 0 {name=l378 lab=vb}
C {lab_pin.sym} 420 3600 0 0 {name=l379 lab=vss}
T {estimated wire load} 360 3612 0 0 0.15 0.15 {}
C {capa.sym} 840 3570 0 0 {name=Cwvq m=1 value=20f}
C {lab_pin.sym} 840 3540 0 0 {name=l380 lab=vq}
C {lab_pin.sym} 840 3600 0 0 {name=l381 lab=vss}
T {estimated wire load} 780 3612 0 0 0.15 0.15 {}
C {capa.sym} 1260 3570 0 0 {name=Cwvq2 m=1 value=10f}
C {lab_pin.sym} 1260 3540 0 0 {name=l382 lab=vq2}
C {lab_pin.sym} 1260 3600 0 0 {name=l383 lab=vss}
T {estimated wire load} 1200 3612 0 0 0.15 0.15 {}
C {capa.sym} 0 3740 0 0 {name=Cwvcm m=1 value=20f}
C {lab_pin.sym} 0 3710 0 0 {name=l384 lab=vcm}
C {lab_pin.sym} 0 3770 0 0 {name=l385 lab=vss}
T {estimated wire load} -60 3782 0 0 0.15 0.15 {}
C {capa.sym} 420 3740 0 0 {name=Cwvpf m=1 value=20f}
C {lab_pin.sym} 420 3710 0 0 {name=l386 lab=vpf}
C {lab_pin.sym} 420 3770 0 0 {name=l387 lab=vss}
T {estimated wire load} 360 3782 0 0 0.15 0.15 {}
T {G1 PMOS GATE LEVEL} -20 3855 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3930 0 0 {name=Mgp l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3960 0 1 {name=l900 lab=vgp}
C {lab_pin.sym} -20 3930 0 0 {name=l901 lab=vpf}
C {lab_pin.sym} 20 3900 0 1 {name=l902 lab=vdd}
C {lab_pin.sym} 20 3930 0 1 {name=l903 lab=vdd}
T {20 uA from the fixed reference, so vgp does
not move with the supply} -60 3972 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 3930 0 0 {name=Rgp w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3900 0 0 {name=l904 lab=vgp}
C {lab_pin.sym} 420 3960 0 0 {name=l905 lab=vss}
T {16 kohm, puts the G1 PMOS sources near 0.9 V} 360 3972 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 3930 0 0 {name=Cgp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 3900 0 0 {name=l906 lab=vgp}
C {lab_pin.sym} 840 3960 0 0 {name=l907 lab=vss}
T {decoupling} 780 3972 0 0 0.15 0.15 {}
T {Q REFERENCE DEGENERATION} -20 4025 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 4100 0 0 {name=Rqs w=1e-6 l=35e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4070 0 0 {name=l910 lab=qs}
C {lab_pin.sym} 0 4130 0 0 {name=l911 lab=vss}
T {rsil rises with temperature and the rhigh
under Mqm falls, so the G1 tail gains about
4% from 27 to 85 C and loses as much cold} -60 4142 0 0 0.15 0.15 {}
