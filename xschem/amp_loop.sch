v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=xp}
C {ipin.sym} -300 60 0 0 {name=p2 lab=xn}
C {ipin.sym} -300 80 0 0 {name=p3 lab=boost_en}
C {ipin.sym} -300 100 0 0 {name=p4 lab=vpf}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vpb}
C {opin.sym} -300 140 0 0 {name=p6 lab=vq}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss}
T {ENABLE} -20 -75 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=boost_en}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=en_n}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Men l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 lab=en_n}
C {lab_pin.sym} 400 0 0 0 {name=l105 lab=boost_en}
C {lab_pin.sym} 440 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l107 lab=vss}
T {BIAS} -20 265 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=Mbp l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l109 lab=vpf}
C {lab_pin.sym} 20 370 0 1 {name=l110 lab=vbd}
C {lab_pin.sym} 20 340 0 1 {name=l111 lab=vdd}
T {about 4.3 uA from the fixed reference at tt} -60 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mcr l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l112 lab=vcn}
C {lab_pin.sym} 400 340 0 0 {name=l113 lab=vcn}
C {lab_pin.sym} 440 370 0 1 {name=l114 lab=rc}
C {lab_pin.sym} 440 340 0 1 {name=l115 lab=vss}
T {Mdc at its current density: ds sits at the drop on Rc, not on vbd} 360 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Mbd1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l116 lab=vbd}
C {lab_pin.sym} 820 340 0 0 {name=l117 lab=vbd}
C {lab_pin.sym} 860 370 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 860 340 0 1 {name=l119 lab=vss}
T {two detector units set vbd} 780 382 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 340 0 0 {name=Mbd2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 310 0 1 {name=l120 lab=vbd}
C {lab_pin.sym} 1240 340 0 0 {name=l121 lab=vbd}
C {lab_pin.sym} 1280 370 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1280 340 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 0 {name=Mbc l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 310 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 1660 340 0 0 {name=l279 lab=vpf}
C {lab_pin.sym} 1700 370 0 1 {name=l280 lab=vcn}
C {lab_pin.sym} 1700 340 0 1 {name=l281 lab=vdd}
T {about 1 uA, a quarter of the detector's idle current} 1620 382 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 340 0 0 {name=Rc w=0.5e-6 l=320e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 310 0 0 {name=l282 lab=rc}
C {lab_pin.sym} 2100 370 0 0 {name=l283 lab=vss}
T {holds the detector drains above 4 kT/q at ff, 1.08 V and 85 C} 2040 382 0 0 0.15 0.15 {}
T {DETECTOR} -20 605 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 680 0 0 {name=Cdp model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=l124 lab=xp}
C {lab_pin.sym} 0 710 0 0 {name=l125 lab=gdp}
T {counted in CX} -60 722 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 680 0 0 {name=Cdn model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 650 0 0 {name=l126 lab=xn}
C {lab_pin.sym} 420 710 0 0 {name=l127 lab=gdn}
C {sg13g2_pr/rppd.sym} 840 680 0 0 {name=Rdp w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 650 0 0 {name=l128 lab=gdp}
C {lab_pin.sym} 840 710 0 0 {name=l129 lab=vbd}
C {sg13g2_pr/rppd.sym} 1260 680 0 0 {name=Rdn w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 650 0 0 {name=l130 lab=gdn}
C {lab_pin.sym} 1260 710 0 0 {name=l131 lab=vbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mdp l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l132 lab=ds}
C {lab_pin.sym} -20 850 0 0 {name=l133 lab=gdp}
C {lab_pin.sym} 20 880 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l135 lab=vss}
T {summed current rises with the swing} -60 892 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 850 0 0 {name=Mdn l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l136 lab=ds}
C {lab_pin.sym} 400 850 0 0 {name=l137 lab=gdn}
C {lab_pin.sym} 440 880 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 440 850 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=Mdc l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l140 lab=int}
C {lab_pin.sym} 820 850 0 0 {name=l141 lab=vcn}
C {lab_pin.sym} 860 880 0 1 {name=l142 lab=ds}
C {lab_pin.sym} 860 850 0 1 {name=l143 lab=vss}
T {holds the detector drains still} 780 892 0 0 0.15 0.15 {}
T {SET POINT} -20 1115 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=Mss l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l144 lab=int}
C {lab_pin.sym} -20 1190 0 0 {name=l145 lab=en_n}
C {lab_pin.sym} 20 1220 0 1 {name=l146 lab=sp0}
C {lab_pin.sym} 20 1190 0 1 {name=l147 lab=vss}
T {on while the memory samples} -60 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1190 0 0 {name=Ms1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l148 lab=sp0}
C {lab_pin.sym} 400 1190 0 0 {name=l149 lab=vbd}
C {lab_pin.sym} 440 1220 0 1 {name=l150 lab=sp1}
C {lab_pin.sym} 440 1190 0 1 {name=l151 lab=vss}
T {set point, about 1/74 of a vbd unit (29 nA at tt)} 360 1232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1190 0 0 {name=Ms2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1160 0 1 {name=l152 lab=sp1}
C {lab_pin.sym} 820 1190 0 0 {name=l153 lab=vbd}
C {lab_pin.sym} 860 1220 0 1 {name=l154 lab=sp2}
C {lab_pin.sym} 860 1190 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1190 0 0 {name=Ms3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1160 0 1 {name=l156 lab=sp2}
C {lab_pin.sym} 1240 1190 0 0 {name=l157 lab=vbd}
C {lab_pin.sym} 1280 1220 0 1 {name=l158 lab=sp3}
C {lab_pin.sym} 1280 1190 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Ms4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l160 lab=sp3}
C {lab_pin.sym} -20 1360 0 0 {name=l161 lab=vbd}
C {lab_pin.sym} 20 1390 0 1 {name=l162 lab=sp4}
C {lab_pin.sym} 20 1360 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1360 0 0 {name=Ms5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l164 lab=sp4}
C {lab_pin.sym} 400 1360 0 0 {name=l165 lab=vbd}
C {lab_pin.sym} 440 1390 0 1 {name=l166 lab=sp5}
C {lab_pin.sym} 440 1360 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Ms6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l168 lab=sp5}
C {lab_pin.sym} 820 1360 0 0 {name=l169 lab=vbd}
C {lab_pin.sym} 860 1390 0 1 {name=l170 lab=sp6}
C {lab_pin.sym} 860 1360 0 1 {name=l171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=Ms7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=l172 lab=sp6}
C {lab_pin.sym} 1240 1360 0 0 {name=l173 lab=vbd}
C {lab_pin.sym} 1280 1390 0 1 {name=l174 lab=sp7}
C {lab_pin.sym} 1280 1360 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1530 0 0 {name=Ms8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l176 lab=sp7}
C {lab_pin.sym} -20 1530 0 0 {name=l177 lab=vbd}
C {lab_pin.sym} 20 1560 0 1 {name=l178 lab=sp8}
C {lab_pin.sym} 20 1530 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1530 0 0 {name=Ms9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1500 0 1 {name=l180 lab=sp8}
C {lab_pin.sym} 400 1530 0 0 {name=l181 lab=vbd}
C {lab_pin.sym} 440 1560 0 1 {name=l182 lab=sp9}
C {lab_pin.sym} 440 1530 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1530 0 0 {name=Ms10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1500 0 1 {name=l184 lab=sp9}
C {lab_pin.sym} 820 1530 0 0 {name=l185 lab=vbd}
C {lab_pin.sym} 860 1560 0 1 {name=l186 lab=sp10}
C {lab_pin.sym} 860 1530 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1530 0 0 {name=Ms11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1500 0 1 {name=l188 lab=sp10}
C {lab_pin.sym} 1240 1530 0 0 {name=l189 lab=vbd}
C {lab_pin.sym} 1280 1560 0 1 {name=l190 lab=sp11}
C {lab_pin.sym} 1280 1530 0 1 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Ms12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l192 lab=sp11}
C {lab_pin.sym} -20 1700 0 0 {name=l193 lab=vbd}
C {lab_pin.sym} 20 1730 0 1 {name=l194 lab=sp12}
C {lab_pin.sym} 20 1700 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=Ms13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l196 lab=sp12}
C {lab_pin.sym} 400 1700 0 0 {name=l197 lab=vbd}
C {lab_pin.sym} 440 1730 0 1 {name=l198 lab=sp13}
C {lab_pin.sym} 440 1700 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1700 0 0 {name=Ms14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l200 lab=sp13}
C {lab_pin.sym} 820 1700 0 0 {name=l201 lab=vbd}
C {lab_pin.sym} 860 1730 0 1 {name=l202 lab=sp14}
C {lab_pin.sym} 860 1700 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=Ms15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l204 lab=sp14}
C {lab_pin.sym} 1240 1700 0 0 {name=l205 lab=vbd}
C {lab_pin.sym} 1280 1730 0 1 {name=l206 lab=sp15}
C {lab_pin.sym} 1280 1700 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1870 0 0 {name=Ms16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1840 0 1 {name=l208 lab=sp15}
C {lab_pin.sym} -20 1870 0 0 {name=l209 lab=vbd}
C {lab_pin.sym} 20 1900 0 1 {name=l210 lab=sp16}
C {lab_pin.sym} 20 1870 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1870 0 0 {name=Ms17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1840 0 1 {name=l212 lab=sp16}
C {lab_pin.sym} 400 1870 0 0 {name=l213 lab=vbd}
C {lab_pin.sym} 440 1900 0 1 {name=l214 lab=sp17}
C {lab_pin.sym} 440 1870 0 1 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1870 0 0 {name=Ms18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1840 0 1 {name=l216 lab=sp17}
C {lab_pin.sym} 820 1870 0 0 {name=l217 lab=vbd}
C {lab_pin.sym} 860 1900 0 1 {name=l218 lab=sp18}
C {lab_pin.sym} 860 1870 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1870 0 0 {name=Ms19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1840 0 1 {name=l220 lab=sp18}
C {lab_pin.sym} 1240 1870 0 0 {name=l221 lab=vbd}
C {lab_pin.sym} 1280 1900 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1280 1870 0 1 {name=l223 lab=vss}
T {MEMORY} -20 2135 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2210 0 0 {name=Mm l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2180 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} -20 2210 0 0 {name=l225 lab=mg}
C {lab_pin.sym} 20 2240 0 1 {name=l226 lab=md}
C {lab_pin.sym} 20 2210 0 1 {name=l227 lab=vdd}
T {stores the idle detector current} -60 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2210 0 0 {name=Msw l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2180 0 1 {name=l228 lab=int}
C {lab_pin.sym} 400 2210 0 0 {name=l229 lab=boost_en}
C {lab_pin.sym} 440 2240 0 1 {name=l230 lab=mg}
C {lab_pin.sym} 440 2210 0 1 {name=l231 lab=vdd}
T {closed in filter mode} 360 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2210 0 0 {name=Cm model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 2180 0 0 {name=l232 lab=mg}
C {lab_pin.sym} 840 2240 0 0 {name=l233 lab=vdd}
T {hold} 780 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2210 0 0 {name=Mmc l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2180 0 1 {name=l234 lab=md}
C {lab_pin.sym} 1240 2210 0 0 {name=l235 lab=vcp}
C {lab_pin.sym} 1280 2240 0 1 {name=l236 lab=int}
C {lab_pin.sym} 1280 2210 0 1 {name=l237 lab=vdd}
T {holds the memory drain still} 1200 2252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=Mcp l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} -20 2380 0 0 {name=l239 lab=vcp}
C {lab_pin.sym} 20 2410 0 1 {name=l240 lab=vcp}
C {lab_pin.sym} 20 2380 0 1 {name=l241 lab=vdd}
T {cascode gate, low enough for Mmc to stay saturated at 1.08 V} -60 2422 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2380 0 0 {name=Mcn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2350 0 1 {name=l242 lab=vcp}
C {lab_pin.sym} 400 2380 0 0 {name=l243 lab=vbd}
C {lab_pin.sym} 440 2410 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 440 2380 0 1 {name=l245 lab=vss}
T {INTEGRATOR AND STEERING} -20 2645 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2720 0 0 {name=Rz w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2690 0 0 {name=l246 lab=int}
C {lab_pin.sym} 0 2750 0 0 {name=l247 lab=iz}
T {zero, about 300 kohm: damps the approach at ss_cold} -60 2762 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 2720 0 0 {name=Ci model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2690 0 0 {name=l248 lab=iz}
C {lab_pin.sym} 420 2750 0 0 {name=l249 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2720 0 0 {name=Mgs l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2690 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 820 2720 0 0 {name=l251 lab=en_n}
C {lab_pin.sym} 860 2750 0 1 {name=l252 lab=gs}
C {lab_pin.sym} 860 2720 0 1 {name=l253 lab=vdd}
T {off in filter mode} 780 2762 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2720 0 0 {name=Mg l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2690 0 1 {name=l254 lab=gs}
C {lab_pin.sym} 1240 2720 0 0 {name=l255 lab=int}
C {lab_pin.sym} 1280 2750 0 1 {name=l256 lab=gn}
C {lab_pin.sym} 1280 2720 0 1 {name=l257 lab=vdd}
T {memory density, a small current at the start} 1200 2762 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2890 0 0 {name=Mgd l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2860 0 1 {name=l258 lab=gn}
C {lab_pin.sym} -20 2890 0 0 {name=l259 lab=gn}
C {lab_pin.sym} 20 2920 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 20 2890 0 1 {name=l261 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2890 0 0 {name=Mgo l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2860 0 1 {name=l262 lab=gn}
C {lab_pin.sym} 400 2890 0 0 {name=l263 lab=en_n}
C {lab_pin.sym} 440 2920 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 440 2890 0 1 {name=l265 lab=vss}
T {BOOST} -20 3155 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3230 0 0 {name=Mlim l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3200 0 1 {name=l266 lab=vdd}
C {lab_pin.sym} -20 3230 0 0 {name=l267 lab=vpb}
C {lab_pin.sym} 20 3260 0 1 {name=l268 lab=bs}
C {lab_pin.sym} 20 3230 0 1 {name=l269 lab=vdd}
T {limit, about 0.4 of the Q full scale: starts ff, 1.08 V, 85 C} -60 3272 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3230 0 0 {name=Msk l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3200 0 1 {name=l270 lab=vq}
C {lab_pin.sym} 400 3230 0 0 {name=l271 lab=gn}
C {lab_pin.sym} 440 3260 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 440 3230 0 1 {name=l273 lab=vss}
T {takes the boost back, and below full scale if needed} 360 3272 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3230 0 0 {name=Mb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3200 0 1 {name=l274 lab=bs}
C {lab_pin.sym} 820 3230 0 0 {name=l275 lab=en_n}
C {lab_pin.sym} 860 3260 0 1 {name=l276 lab=vq}
C {lab_pin.sym} 860 3230 0 1 {name=l277 lab=vdd}
T {on in test mode} 780 3272 0 0 0.15 0.15 {}
