v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=xp}
C {iopin.sym} -300 100 0 0 {name=p4 lab=xn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vtail}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
T {INPUT COUPLING} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cnp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=gnp}
T {3.8 pF, ten times the NMOS gate node} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cnn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=gnn}
T {matched} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=Cpp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l104 lab=inp}
C {lab_pin.sym} 840 30 0 0 {name=l105 lab=gpp}
T {3.8 pF, ten times the PMOS gate node
with its Miller part} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=Cpn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 1260 30 0 0 {name=l107 lab=gpn}
T {matched} 1200 42 0 0 0.15 0.15 {}
T {NMOS PAIR WITH CASCODES} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mip l=0.2u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l108 lab=sn}
C {lab_pin.sym} -20 170 0 0 {name=l109 lab=gnp}
C {lab_pin.sym} 20 200 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=vss}
T {sources at vss, gate at 0.64 of the
drain common mode} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Min l=0.2u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l112 lab=sp}
C {lab_pin.sym} 400 170 0 0 {name=l113 lab=gnn}
C {lab_pin.sym} 440 200 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l115 lab=vss}
T {matched to xmip} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 170 0 0 {name=Mcp l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l116 lab=dn}
C {lab_pin.sym} 820 170 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 860 200 0 1 {name=l118 lab=sn}
C {lab_pin.sym} 860 170 0 1 {name=l119 lab=vss}
T {cuts the conductance and the Cgd
feedback that X sees by half} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 170 0 0 {name=Mcn l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 140 0 1 {name=l120 lab=dp}
C {lab_pin.sym} 1240 170 0 0 {name=l121 lab=vcm}
C {lab_pin.sym} 1280 200 0 1 {name=l122 lab=sp}
C {lab_pin.sym} 1280 170 0 1 {name=l123 lab=vss}
T {matched to xmcp} 1200 212 0 0 0.15 0.15 {}
T {PMOS PAIR} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mpp l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l124 lab=dn}
C {lab_pin.sym} -20 340 0 0 {name=l125 lab=gpp}
C {lab_pin.sym} 20 310 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l127 lab=vdd}
T {signal device on the same current, no
load of its own} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 340 0 0 {name=Mpn l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l128 lab=dp}
C {lab_pin.sym} 400 340 0 0 {name=l129 lab=gpn}
C {lab_pin.sym} 440 310 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 440 340 0 1 {name=l131 lab=vdd}
T {matched to xmpp} 360 382 0 0 0.15 0.15 {}
T {PMOS GATE BIAS} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mr l=1u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l132 lab=vg}
C {lab_pin.sym} -20 510 0 0 {name=l133 lab=vtail}
C {lab_pin.sym} 20 540 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l135 lab=vss}
T {40 uA from the iref diode} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 510 0 0 {name=Mpr l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 540 0 1 {name=l136 lab=vg}
C {lab_pin.sym} 400 510 0 0 {name=l137 lab=vg}
C {lab_pin.sym} 440 480 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 440 510 0 1 {name=l139 lab=vdd}
T {replica of xmpp at 1/10, sets the
stage current} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 510 0 0 {name=Rgpp w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 480 0 0 {name=l141 lab=vg}
C {lab_pin.sym} 840 540 0 0 {name=l142 lab=gpp}
T {10 kohm gate feed} 780 552 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 510 0 0 {name=Rgpn w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 480 0 0 {name=l143 lab=vg}
C {lab_pin.sym} 1260 540 0 0 {name=l144 lab=gpn}
T {matched} 1200 552 0 0 0.15 0.15 {}
T {DRAIN COMMON MODE} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=Rsp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 0 {name=l145 lab=dp}
C {lab_pin.sym} 0 710 0 0 {name=l146 lab=c}
T {42 kohm sense} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 680 0 0 {name=Rsn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 650 0 0 {name=l147 lab=dn}
C {lab_pin.sym} 420 710 0 0 {name=l148 lab=c}
T {matched} 360 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 680 0 0 {name=Rd w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 650 0 0 {name=l149 lab=c}
C {lab_pin.sym} 840 710 0 0 {name=l150 lab=vss}
T {sets the drain common mode at
1.55 Vgs of the pair} 780 722 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 680 0 0 {name=Rf w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 650 0 0 {name=l151 lab=c}
C {lab_pin.sym} 1260 710 0 0 {name=l152 lab=f}
T {110 kohm, sets the loop's dominant pole
with xcf and the NMOS input couplings} 1200 722 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 850 0 0 {name=Cf model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 0 {name=l153 lab=f}
C {lab_pin.sym} 0 880 0 0 {name=l154 lab=vss}
T {1.9 pF} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 850 0 0 {name=Rgnp w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 820 0 0 {name=l155 lab=f}
C {lab_pin.sym} 420 880 0 0 {name=l156 lab=gnp}
T {10 kohm gate feed} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 850 0 0 {name=Rgnn w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 820 0 0 {name=l157 lab=f}
C {lab_pin.sym} 840 880 0 0 {name=l158 lab=gnn}
T {matched} 780 892 0 0 0.15 0.15 {}
T {START-UP} -20 945 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=Msp l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 1020 0 0 {name=l160 lab=dp}
C {lab_pin.sym} 20 1050 0 1 {name=l161 lab=f}
C {lab_pin.sym} 20 1020 0 1 {name=l162 lab=vss}
T {pulls f up while the drains sit near vdd
at power-up, idle in operation} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1020 0 0 {name=Msn l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 400 1020 0 0 {name=l164 lab=dn}
C {lab_pin.sym} 440 1050 0 1 {name=l165 lab=f}
C {lab_pin.sym} 440 1020 0 1 {name=l166 lab=vss}
T {matched to xmsp} 360 1062 0 0 0.15 0.15 {}
T {OUTPUT COUPLING} -20 1115 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1190 0 0 {name=Cop model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1160 0 0 {name=l167 lab=dp}
C {lab_pin.sym} 0 1220 0 0 {name=l168 lab=xp}
T {2.4 pF into X, keeps the stage's DC
current out of the resonator} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1190 0 0 {name=Con model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1160 0 0 {name=l169 lab=dn}
C {lab_pin.sym} 420 1220 0 0 {name=l170 lab=xn}
T {matched} 360 1232 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 1285 0 0 0.3 0.3 {}
C {capa.sym} 0 1360 0 0 {name=Cwdp m=1 value=3f}
C {lab_pin.sym} 0 1330 0 0 {name=l171 lab=dp}
C {lab_pin.sym} 0 1390 0 0 {name=l172 lab=vss}
T {estimated wire load} -60 1402 0 0 0.15 0.15 {}
C {capa.sym} 420 1360 0 0 {name=Cwdn m=1 value=3f}
C {lab_pin.sym} 420 1330 0 0 {name=l173 lab=dn}
C {lab_pin.sym} 420 1390 0 0 {name=l174 lab=vss}
T {estimated wire load} 360 1402 0 0 0.15 0.15 {}
C {capa.sym} 840 1360 0 0 {name=Cwgnp m=1 value=2f}
C {lab_pin.sym} 840 1330 0 0 {name=l175 lab=gnp}
C {lab_pin.sym} 840 1390 0 0 {name=l176 lab=vss}
T {estimated wire load} 780 1402 0 0 0.15 0.15 {}
C {capa.sym} 1260 1360 0 0 {name=Cwgnn m=1 value=2f}
C {lab_pin.sym} 1260 1330 0 0 {name=l177 lab=gnn}
C {lab_pin.sym} 1260 1390 0 0 {name=l178 lab=vss}
T {estimated wire load} 1200 1402 0 0 0.15 0.15 {}
C {capa.sym} 0 1530 0 0 {name=Cwgpp m=1 value=2f}
C {lab_pin.sym} 0 1500 0 0 {name=l179 lab=gpp}
C {lab_pin.sym} 0 1560 0 0 {name=l180 lab=vss}
T {estimated wire load} -60 1572 0 0 0.15 0.15 {}
C {capa.sym} 420 1530 0 0 {name=Cwgpn m=1 value=2f}
C {lab_pin.sym} 420 1500 0 0 {name=l181 lab=gpn}
C {lab_pin.sym} 420 1560 0 0 {name=l182 lab=vss}
T {estimated wire load} 360 1572 0 0 0.15 0.15 {}
