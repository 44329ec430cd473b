v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=xap}
C {ipin.sym} -300 60 0 0 {name=p2 lab=xan}
C {iopin.sym} -300 80 0 0 {name=p3 lab=xbp}
C {iopin.sym} -300 100 0 0 {name=p4 lab=xbn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vpf}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vcm}
C {ipin.sym} -300 160 0 0 {name=p7 lab=vtail}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vss}
T {INPUT COUPLING} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cnp model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=xap}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=gnp}
T {0.29 pF: 0.84 of X_A reaches the gate, and
tank A carries about 40 fF more than the buffer's load} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cnn model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l102 lab=xan}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=gnn}
T {matched} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=Rgnp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l104 lab=f}
C {lab_pin.sym} 840 30 0 0 {name=l105 lab=gnp}
T {42 kohm gate feed from the common-mode
loop, long so that it adds little loss at X_A} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=Rgnn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 lab=f}
C {lab_pin.sym} 1260 30 0 0 {name=l107 lab=gnn}
T {matched} 1200 42 0 0 0.15 0.15 {}
T {NMOS PAIR WITH CASCODES} -20 185 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mip l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l108 lab=sn}
C {lab_pin.sym} -20 260 0 0 {name=l109 lab=gnp}
C {lab_pin.sym} 20 290 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l111 lab=vss}
T {short channel for gm per gate load;
its gate is tank A's only load here} -60 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Min l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l112 lab=sp}
C {lab_pin.sym} 400 260 0 0 {name=l113 lab=gnn}
C {lab_pin.sym} 440 290 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l115 lab=vss}
T {matched to xmip} 360 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=Mcp l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l116 lab=dn}
C {lab_pin.sym} 820 260 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 860 290 0 1 {name=l118 lab=sn}
C {lab_pin.sym} 860 260 0 1 {name=l119 lab=vss}
T {the input stage's cascode, also the
isolation from X_B back to X_A} 780 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=Mcn l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l120 lab=dp}
C {lab_pin.sym} 1240 260 0 0 {name=l121 lab=vcm}
C {lab_pin.sym} 1280 290 0 1 {name=l122 lab=sp}
C {lab_pin.sym} 1280 260 0 1 {name=l123 lab=vss}
T {matched to xmcp} 1200 302 0 0 0.15 0.15 {}
T {CURRENT INTO THE PAIR} -20 445 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mbp l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l125 lab=vpf}
C {lab_pin.sym} 20 550 0 1 {name=l126 lab=sn}
C {lab_pin.sym} 20 520 0 1 {name=l127 lab=vdd}
T {0.32 mA (16x the vpf diode) into the source
node: the pair runs at 1.9 times the cascode's
current, and the cascode and PMOS keep the
input stage's} -60 562 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=Mbn l=0.3u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 400 520 0 0 {name=l129 lab=vpf}
C {lab_pin.sym} 440 550 0 1 {name=l130 lab=sp}
C {lab_pin.sym} 440 520 0 1 {name=l131 lab=vdd}
T {matched to xmbp} 360 562 0 0 0.15 0.15 {}
T {PMOS LOADS} -20 705 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mpp l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l133 lab=gh}
C {lab_pin.sym} 20 810 0 1 {name=l134 lab=dn}
C {lab_pin.sym} 20 780 0 1 {name=l135 lab=vdd}
T {the input stage's PMOS device with its gate
held, so X_B sees its drain as X_A does and
its gate-drain capacitance feeds nothing back} -60 822 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=Mpn l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 400 780 0 0 {name=l137 lab=gh}
C {lab_pin.sym} 440 810 0 1 {name=l138 lab=dp}
C {lab_pin.sym} 440 780 0 1 {name=l139 lab=vdd}
T {matched to xmpp} 360 822 0 0 0.15 0.15 {}
T {PMOS GATE BIAS} -20 965 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mr l=1u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l140 lab=vg}
C {lab_pin.sym} -20 1040 0 0 {name=l141 lab=vtail}
C {lab_pin.sym} 20 1070 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l143 lab=vss}
T {40 uA from the iref diode} -60 1082 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=Mpr l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l145 lab=vg}
C {lab_pin.sym} 440 1070 0 1 {name=l146 lab=vg}
C {lab_pin.sym} 440 1040 0 1 {name=l147 lab=vdd}
T {replica of xmpp at 1/10} 360 1082 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=Rgh w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 0 {name=l148 lab=vg}
C {lab_pin.sym} 840 1070 0 0 {name=l149 lab=gh}
T {10 kohm gate feed} 780 1082 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=Cgh model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l150 lab=gh}
C {lab_pin.sym} 1260 1070 0 0 {name=l151 lab=vdd}
T {1.35 pF, holds both gates at
the supply at RF} 1200 1082 0 0 0.15 0.15 {}
T {DRAIN COMMON MODE} -20 1225 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=Rsp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l152 lab=dp}
C {lab_pin.sym} 0 1330 0 0 {name=l153 lab=c}
T {42 kohm sense} -60 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1300 0 0 {name=Rsn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1270 0 0 {name=l154 lab=dn}
C {lab_pin.sym} 420 1330 0 0 {name=l155 lab=c}
T {matched} 360 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=Rd w=0.5e-6 l=380e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 0 {name=l156 lab=c}
C {lab_pin.sym} 840 1330 0 0 {name=l157 lab=vss}
T {holds the drains at the input stage's level,
since the short pair needs about 0.15 V more
gate than the input stage's} 780 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 1300 0 0 {name=Rf w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l158 lab=c}
C {lab_pin.sym} 1260 1330 0 0 {name=l159 lab=f}
T {loop pole with xcf, as in the input stage} 1200 1342 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1470 0 0 {name=Cf model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1440 0 0 {name=l160 lab=f}
C {lab_pin.sym} 0 1500 0 0 {name=l161 lab=vss}
T {1.9 pF} -60 1512 0 0 0.15 0.15 {}
T {START-UP} -20 1655 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1730 0 0 {name=Mup l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1700 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} -20 1730 0 0 {name=l163 lab=dp}
C {lab_pin.sym} 20 1760 0 1 {name=l164 lab=f}
C {lab_pin.sym} 20 1730 0 1 {name=l165 lab=vss}
T {pulls f up while the drains sit near vdd
at power-up} -60 1772 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1730 0 0 {name=Mun l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1700 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 400 1730 0 0 {name=l167 lab=dn}
C {lab_pin.sym} 440 1760 0 1 {name=l168 lab=f}
C {lab_pin.sym} 440 1730 0 1 {name=l169 lab=vss}
T {matched to xmup} 360 1772 0 0 0.15 0.15 {}
T {OUTPUT COUPLING} -20 1915 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1990 0 0 {name=Cop model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1960 0 0 {name=l170 lab=dn}
C {lab_pin.sym} 0 2020 0 0 {name=l171 lab=xbp}
T {the input stage's, so X_B is driven
as X_A is} -60 2032 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1990 0 0 {name=Con model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1960 0 0 {name=l172 lab=dp}
C {lab_pin.sym} 420 2020 0 0 {name=l173 lab=xbn}
T {matched} 360 2032 0 0 0.15 0.15 {}
T {X_B COPY OF THE GATE NETWORK ON X_A} -20 2175 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2250 0 0 {name=Cyp model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l174 lab=xbp}
C {lab_pin.sym} 0 2280 0 0 {name=l175 lab=yp}
T {xcnp's copy} -60 2292 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 2250 0 0 {name=Cyn model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2220 0 0 {name=l176 lab=xbn}
C {lab_pin.sym} 420 2280 0 0 {name=l177 lab=yn}
T {matched} 360 2292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2250 0 0 {name=Myp l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2220 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 820 2250 0 0 {name=l179 lab=yp}
C {lab_pin.sym} 860 2280 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 860 2250 0 1 {name=l181 lab=vss}
T {xmip's copy as a capacitor, drain and source
grounded: tank B carries what tank A carries
through xcnp at every process, MIM corner and
temperature, which a MIM alone did not} 780 2292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2250 0 0 {name=Myn l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2220 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1240 2250 0 0 {name=l183 lab=yn}
C {lab_pin.sym} 1280 2280 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1280 2250 0 1 {name=l185 lab=vss}
T {matched to xmyp} 1200 2292 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2420 0 0 {name=Ryp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2390 0 0 {name=l186 lab=f}
C {lab_pin.sym} 0 2450 0 0 {name=l187 lab=yp}
T {biased as xmip's gate} -60 2462 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 2420 0 0 {name=Ryn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2390 0 0 {name=l188 lab=f}
C {lab_pin.sym} 420 2450 0 0 {name=l189 lab=yn}
T {matched} 360 2462 0 0 0.15 0.15 {}
T {NEUTRALIZATION} -20 2605 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2680 0 0 {name=Czp model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2650 0 0 {name=l190 lab=sp}
C {lab_pin.sym} 0 2710 0 0 {name=l191 lab=gnp}
T {15 fF from the opposite source node cancels
xmip's gate-drain capacitance, which returned
X_B's swing to X_A through the cascode} -60 2722 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 2680 0 0 {name=Czn model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2650 0 0 {name=l192 lab=sn}
C {lab_pin.sym} 420 2710 0 0 {name=l193 lab=gnn}
T {matched} 360 2722 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 2865 0 0 0.3 0.3 {}
C {capa.sym} 0 2940 0 0 {name=Cwgnp m=1 value=2f}
C {lab_pin.sym} 0 2910 0 0 {name=l194 lab=gnp}
C {lab_pin.sym} 0 2970 0 0 {name=l195 lab=vss}
T {estimated wire load} -60 2982 0 0 0.15 0.15 {}
C {capa.sym} 420 2940 0 0 {name=Cwgnn m=1 value=2f}
C {lab_pin.sym} 420 2910 0 0 {name=l196 lab=gnn}
C {lab_pin.sym} 420 2970 0 0 {name=l197 lab=vss}
T {estimated wire load} 360 2982 0 0 0.15 0.15 {}
C {capa.sym} 840 2940 0 0 {name=Cwdp m=1 value=3f}
C {lab_pin.sym} 840 2910 0 0 {name=l198 lab=dp}
C {lab_pin.sym} 840 2970 0 0 {name=l199 lab=vss}
T {estimated wire load} 780 2982 0 0 0.15 0.15 {}
C {capa.sym} 1260 2940 0 0 {name=Cwdn m=1 value=3f}
C {lab_pin.sym} 1260 2910 0 0 {name=l200 lab=dn}
C {lab_pin.sym} 1260 2970 0 0 {name=l201 lab=vss}
T {estimated wire load} 1200 2982 0 0 0.15 0.15 {}
C {capa.sym} 0 3110 0 0 {name=Cwgh m=1 value=2f}
C {lab_pin.sym} 0 3080 0 0 {name=l202 lab=gh}
C {lab_pin.sym} 0 3140 0 0 {name=l203 lab=vss}
T {estimated wire load} -60 3152 0 0 0.15 0.15 {}
C {capa.sym} 420 3110 0 0 {name=Cwyp m=1 value=2f}
C {lab_pin.sym} 420 3080 0 0 {name=l204 lab=yp}
C {lab_pin.sym} 420 3140 0 0 {name=l205 lab=vss}
T {estimated wire load} 360 3152 0 0 0.15 0.15 {}
C {capa.sym} 840 3110 0 0 {name=Cwyn m=1 value=2f}
C {lab_pin.sym} 840 3080 0 0 {name=l206 lab=yn}
C {lab_pin.sym} 840 3140 0 0 {name=l207 lab=vss}
T {estimated wire load} 780 3152 0 0 0.15 0.15 {}
