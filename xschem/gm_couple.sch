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
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbf}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vpb}
C {ipin.sym} -300 160 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 180 0 0 {name=p8 lab=vtail}
C {iopin.sym} -300 200 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 220 0 0 {name=p10 lab=vss}
T {FOLLOWERS FROM X_A, THE BUFFER'S OWN} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ccp model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=xap}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=gp}
T {380 fF, the follower's gate node is near 40 fF
under this load; the buffer's 150 fF would lose a fifth} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Ccn model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l102 lab=xan}
C {lab_pin.sym} 420 30 0 0 {name=l103 lab=gn}
T {matched} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=Rbp w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 840 30 0 0 {name=l105 lab=vbf}
T {gate bias from the buffer's line} 780 42 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=Rbn w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 1260 30 0 0 {name=l107 lab=vbf}
T {gate bias} 1200 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=Mfp l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l108 lab=fp}
C {lab_pin.sym} -20 170 0 0 {name=l109 lab=gp}
C {lab_pin.sym} 20 200 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l111 lab=fp}
T {the buffer's follower, so its gate load on
X_A is the buffer's on X_B} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 170 0 0 {name=Mfn l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l112 lab=fn}
C {lab_pin.sym} 400 170 0 0 {name=l113 lab=gn}
C {lab_pin.sym} 440 200 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l115 lab=fn}
T {matched to xmfp} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=Msp l=0.3u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 140 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 820 170 0 0 {name=l117 lab=vpb}
C {lab_pin.sym} 860 200 0 1 {name=l118 lab=fp}
C {lab_pin.sym} 860 170 0 1 {name=l119 lab=vdd}
T {0.4 mA at the centre f0 code at tt, as in the
buffer; on the f0 reference it gains about a third
at ss_hot, where the pair's gm per current falls} 780 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 170 0 0 {name=Msn l=0.3u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 140 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1240 170 0 0 {name=l121 lab=vpb}
C {lab_pin.sym} 1280 200 0 1 {name=l122 lab=fn}
C {lab_pin.sym} 1280 170 0 1 {name=l123 lab=vdd}
T {matched to xmsp} 1200 212 0 0 0.15 0.15 {}
T {INPUT COUPLING, THE INPUT STAGE'S OWN} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=Cnp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=l124 lab=fp}
C {lab_pin.sym} 0 370 0 0 {name=l125 lab=gnp}
T {the input stage's coupling} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 340 0 0 {name=Cnn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l126 lab=fn}
C {lab_pin.sym} 420 370 0 0 {name=l127 lab=gnn}
T {matched} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 340 0 0 {name=Cpp model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 310 0 0 {name=l128 lab=fp}
C {lab_pin.sym} 840 370 0 0 {name=l129 lab=gpp}
T {ten times the PMOS gate node with
its Miller part} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 340 0 0 {name=Cpn model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 310 0 0 {name=l130 lab=fn}
C {lab_pin.sym} 1260 370 0 0 {name=l131 lab=gpn}
T {matched} 1200 382 0 0 0.15 0.15 {}
T {NMOS PAIR WITH CASCODES} -20 435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Mip l=0.2u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l132 lab=sn}
C {lab_pin.sym} -20 510 0 0 {name=l133 lab=gnp}
C {lab_pin.sym} 20 540 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l135 lab=vss}
T {0.3 of the input stage's width: moderate
inversion keeps most of its gm at a third of the
follower's load, and the cascode hides it from X_B} -60 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Min l=0.2u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l136 lab=sp}
C {lab_pin.sym} 400 510 0 0 {name=l137 lab=gnn}
C {lab_pin.sym} 440 540 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 440 510 0 1 {name=l139 lab=vss}
T {matched to xmip} 360 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mcp l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l140 lab=dn}
C {lab_pin.sym} 820 510 0 0 {name=l141 lab=vcm}
C {lab_pin.sym} 860 540 0 1 {name=l142 lab=sn}
C {lab_pin.sym} 860 510 0 1 {name=l143 lab=vss}
T {the input stage's cascode, also the NMOS half
of the isolation from X_B back to X_A} 780 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=Mcn l=0.13u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 480 0 1 {name=l144 lab=dp}
C {lab_pin.sym} 1240 510 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 1280 540 0 1 {name=l146 lab=sp}
C {lab_pin.sym} 1280 510 0 1 {name=l147 lab=vss}
T {matched to xmcp} 1200 552 0 0 0.15 0.15 {}
T {PMOS PAIR} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mpp l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l149 lab=gpp}
C {lab_pin.sym} 20 710 0 1 {name=l150 lab=dn}
C {lab_pin.sym} 20 680 0 1 {name=l151 lab=vdd}
T {signal device on the same current} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Mpn l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 400 680 0 0 {name=l153 lab=gpn}
C {lab_pin.sym} 440 710 0 1 {name=l154 lab=dp}
C {lab_pin.sym} 440 680 0 1 {name=l155 lab=vdd}
T {matched to xmpp} 360 722 0 0 0.15 0.15 {}
T {PMOS GATE BIAS} -20 775 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mr l=1u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l156 lab=vg}
C {lab_pin.sym} -20 850 0 0 {name=l157 lab=vtail}
C {lab_pin.sym} 20 880 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l159 lab=vss}
T {40 uA from the iref diode} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mpr l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 400 850 0 0 {name=l161 lab=vg}
C {lab_pin.sym} 440 880 0 1 {name=l162 lab=vg}
C {lab_pin.sym} 440 850 0 1 {name=l163 lab=vdd}
T {replica of xmpp at 1/10} 360 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 850 0 0 {name=Rgpp w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 820 0 0 {name=l164 lab=vg}
C {lab_pin.sym} 840 880 0 0 {name=l165 lab=gpp}
T {10 kohm gate feed} 780 892 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 850 0 0 {name=Rgpn w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 820 0 0 {name=l166 lab=vg}
C {lab_pin.sym} 1260 880 0 0 {name=l167 lab=gpn}
T {matched} 1200 892 0 0 0.15 0.15 {}
T {DRAIN COMMON MODE} -20 945 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=Rsp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 990 0 0 {name=l168 lab=dp}
C {lab_pin.sym} 0 1050 0 0 {name=l169 lab=c}
T {42 kohm sense} -60 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1020 0 0 {name=Rsn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 990 0 0 {name=l170 lab=dn}
C {lab_pin.sym} 420 1050 0 0 {name=l171 lab=c}
T {matched} 360 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1020 0 0 {name=Rd w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 990 0 0 {name=l172 lab=c}
C {lab_pin.sym} 840 1050 0 0 {name=l173 lab=vss}
T {sets the drain common mode as in
the input stage} 780 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 1020 0 0 {name=Rf w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 990 0 0 {name=l174 lab=c}
C {lab_pin.sym} 1260 1050 0 0 {name=l175 lab=f}
T {loop pole with xcf, as in the input stage} 1200 1062 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1190 0 0 {name=Cf model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1160 0 0 {name=l176 lab=f}
C {lab_pin.sym} 0 1220 0 0 {name=l177 lab=vss}
T {1.9 pF} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1190 0 0 {name=Rgnp w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1160 0 0 {name=l178 lab=f}
C {lab_pin.sym} 420 1220 0 0 {name=l179 lab=gnp}
T {10 kohm gate feed} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1190 0 0 {name=Rgnn w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1160 0 0 {name=l180 lab=f}
C {lab_pin.sym} 840 1220 0 0 {name=l181 lab=gnn}
T {matched} 780 1232 0 0 0.15 0.15 {}
T {START-UP} -20 1285 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mup l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} -20 1360 0 0 {name=l183 lab=dp}
C {lab_pin.sym} 20 1390 0 1 {name=l184 lab=f}
C {lab_pin.sym} 20 1360 0 1 {name=l185 lab=vss}
T {pulls f up while the drains sit near vdd
at power-up} -60 1402 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1360 0 0 {name=Mun l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 400 1360 0 0 {name=l187 lab=dn}
C {lab_pin.sym} 440 1390 0 1 {name=l188 lab=f}
C {lab_pin.sym} 440 1360 0 1 {name=l189 lab=vss}
T {matched to xmup} 360 1402 0 0 0.15 0.15 {}
T {OUTPUT COUPLING} -20 1455 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1530 0 0 {name=Cop model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1500 0 0 {name=l190 lab=dn}
C {lab_pin.sym} 0 1560 0 0 {name=l191 lab=xbp}
T {the input stage's, so X_B is driven
as X_A is} -60 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1530 0 0 {name=Con model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1500 0 0 {name=l192 lab=dp}
C {lab_pin.sym} 420 1560 0 0 {name=l193 lab=xbn}
T {matched} 360 1572 0 0 0.15 0.15 {}
T {WIRE LOADS} -20 1625 0 0 0.3 0.3 {}
C {capa.sym} 0 1700 0 0 {name=Cwgp m=1 value=2f}
C {lab_pin.sym} 0 1670 0 0 {name=l194 lab=gp}
C {lab_pin.sym} 0 1730 0 0 {name=l195 lab=vss}
T {estimated wire load} -60 1742 0 0 0.15 0.15 {}
C {capa.sym} 420 1700 0 0 {name=Cwgn m=1 value=2f}
C {lab_pin.sym} 420 1670 0 0 {name=l196 lab=gn}
C {lab_pin.sym} 420 1730 0 0 {name=l197 lab=vss}
T {estimated wire load} 360 1742 0 0 0.15 0.15 {}
C {capa.sym} 840 1700 0 0 {name=Cwfp m=1 value=4f}
C {lab_pin.sym} 840 1670 0 0 {name=l198 lab=fp}
C {lab_pin.sym} 840 1730 0 0 {name=l199 lab=vss}
T {follower to the four input capacitors} 780 1742 0 0 0.15 0.15 {}
C {capa.sym} 1260 1700 0 0 {name=Cwfn m=1 value=4f}
C {lab_pin.sym} 1260 1670 0 0 {name=l200 lab=fn}
C {lab_pin.sym} 1260 1730 0 0 {name=l201 lab=vss}
T {estimated wire load} 1200 1742 0 0 0.15 0.15 {}
C {capa.sym} 0 1870 0 0 {name=Cwdp m=1 value=3f}
C {lab_pin.sym} 0 1840 0 0 {name=l202 lab=dp}
C {lab_pin.sym} 0 1900 0 0 {name=l203 lab=vss}
T {estimated wire load} -60 1912 0 0 0.15 0.15 {}
C {capa.sym} 420 1870 0 0 {name=Cwdn m=1 value=3f}
C {lab_pin.sym} 420 1840 0 0 {name=l204 lab=dn}
C {lab_pin.sym} 420 1900 0 0 {name=l205 lab=vss}
T {estimated wire load} 360 1912 0 0 0.15 0.15 {}
C {capa.sym} 840 1870 0 0 {name=Cwgnp m=1 value=2f}
C {lab_pin.sym} 840 1840 0 0 {name=l206 lab=gnp}
C {lab_pin.sym} 840 1900 0 0 {name=l207 lab=vss}
T {estimated wire load} 780 1912 0 0 0.15 0.15 {}
C {capa.sym} 1260 1870 0 0 {name=Cwgnn m=1 value=2f}
C {lab_pin.sym} 1260 1840 0 0 {name=l208 lab=gnn}
C {lab_pin.sym} 1260 1900 0 0 {name=l209 lab=vss}
T {estimated wire load} 1200 1912 0 0 0.15 0.15 {}
C {capa.sym} 0 2040 0 0 {name=Cwgpp m=1 value=2f}
C {lab_pin.sym} 0 2010 0 0 {name=l210 lab=gpp}
C {lab_pin.sym} 0 2070 0 0 {name=l211 lab=vss}
T {estimated wire load} -60 2082 0 0 0.15 0.15 {}
C {capa.sym} 420 2040 0 0 {name=Cwgpn m=1 value=2f}
C {lab_pin.sym} 420 2010 0 0 {name=l212 lab=gpn}
C {lab_pin.sym} 420 2070 0 0 {name=l213 lab=vss}
T {estimated wire load} 360 2082 0 0 0.15 0.15 {}
