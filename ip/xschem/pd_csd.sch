v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set pulse, off in hold-high} 1530 250 0 0 0.2 0.2 {}
T {reset pulse, off in hold-low} 1530 510 0 0 0.2 0.2 {}
T {release pulse width} 830 2330 0 0 0.2 0.2 {}
T {drives 10 fF} 1530 2590 0 0 0.2 0.2 {}
T {drives 10 fF} 2230 2590 0 0 0.2 0.2 {}
T {drives 10 fF} 130 2850 0 0 0.2 0.2 {}
T {drives 10 fF} 830 2850 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=RUN}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=QR}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=TCR}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=QF}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=TCF}
C {opin.sym} -400 -460 0 0 {name=p8 lab=Q}
C {opin.sym} -400 -440 0 0 {name=p9 lab=QB}
C {opin.sym} -400 -420 0 0 {name=p10 lab=HOLDR}
C {opin.sym} -400 -400 0 0 {name=p11 lab=HOLDF}
C {opin.sym} -400 -380 0 0 {name=p12 lab=PRE}
C {hv_inv.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 150 -20 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 150 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -150 -20 0 0 {name=l3 lab=RUN}
C {lab_pin.sym} 150 20 0 1 {name=l4 lab=runb}
C {hv_inv.sym} 700 0 0 0 {name=x2}
C {lab_pin.sym} 850 -20 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 850 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 550 -20 0 0 {name=l7 lab=TCR}
C {lab_pin.sym} 850 20 0 1 {name=l8 lab=tcrb}
C {hv_inv.sym} 1400 0 0 0 {name=x3}
C {lab_pin.sym} 1550 -20 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 1550 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1250 -20 0 0 {name=l11 lab=TCF}
C {lab_pin.sym} 1550 20 0 1 {name=l12 lab=tcfb}
C {hv_inv.sym} 2100 0 0 0 {name=x4}
C {lab_pin.sym} 2250 -20 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 2250 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1950 -20 0 0 {name=l15 lab=QR}
C {lab_pin.sym} 2250 20 0 1 {name=l16 lab=setd1}
C {hv_inv.sym} 0 260 0 0 {name=x5}
C {lab_pin.sym} 150 240 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 150 260 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -150 240 0 0 {name=l19 lab=setd1}
C {lab_pin.sym} 150 280 0 1 {name=l20 lab=setd2}
C {hv_inv.sym} 700 260 0 0 {name=x6}
C {lab_pin.sym} 850 240 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 850 260 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 550 240 0 0 {name=l23 lab=setd2}
C {lab_pin.sym} 850 280 0 1 {name=l24 lab=setd3}
C {hv_nand3.sym} 1400 260 0 0 {name=x7}
C {lab_pin.sym} 1550 240 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1550 260 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1250 240 0 0 {name=l27 lab=QR}
C {lab_pin.sym} 1250 260 0 0 {name=l28 lab=setd3}
C {lab_pin.sym} 1250 280 0 0 {name=l29 lab=highb}
C {lab_pin.sym} 1550 280 0 1 {name=l30 lab=setb}
C {hv_inv.sym} 2100 260 0 0 {name=x8}
C {lab_pin.sym} 2250 240 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 2250 260 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1950 240 0 0 {name=l33 lab=QF}
C {lab_pin.sym} 2250 280 0 1 {name=l34 lab=resetd1}
C {hv_inv.sym} 0 520 0 0 {name=x9}
C {lab_pin.sym} 150 500 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 150 520 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -150 500 0 0 {name=l37 lab=resetd1}
C {lab_pin.sym} 150 540 0 1 {name=l38 lab=resetd2}
C {hv_inv.sym} 700 520 0 0 {name=x10}
C {lab_pin.sym} 850 500 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 850 520 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 550 500 0 0 {name=l41 lab=resetd2}
C {lab_pin.sym} 850 540 0 1 {name=l42 lab=resetd3}
C {hv_nand3.sym} 1400 520 0 0 {name=x11}
C {lab_pin.sym} 1550 500 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 1550 520 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1250 500 0 0 {name=l45 lab=QF}
C {lab_pin.sym} 1250 520 0 0 {name=l46 lab=resetd3}
C {lab_pin.sym} 1250 540 0 0 {name=l47 lab=lowb}
C {lab_pin.sym} 1550 540 0 1 {name=l48 lab=resetb}
C {hv_nand2.sym} 2100 520 0 0 {name=x12}
C {lab_pin.sym} 2250 500 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 2250 520 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1950 500 0 0 {name=l51 lab=setb}
C {lab_pin.sym} 1950 520 0 0 {name=l52 lab=latchb}
C {lab_pin.sym} 2250 540 0 1 {name=l53 lab=latch}
C {hv_nand3.sym} 0 780 0 0 {name=x13}
C {lab_pin.sym} 150 760 0 1 {name=l54 lab=VIN}
C {lab_pin.sym} 150 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -150 760 0 0 {name=l56 lab=resetb}
C {lab_pin.sym} -150 780 0 0 {name=l57 lab=preb}
C {lab_pin.sym} -150 800 0 0 {name=l58 lab=latch}
C {lab_pin.sym} 150 800 0 1 {name=l59 lab=latchb}
C {hv_nand2.sym} 700 780 0 0 {name=x14}
C {lab_pin.sym} 850 760 0 1 {name=l60 lab=VIN}
C {lab_pin.sym} 850 780 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 550 760 0 0 {name=l62 lab=latch}
C {lab_pin.sym} 550 780 0 0 {name=l63 lab=lowb}
C {lab_pin.sym} 850 800 0 1 {name=l64 lab=uph}
C {hv_nand2.sym} 1400 780 0 0 {name=x15}
C {lab_pin.sym} 1550 760 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 1550 780 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1250 760 0 0 {name=l67 lab=highb}
C {lab_pin.sym} 1250 780 0 0 {name=l68 lab=uph}
C {lab_pin.sym} 1550 800 0 1 {name=l69 lab=dhigh}
C {hv_dffsr.sym} 2100 780 0 0 {name=x16}
C {lab_pin.sym} 2250 730 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 2250 750 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1950 730 0 0 {name=l72 lab=dhigh}
C {lab_pin.sym} 1950 750 0 0 {name=l73 lab=QR}
C {lab_pin.sym} 1950 770 0 0 {name=l74 lab=runb}
C {lab_pin.sym} 1950 790 0 0 {name=l75 lab=RUN}
C {lab_pin.sym} 1950 810 0 0 {name=l76 lab=relf}
C {lab_pin.sym} 1950 830 0 0 {name=l77 lab=relfb}
C {lab_pin.sym} 2250 770 0 1 {name=l78 lab=high}
C {lab_pin.sym} 2250 790 0 1 {name=l79 lab=highb}
C {hv_nand2.sym} 0 1040 0 0 {name=x17}
C {lab_pin.sym} 150 1020 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 150 1040 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} -150 1020 0 0 {name=l82 lab=latchb}
C {lab_pin.sym} -150 1040 0 0 {name=l83 lab=highb}
C {lab_pin.sym} 150 1060 0 1 {name=l84 lab=downl}
C {hv_nand2.sym} 700 1040 0 0 {name=x18}
C {lab_pin.sym} 850 1020 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 850 1040 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 550 1020 0 0 {name=l87 lab=lowb}
C {lab_pin.sym} 550 1040 0 0 {name=l88 lab=downl}
C {lab_pin.sym} 850 1060 0 1 {name=l89 lab=dlow}
C {hv_nor2.sym} 1400 1040 0 0 {name=x19}
C {lab_pin.sym} 1550 1020 0 1 {name=l90 lab=VIN}
C {lab_pin.sym} 1550 1040 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1250 1020 0 0 {name=l92 lab=runb}
C {lab_pin.sym} 1250 1040 0 0 {name=l93 lab=relr}
C {lab_pin.sym} 1550 1060 0 1 {name=l94 lab=clrlowb}
C {hv_inv.sym} 2100 1040 0 0 {name=x20}
C {lab_pin.sym} 2250 1020 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 2250 1040 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1950 1020 0 0 {name=l97 lab=clrlowb}
C {lab_pin.sym} 2250 1060 0 1 {name=l98 lab=clrlow}
C {hv_dffr.sym} 0 1300 0 0 {name=x21}
C {lab_pin.sym} 150 1270 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 150 1290 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} -150 1270 0 0 {name=l101 lab=dlow}
C {lab_pin.sym} -150 1290 0 0 {name=l102 lab=QF}
C {lab_pin.sym} -150 1310 0 0 {name=l103 lab=clrlow}
C {lab_pin.sym} -150 1330 0 0 {name=l104 lab=clrlowb}
C {lab_pin.sym} 150 1310 0 1 {name=l105 lab=low}
C {lab_pin.sym} 150 1330 0 1 {name=l106 lab=lowb}
C {hv_nor3.sym} 700 1300 0 0 {name=x22}
C {lab_pin.sym} 850 1280 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 850 1300 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 550 1280 0 0 {name=l109 lab=highb}
C {lab_pin.sym} 550 1300 0 0 {name=l110 lab=latch}
C {lab_pin.sym} 550 1320 0 0 {name=l111 lab=tcrb}
C {lab_pin.sym} 850 1320 0 1 {name=l112 lab=ddropr}
C {hv_nor2.sym} 1400 1300 0 0 {name=x23}
C {lab_pin.sym} 1550 1280 0 1 {name=l113 lab=VIN}
C {lab_pin.sym} 1550 1300 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1250 1280 0 0 {name=l115 lab=QR}
C {lab_pin.sym} 1250 1300 0 0 {name=l116 lab=runb}
C {lab_pin.sym} 1550 1320 0 1 {name=l117 lab=clrdropr_b}
C {hv_inv.sym} 2100 1300 0 0 {name=x24}
C {lab_pin.sym} 2250 1280 0 1 {name=l118 lab=VIN}
C {lab_pin.sym} 2250 1300 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1950 1280 0 0 {name=l120 lab=clrdropr_b}
C {lab_pin.sym} 2250 1320 0 1 {name=l121 lab=clrdropr}
C {hv_dffr.sym} 0 1560 0 0 {name=x25}
C {lab_pin.sym} 150 1530 0 1 {name=l122 lab=VIN}
C {lab_pin.sym} 150 1550 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -150 1530 0 0 {name=l124 lab=ddropr}
C {lab_pin.sym} -150 1550 0 0 {name=l125 lab=QF}
C {lab_pin.sym} -150 1570 0 0 {name=l126 lab=clrdropr}
C {lab_pin.sym} -150 1590 0 0 {name=l127 lab=clrdropr_b}
C {lab_pin.sym} 150 1570 0 1 {name=l128 lab=dropr}
C {lab_pin.sym} 150 1590 0 1 {name=l129 lab=droprb}
C {hv_nor3.sym} 700 1560 0 0 {name=x26}
C {lab_pin.sym} 850 1540 0 1 {name=l130 lab=VIN}
C {lab_pin.sym} 850 1560 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 550 1540 0 0 {name=l132 lab=lowb}
C {lab_pin.sym} 550 1560 0 0 {name=l133 lab=latchb}
C {lab_pin.sym} 550 1580 0 0 {name=l134 lab=tcfb}
C {lab_pin.sym} 850 1580 0 1 {name=l135 lab=ddropf}
C {hv_nor2.sym} 1400 1560 0 0 {name=x27}
C {lab_pin.sym} 1550 1540 0 1 {name=l136 lab=VIN}
C {lab_pin.sym} 1550 1560 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1250 1540 0 0 {name=l138 lab=QF}
C {lab_pin.sym} 1250 1560 0 0 {name=l139 lab=runb}
C {lab_pin.sym} 1550 1580 0 1 {name=l140 lab=clrdropf_b}
C {hv_inv.sym} 2100 1560 0 0 {name=x28}
C {lab_pin.sym} 2250 1540 0 1 {name=l141 lab=VIN}
C {lab_pin.sym} 2250 1560 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1950 1540 0 0 {name=l143 lab=clrdropf_b}
C {lab_pin.sym} 2250 1580 0 1 {name=l144 lab=clrdropf}
C {hv_dffr.sym} 0 1820 0 0 {name=x29}
C {lab_pin.sym} 150 1790 0 1 {name=l145 lab=VIN}
C {lab_pin.sym} 150 1810 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} -150 1790 0 0 {name=l147 lab=ddropf}
C {lab_pin.sym} -150 1810 0 0 {name=l148 lab=QR}
C {lab_pin.sym} -150 1830 0 0 {name=l149 lab=clrdropf}
C {lab_pin.sym} -150 1850 0 0 {name=l150 lab=clrdropf_b}
C {lab_pin.sym} 150 1830 0 1 {name=l151 lab=dropf}
C {lab_pin.sym} 150 1850 0 1 {name=l152 lab=dropfb}
C {hv_nor2.sym} 700 1820 0 0 {name=x30}
C {lab_pin.sym} 850 1800 0 1 {name=l153 lab=VIN}
C {lab_pin.sym} 850 1820 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 550 1800 0 0 {name=l155 lab=highb}
C {lab_pin.sym} 550 1820 0 0 {name=l156 lab=dropr}
C {lab_pin.sym} 850 1840 0 1 {name=l157 lab=HOLDR}
C {hv_nor2.sym} 1400 1820 0 0 {name=x31}
C {lab_pin.sym} 1550 1800 0 1 {name=l158 lab=VIN}
C {lab_pin.sym} 1550 1820 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1250 1800 0 0 {name=l160 lab=lowb}
C {lab_pin.sym} 1250 1820 0 0 {name=l161 lab=dropf}
C {lab_pin.sym} 1550 1840 0 1 {name=l162 lab=HOLDF}
C {hv_nor3.sym} 2100 1820 0 0 {name=x32}
C {lab_pin.sym} 2250 1800 0 1 {name=l163 lab=VIN}
C {lab_pin.sym} 2250 1820 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1950 1800 0 0 {name=l165 lab=highb}
C {lab_pin.sym} 1950 1820 0 0 {name=l166 lab=latch}
C {lab_pin.sym} 1950 1840 0 0 {name=l167 lab=TCR}
C {lab_pin.sym} 2250 1840 0 1 {name=l168 lab=drelf}
C {hv_nor3.sym} 0 2080 0 0 {name=x33}
C {lab_pin.sym} 150 2060 0 1 {name=l169 lab=VIN}
C {lab_pin.sym} 150 2080 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} -150 2060 0 0 {name=l171 lab=lowb}
C {lab_pin.sym} -150 2080 0 0 {name=l172 lab=latchb}
C {lab_pin.sym} -150 2100 0 0 {name=l173 lab=TCF}
C {lab_pin.sym} 150 2100 0 1 {name=l174 lab=drelr}
C {hv_dffr.sym} 700 2080 0 0 {name=x34}
C {lab_pin.sym} 850 2050 0 1 {name=l175 lab=VIN}
C {lab_pin.sym} 850 2070 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 550 2050 0 0 {name=l177 lab=drelf}
C {lab_pin.sym} 550 2070 0 0 {name=l178 lab=QF}
C {lab_pin.sym} 550 2090 0 0 {name=l179 lab=pred}
C {lab_pin.sym} 550 2110 0 0 {name=l180 lab=predb}
C {lab_pin.sym} 850 2090 0 1 {name=l181 lab=relf}
C {lab_pin.sym} 850 2110 0 1 {name=l182 lab=relfb}
C {hv_dffr.sym} 1400 2080 0 0 {name=x35}
C {lab_pin.sym} 1550 2050 0 1 {name=l183 lab=VIN}
C {lab_pin.sym} 1550 2070 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1250 2050 0 0 {name=l185 lab=drelr}
C {lab_pin.sym} 1250 2070 0 0 {name=l186 lab=QR}
C {lab_pin.sym} 1250 2090 0 0 {name=l187 lab=pred}
C {lab_pin.sym} 1250 2110 0 0 {name=l188 lab=predb}
C {lab_pin.sym} 1550 2090 0 1 {name=l189 lab=relr}
C {lab_pin.sym} 1550 2110 0 1 {name=l190 lab=relrb}
C {hv_nor3.sym} 2100 2080 0 0 {name=x36}
C {lab_pin.sym} 2250 2060 0 1 {name=l191 lab=VIN}
C {lab_pin.sym} 2250 2080 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1950 2060 0 0 {name=l193 lab=runb}
C {lab_pin.sym} 1950 2080 0 0 {name=l194 lab=relr}
C {lab_pin.sym} 1950 2100 0 0 {name=l195 lab=relf}
C {lab_pin.sym} 2250 2100 0 1 {name=l196 lab=preb}
C {hv_inv.sym} 0 2340 0 0 {name=x37}
C {lab_pin.sym} 150 2320 0 1 {name=l197 lab=VIN}
C {lab_pin.sym} 150 2340 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} -150 2320 0 0 {name=l199 lab=preb}
C {lab_pin.sym} 150 2360 0 1 {name=l200 lab=PRE}
C {hv_inv.sym} 700 2340 0 0 {name=x38}
C {lab_pin.sym} 850 2320 0 1 {name=l201 lab=VIN}
C {lab_pin.sym} 850 2340 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 550 2320 0 0 {name=l203 lab=PRE}
C {lab_pin.sym} 850 2360 0 1 {name=l204 lab=pred1}
C {hv_inv.sym} 1400 2340 0 0 {name=x39}
C {lab_pin.sym} 1550 2320 0 1 {name=l205 lab=VIN}
C {lab_pin.sym} 1550 2340 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1250 2320 0 0 {name=l207 lab=pred1}
C {lab_pin.sym} 1550 2360 0 1 {name=l208 lab=pred2}
C {hv_inv.sym} 2100 2340 0 0 {name=x40}
C {lab_pin.sym} 2250 2320 0 1 {name=l209 lab=VIN}
C {lab_pin.sym} 2250 2340 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1950 2320 0 0 {name=l211 lab=pred2}
C {lab_pin.sym} 2250 2360 0 1 {name=l212 lab=predb}
C {hv_inv.sym} 0 2600 0 0 {name=x41}
C {lab_pin.sym} 150 2580 0 1 {name=l213 lab=VIN}
C {lab_pin.sym} 150 2600 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} -150 2580 0 0 {name=l215 lab=predb}
C {lab_pin.sym} 150 2620 0 1 {name=l216 lab=pred}
C {hv_aoi31.sym} 700 2600 0 0 {name=x42}
C {lab_pin.sym} 850 2570 0 1 {name=l217 lab=VIN}
C {lab_pin.sym} 850 2590 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 550 2570 0 0 {name=l219 lab=latch}
C {lab_pin.sym} 550 2590 0 0 {name=l220 lab=lowb}
C {lab_pin.sym} 550 2610 0 0 {name=l221 lab=relrb}
C {lab_pin.sym} 550 2630 0 0 {name=l222 lab=high}
C {lab_pin.sym} 850 2610 0 1 {name=l223 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2600 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.8u l=0.4u}
C {lab_pin.sym} 1420 2630 0 1 {name=l224 lab=Q}
C {lab_pin.sym} 1380 2600 0 0 {name=l225 lab=outb}
C {lab_pin.sym} 1420 2570 0 1 {name=l226 lab=VIN}
C {lab_pin.sym} 1420 2600 0 1 {name=l227 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 2120 2570 0 1 {name=l228 lab=Q}
C {lab_pin.sym} 2080 2600 0 0 {name=l229 lab=outb}
C {lab_pin.sym} 2120 2630 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2120 2600 0 1 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.8u l=0.4u}
C {lab_pin.sym} 20 2890 0 1 {name=l232 lab=QB}
C {lab_pin.sym} -20 2860 0 0 {name=l233 lab=Q}
C {lab_pin.sym} 20 2830 0 1 {name=l234 lab=VIN}
C {lab_pin.sym} 20 2860 0 1 {name=l235 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2860 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 720 2830 0 1 {name=l236 lab=QB}
C {lab_pin.sym} 680 2860 0 0 {name=l237 lab=Q}
C {lab_pin.sym} 720 2890 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 720 2860 0 1 {name=l239 lab=VSS}
