v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 40 0 0 {name=p1 lab=xp}
C {iopin.sym} -300 60 0 0 {name=p2 lab=xn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=yp}
C {iopin.sym} -300 100 0 0 {name=p4 lab=yn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vb}
C {ipin.sym} -300 140 0 0 {name=p6 lab=vpb}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
T {GYRATOR, PLUS SIDE} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1p l=0.2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=yp}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {CS device, width keeps Vdsat near 0.2 V at the
top f0 code so Y clears both Vdsats} -60 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2p l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=yp}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=vb}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=xp}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {CG device, gm2 + gmb2 is the main loss at X,
width sets w0 with CX and CY} 360 42 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mpp l=0.3u w=60u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l108 lab=yp}
C {lab_pin.sym} 820 0 0 0 {name=l109 lab=vpb}
C {lab_pin.sym} 860 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l111 lab=vdd}
T {Ib source, 8x the bias reference, 0.22 to
0.93 mA over the f0 codes at tt} 780 42 0 0 0.15 0.15 {}
T {GYRATOR, MINUS SIDE} -20 95 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=M1n l=0.2u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l112 lab=xn}
C {lab_pin.sym} -20 170 0 0 {name=l113 lab=yn}
C {lab_pin.sym} 20 200 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l115 lab=vss}
T {matched to xm1p} -60 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=M2n l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l116 lab=yn}
C {lab_pin.sym} 400 170 0 0 {name=l117 lab=vb}
C {lab_pin.sym} 440 200 0 1 {name=l118 lab=xn}
C {lab_pin.sym} 440 170 0 1 {name=l119 lab=vss}
T {matched to xm2p} 360 212 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=Mpn l=0.3u w=60u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 1 {name=l120 lab=yn}
C {lab_pin.sym} 820 170 0 0 {name=l121 lab=vpb}
C {lab_pin.sym} 860 140 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l123 lab=vdd}
T {matched to xmpp} 780 212 0 0 0.15 0.15 {}
T {NODE CAPACITANCE} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=Cxa model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=l124 lab=xp}
C {lab_pin.sym} 0 370 0 0 {name=l125 lab=xn}
T {small trim of CX, most of CX is the Q cell and
coupling capacitors; two halves with their plates
swapped load both sides alike} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 210 340 0 0 {name=Cxb model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 210 310 0 0 {name=l136 lab=xn}
C {lab_pin.sym} 210 370 0 0 {name=l137 lab=xp}
T {no CY capacitor, the drawn wiring gives Y about
30 fF a side and raises the top f0 code 20% at ss_hot} 360 382 0 0 0.15 0.15 {}
