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
C {ipin.sym} -300 180 0 0 {name=p8 lab=div_en}
C {opin.sym} -300 200 0 0 {name=p9 lab=vpb}
C {opin.sym} -300 220 0 0 {name=p10 lab=vb}
C {opin.sym} -300 240 0 0 {name=p11 lab=vq2}
C {opin.sym} -300 260 0 0 {name=p12 lab=vcm}
C {opin.sym} -300 280 0 0 {name=p13 lab=vpf}
C {opin.sym} -300 300 0 0 {name=p14 lab=vbf}
C {opin.sym} -300 320 0 0 {name=p15 lab=idiv}
C {opin.sym} -300 340 0 0 {name=p16 lab=vgp}
C {iopin.sym} -300 360 0 0 {name=p17 lab=vdd}
C {iopin.sym} -300 380 0 0 {name=p18 lab=vss}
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
T {base leg 25 uA, as in the second-order bias} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mf0 l=1u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l108 lab=a0}
C {lab_pin.sym} 400 170 0 0 {name=l109 lab=iref}
C {lab_pin.sym} 440 200 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l111 lab=vss}
T {LSB 1.5 uA} 360 212 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 440 650 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 400 680 0 0 {name=l157 lab=vpb}
C {lab_pin.sym} 440 710 0 1 {name=l158 lab=vpb}
C {lab_pin.sym} 440 680 0 1 {name=l159 lab=vdd}
T {Ib reference diode, 1:8 with each tank's
resonator sources, and the gate line of both Q
references and the coupling followers} 360 722 0 0 0.15 0.15 {}
T {DIVIDER ENABLE INVERTER} -20 775 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mdin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l160 lab=den}
C {lab_pin.sym} -20 850 0 0 {name=l161 lab=div_en}
C {lab_pin.sym} 20 880 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l163 lab=vss}
T {inverter} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mdip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 400 850 0 0 {name=l165 lab=div_en}
C {lab_pin.sym} 440 880 0 1 {name=l166 lab=den}
C {lab_pin.sym} 440 850 0 1 {name=l167 lab=vdd}
T {inverter} 360 892 0 0 0.15 0.15 {}
T {G2 TAIL REFERENCE} -20 945 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=Mg2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} -20 1020 0 0 {name=l169 lab=vpb}
C {lab_pin.sym} 20 1050 0 1 {name=l170 lab=vq2}
C {lab_pin.sym} 20 1020 0 1 {name=l171 lab=vdd}
T {G2 tail follows Ib, one diode for both
tanks' G2 tails} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1020 0 0 {name=Mgd l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l172 lab=vq2}
C {lab_pin.sym} 400 1020 0 0 {name=l173 lab=vq2}
C {lab_pin.sym} 440 1050 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 440 1020 0 1 {name=l175 lab=vss}
T {G2 tail diode} 360 1062 0 0 0.15 0.15 {}
T {VB REPLICA} -20 1115 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1190 0 0 {name=Mrp l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} -20 1190 0 0 {name=l177 lab=vpb}
C {lab_pin.sym} 20 1220 0 1 {name=l178 lab=vb}
C {lab_pin.sym} 20 1190 0 1 {name=l179 lab=vdd}
T {Ib/40 into the replica stack} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1190 0 0 {name=Mw l=0.2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l180 lab=vb}
C {lab_pin.sym} 400 1190 0 0 {name=l181 lab=vb}
C {lab_pin.sym} 440 1220 0 1 {name=l182 lab=yr}
C {lab_pin.sym} 440 1190 0 1 {name=l183 lab=vss}
T {weakly inverted, vb = Vgs1 + Vth, so X tracks Y
less Vdsat2 over corners} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1190 0 0 {name=M1r l=0.2u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1160 0 1 {name=l184 lab=yr}
C {lab_pin.sym} 820 1190 0 0 {name=l185 lab=yr}
C {lab_pin.sym} 860 1220 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 860 1190 0 1 {name=l187 lab=vss}
T {M1 at its own density, reproduces Y} 780 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1190 0 0 {name=Cb model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1160 0 0 {name=l188 lab=vb}
C {lab_pin.sym} 1260 1220 0 0 {name=l189 lab=vss}
T {holds vb quiet, it is the CG gate of both tanks} 1200 1232 0 0 0.15 0.15 {}
T {INPUT COMMON MODE} -20 1285 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=Mfx l=0.3u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l191 lab=vpf}
C {lab_pin.sym} 20 1390 0 1 {name=l192 lab=xr}
C {lab_pin.sym} 20 1360 0 1 {name=l193 lab=vdd}
T {9 uA into the level resistor} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=Mcp l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 400 1360 0 0 {name=l195 lab=vpf}
C {lab_pin.sym} 440 1390 0 1 {name=l196 lab=vcm}
C {lab_pin.sym} 440 1360 0 1 {name=l197 lab=vdd}
T {11 uA into the input replica} 360 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Mcr l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l198 lab=vcm}
C {lab_pin.sym} 820 1360 0 0 {name=l199 lab=vcm}
C {lab_pin.sym} 860 1390 0 1 {name=l200 lab=xr}
C {lab_pin.sym} 860 1360 0 1 {name=l201 lab=vss}
T {input pair replica, density a little above the
pair} 780 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1360 0 0 {name=Rx w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1330 0 0 {name=l202 lab=xr}
C {lab_pin.sym} 1260 1390 0 0 {name=l203 lab=vss}
T {11 kohm, puts the input pair sources near 0.22 V} 1200 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1530 0 0 {name=Cc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1500 0 0 {name=l204 lab=vcm}
C {lab_pin.sym} 0 1560 0 0 {name=l205 lab=vss}
T {decoupling} -60 1572 0 0 0.15 0.15 {}
T {FIXED REFERENCES} -20 1625 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Mfn l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l206 lab=vpf}
C {lab_pin.sym} -20 1700 0 0 {name=l207 lab=iref}
C {lab_pin.sym} 20 1730 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l209 lab=vss}
T {20 uA} -60 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1700 0 0 {name=Mpf l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 400 1700 0 0 {name=l211 lab=vpf}
C {lab_pin.sym} 440 1730 0 1 {name=l212 lab=vpf}
C {lab_pin.sym} 440 1700 0 1 {name=l213 lab=vdd}
T {buffer and fixed-current diode} 360 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=Mbf l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 820 1700 0 0 {name=l215 lab=vpf}
C {lab_pin.sym} 860 1730 0 1 {name=l216 lab=vbf}
C {lab_pin.sym} 860 1700 0 1 {name=l217 lab=vdd}
T {10 uA} 780 1742 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1700 0 0 {name=Rbf w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1670 0 0 {name=l218 lab=vbf}
C {lab_pin.sym} 1260 1730 0 0 {name=l219 lab=vss}
T {15 kohm, follower gate bias near 0.16 V} 1200 1742 0 0 0.15 0.15 {}
T {DIVIDER REFERENCE} -20 1795 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1870 0 0 {name=Mdv l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1840 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} -20 1870 0 0 {name=l221 lab=vpf}
C {lab_pin.sym} 20 1900 0 1 {name=l222 lab=dd}
C {lab_pin.sym} 20 1870 0 1 {name=l223 lab=vdd}
T {20 uA into the divider} -60 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1870 0 0 {name=Msdv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1840 0 1 {name=l224 lab=dd}
C {lab_pin.sym} 400 1870 0 0 {name=l225 lab=den}
C {lab_pin.sym} 440 1900 0 1 {name=l226 lab=idiv}
C {lab_pin.sym} 440 1870 0 1 {name=l227 lab=vdd}
T {on only in test mode} 360 1912 0 0 0.15 0.15 {}
T {G1 PMOS GATE LEVEL} -20 1965 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=Mgp l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} -20 2040 0 0 {name=l229 lab=vpf}
C {lab_pin.sym} 20 2070 0 1 {name=l230 lab=vgp}
C {lab_pin.sym} 20 2040 0 1 {name=l231 lab=vdd}
T {20 uA from the fixed reference, so vgp does
not move with the supply} -60 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 2040 0 0 {name=Rgp w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2010 0 0 {name=l232 lab=vgp}
C {lab_pin.sym} 420 2070 0 0 {name=l233 lab=vss}
T {16 kohm, puts the G1 PMOS sources near 0.9 V} 360 2082 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2040 0 0 {name=Cgp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2010 0 0 {name=l234 lab=vgp}
C {lab_pin.sym} 840 2070 0 0 {name=l235 lab=vss}
T {decoupling} 780 2082 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 2135 0 0 0.3 0.3 {}
C {capa.sym} 0 2210 0 0 {name=Cwvpb m=1 value=20f}
C {lab_pin.sym} 0 2180 0 0 {name=l236 lab=vpb}
C {lab_pin.sym} 0 2240 0 0 {name=l237 lab=vss}
T {estimated wire load} -60 2252 0 0 0.15 0.15 {}
C {capa.sym} 420 2210 0 0 {name=Cwvb m=1 value=20f}
C {lab_pin.sym} 420 2180 0 0 {name=l238 lab=vb}
C {lab_pin.sym} 420 2240 0 0 {name=l239 lab=vss}
T {estimated wire load} 360 2252 0 0 0.15 0.15 {}
C {capa.sym} 840 2210 0 0 {name=Cwvq2 m=1 value=10f}
C {lab_pin.sym} 840 2180 0 0 {name=l240 lab=vq2}
C {lab_pin.sym} 840 2240 0 0 {name=l241 lab=vss}
T {estimated wire load} 780 2252 0 0 0.15 0.15 {}
C {capa.sym} 1260 2210 0 0 {name=Cwvcm m=1 value=20f}
C {lab_pin.sym} 1260 2180 0 0 {name=l242 lab=vcm}
C {lab_pin.sym} 1260 2240 0 0 {name=l243 lab=vss}
T {estimated wire load} 1200 2252 0 0 0.15 0.15 {}
C {capa.sym} 0 2380 0 0 {name=Cwvpf m=1 value=20f}
C {lab_pin.sym} 0 2350 0 0 {name=l244 lab=vpf}
C {lab_pin.sym} 0 2410 0 0 {name=l245 lab=vss}
T {estimated wire load} -60 2422 0 0 0.15 0.15 {}
