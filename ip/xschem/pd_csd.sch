v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {hv_inv.sym} 0 0 0 0 {name=x1  }
C {lab_pin.sym} 150.0 -20.0 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 150.0 0.0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -150.0 -20.0 0 0 {name=l3 lab=RUN}
C {lab_pin.sym} 150.0 20.0 0 1 {name=l4 lab=runb}
C {hv_inv.sym} 700 0 0 0 {name=x2  }
C {lab_pin.sym} 850.0 -20.0 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 850.0 0.0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 550.0 -20.0 0 0 {name=l7 lab=TCR}
C {lab_pin.sym} 850.0 20.0 0 1 {name=l8 lab=tcrb}
C {hv_inv.sym} 1400 0 0 0 {name=x3  }
C {lab_pin.sym} 1550.0 -20.0 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 1550.0 0.0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1250.0 -20.0 0 0 {name=l11 lab=TCF}
C {lab_pin.sym} 1550.0 20.0 0 1 {name=l12 lab=tcfb}
C {hv_inv.sym} 2100 0 0 0 {name=x4  }
C {lab_pin.sym} 2250.0 -20.0 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 2250.0 0.0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1950.0 -20.0 0 0 {name=l15 lab=QR}
C {lab_pin.sym} 2250.0 20.0 0 1 {name=l16 lab=setd1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP9 w=0.3u l=3u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l17 lab=setd2}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l18 lab=setd1}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l20 lab=VIN}
T {long, sets the pulse width} 130 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MN10 w=0.3u l=3u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 230.0 0 1 {name=l21 lab=setd2}
C {lab_pin.sym} 680.0 260.0 0 0 {name=l22 lab=setd1}
C {lab_pin.sym} 720.0 290.0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720.0 260.0 0 1 {name=l24 lab=VSS}
C {hv_inv.sym} 1400 260 0 0 {name=x6  }
C {lab_pin.sym} 1550.0 240.0 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1550.0 260.0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1250.0 240.0 0 0 {name=l27 lab=setd2}
C {lab_pin.sym} 1550.0 280.0 0 1 {name=l28 lab=setd3}
C {hv_nand3.sym} 2100 260 0 0 {name=x7  }
C {lab_pin.sym} 2250.0 240.0 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 2250.0 260.0 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1950.0 240.0 0 0 {name=l31 lab=QR}
C {lab_pin.sym} 1950.0 260.0 0 0 {name=l32 lab=setd3}
C {lab_pin.sym} 1950.0 280.0 0 0 {name=l33 lab=highb}
C {lab_pin.sym} 2250.0 280.0 0 1 {name=l34 lab=setb}
T {set pulse, off in hold-high} 2230 250 0 0 0.2 0.2 {}
C {hv_inv.sym} 0 520 0 0 {name=x8  }
C {lab_pin.sym} 150.0 500.0 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 150.0 520.0 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -150.0 500.0 0 0 {name=l37 lab=QF}
C {lab_pin.sym} 150.0 540.0 0 1 {name=l38 lab=resetd1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MP11 w=0.3u l=3u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 550.0 0 1 {name=l39 lab=resetd2}
C {lab_pin.sym} 680.0 520.0 0 0 {name=l40 lab=resetd1}
C {lab_pin.sym} 720.0 490.0 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 720.0 520.0 0 1 {name=l42 lab=VIN}
T {long, sets the pulse width} 830 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MN12 w=0.3u l=3u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 490.0 0 1 {name=l43 lab=resetd2}
C {lab_pin.sym} 1380.0 520.0 0 0 {name=l44 lab=resetd1}
C {lab_pin.sym} 1420.0 550.0 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1420.0 520.0 0 1 {name=l46 lab=VSS}
C {hv_inv.sym} 2100 520 0 0 {name=x10  }
C {lab_pin.sym} 2250.0 500.0 0 1 {name=l47 lab=VIN}
C {lab_pin.sym} 2250.0 520.0 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1950.0 500.0 0 0 {name=l49 lab=resetd2}
C {lab_pin.sym} 2250.0 540.0 0 1 {name=l50 lab=resetd3}
C {hv_nand3.sym} 0 780 0 0 {name=x11  }
C {lab_pin.sym} 150.0 760.0 0 1 {name=l51 lab=VIN}
C {lab_pin.sym} 150.0 780.0 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -150.0 760.0 0 0 {name=l53 lab=QF}
C {lab_pin.sym} -150.0 780.0 0 0 {name=l54 lab=resetd3}
C {lab_pin.sym} -150.0 800.0 0 0 {name=l55 lab=lowb}
C {lab_pin.sym} 150.0 800.0 0 1 {name=l56 lab=resetb}
T {reset pulse, off in hold-low} 130 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MP13 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 810.0 0 1 {name=l57 lab=latch}
C {lab_pin.sym} 680.0 780.0 0 0 {name=l58 lab=setb}
C {lab_pin.sym} 720.0 750.0 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 720.0 780.0 0 1 {name=l60 lab=VIN}
T {latch, drives five gates} 830 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MP14 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 810.0 0 1 {name=l61 lab=latch}
C {lab_pin.sym} 1380.0 780.0 0 0 {name=l62 lab=latchb}
C {lab_pin.sym} 1420.0 750.0 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 1420.0 780.0 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MP15 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 810.0 0 1 {name=l65 lab=latch}
C {lab_pin.sym} 2080.0 780.0 0 0 {name=l66 lab=relb}
C {lab_pin.sym} 2120.0 750.0 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 2120.0 780.0 0 1 {name=l68 lab=VIN}
T {set on release, q restarts high} 2230 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN16 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l69 lab=latch}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l70 lab=setb}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l71 lab=ls1}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l72 lab=VSS}
T {series stack, wider} 130 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1040 0 0 {name=MN17 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1010.0 0 1 {name=l73 lab=ls1}
C {lab_pin.sym} 680.0 1040.0 0 0 {name=l74 lab=latchb}
C {lab_pin.sym} 720.0 1070.0 0 1 {name=l75 lab=ls2}
C {lab_pin.sym} 720.0 1040.0 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1040 0 0 {name=MN18 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 1010.0 0 1 {name=l77 lab=ls2}
C {lab_pin.sym} 1380.0 1040.0 0 0 {name=l78 lab=relb}
C {lab_pin.sym} 1420.0 1070.0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1420.0 1040.0 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MP19 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 1070.0 0 1 {name=l81 lab=latchb}
C {lab_pin.sym} 2080.0 1040.0 0 0 {name=l82 lab=resetb}
C {lab_pin.sym} 2120.0 1010.0 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 2120.0 1040.0 0 1 {name=l84 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MP20 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l85 lab=latchb}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l86 lab=RUN}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l87 lab=VIN}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l88 lab=VIN}
T {clear while off, first qf releases} 130 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1300 0 0 {name=MP21 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1330.0 0 1 {name=l89 lab=latchb}
C {lab_pin.sym} 680.0 1300.0 0 0 {name=l90 lab=latch}
C {lab_pin.sym} 720.0 1270.0 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 720.0 1300.0 0 1 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MN22 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 1270.0 0 1 {name=l93 lab=latchb}
C {lab_pin.sym} 1380.0 1300.0 0 0 {name=l94 lab=resetb}
C {lab_pin.sym} 1420.0 1330.0 0 1 {name=l95 lab=lr1}
C {lab_pin.sym} 1420.0 1300.0 0 1 {name=l96 lab=VSS}
T {series stack, wider} 1530 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MN23 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 1270.0 0 1 {name=l97 lab=lr1}
C {lab_pin.sym} 2080.0 1300.0 0 0 {name=l98 lab=RUN}
C {lab_pin.sym} 2120.0 1330.0 0 1 {name=l99 lab=lr2}
C {lab_pin.sym} 2120.0 1300.0 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MN24 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l101 lab=lr2}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l102 lab=latch}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l104 lab=VSS}
C {hv_nand2.sym} 700 1560 0 0 {name=x14  }
C {lab_pin.sym} 850.0 1540.0 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 850.0 1560.0 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 550.0 1540.0 0 0 {name=l107 lab=latch}
C {lab_pin.sym} 550.0 1560.0 0 0 {name=l108 lab=lowb}
C {lab_pin.sym} 850.0 1580.0 0 1 {name=l109 lab=uph}
C {hv_nand2.sym} 1400 1560 0 0 {name=x15  }
C {lab_pin.sym} 1550.0 1540.0 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 1550.0 1560.0 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1250.0 1540.0 0 0 {name=l112 lab=highb}
C {lab_pin.sym} 1250.0 1560.0 0 0 {name=l113 lab=uph}
C {lab_pin.sym} 1550.0 1580.0 0 1 {name=l114 lab=dhigh}
C {hv_dffsr.sym} 2100 1560 0 0 {name=x16  }
C {lab_pin.sym} 2250.0 1510.0 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 2250.0 1530.0 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1950.0 1510.0 0 0 {name=l117 lab=dhigh}
C {lab_pin.sym} 1950.0 1530.0 0 0 {name=l118 lab=QR}
C {lab_pin.sym} 1950.0 1550.0 0 0 {name=l119 lab=runb}
C {lab_pin.sym} 1950.0 1570.0 0 0 {name=l120 lab=RUN}
C {lab_pin.sym} 1950.0 1590.0 0 0 {name=l121 lab=relf}
C {lab_pin.sym} 1950.0 1610.0 0 0 {name=l122 lab=relfb}
C {lab_pin.sym} 2250.0 1550.0 0 1 {name=l123 lab=high}
C {lab_pin.sym} 2250.0 1570.0 0 1 {name=l124 lab=highb}
C {hv_nand2.sym} 0 1820 0 0 {name=x17  }
C {lab_pin.sym} 150.0 1800.0 0 1 {name=l125 lab=VIN}
C {lab_pin.sym} 150.0 1820.0 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} -150.0 1800.0 0 0 {name=l127 lab=latchb}
C {lab_pin.sym} -150.0 1820.0 0 0 {name=l128 lab=highb}
C {lab_pin.sym} 150.0 1840.0 0 1 {name=l129 lab=downl}
C {hv_nand2.sym} 700 1820 0 0 {name=x18  }
C {lab_pin.sym} 850.0 1800.0 0 1 {name=l130 lab=VIN}
C {lab_pin.sym} 850.0 1820.0 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 550.0 1800.0 0 0 {name=l132 lab=lowb}
C {lab_pin.sym} 550.0 1820.0 0 0 {name=l133 lab=downl}
C {lab_pin.sym} 850.0 1840.0 0 1 {name=l134 lab=dlow}
C {hv_nor2.sym} 1400 1820 0 0 {name=x19  }
C {lab_pin.sym} 1550.0 1800.0 0 1 {name=l135 lab=VIN}
C {lab_pin.sym} 1550.0 1820.0 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1250.0 1800.0 0 0 {name=l137 lab=runb}
C {lab_pin.sym} 1250.0 1820.0 0 0 {name=l138 lab=relr}
C {lab_pin.sym} 1550.0 1840.0 0 1 {name=l139 lab=clrlowb}
C {hv_inv.sym} 2100 1820 0 0 {name=x20  }
C {lab_pin.sym} 2250.0 1800.0 0 1 {name=l140 lab=VIN}
C {lab_pin.sym} 2250.0 1820.0 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1950.0 1800.0 0 0 {name=l142 lab=clrlowb}
C {lab_pin.sym} 2250.0 1840.0 0 1 {name=l143 lab=clrlow}
C {hv_dffr.sym} 0 2080 0 0 {name=x21  }
C {lab_pin.sym} 150.0 2050.0 0 1 {name=l144 lab=VIN}
C {lab_pin.sym} 150.0 2070.0 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} -150.0 2050.0 0 0 {name=l146 lab=dlow}
C {lab_pin.sym} -150.0 2070.0 0 0 {name=l147 lab=QF}
C {lab_pin.sym} -150.0 2090.0 0 0 {name=l148 lab=clrlow}
C {lab_pin.sym} -150.0 2110.0 0 0 {name=l149 lab=clrlowb}
C {lab_pin.sym} 150.0 2090.0 0 1 {name=l150 lab=low}
C {lab_pin.sym} 150.0 2110.0 0 1 {name=l151 lab=lowb}
C {hv_nor3.sym} 700 2080 0 0 {name=x22  }
C {lab_pin.sym} 850.0 2060.0 0 1 {name=l152 lab=VIN}
C {lab_pin.sym} 850.0 2080.0 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 550.0 2060.0 0 0 {name=l154 lab=highb}
C {lab_pin.sym} 550.0 2080.0 0 0 {name=l155 lab=latch}
C {lab_pin.sym} 550.0 2100.0 0 0 {name=l156 lab=tcrb}
C {lab_pin.sym} 850.0 2100.0 0 1 {name=l157 lab=ddropr}
C {hv_nor2.sym} 1400 2080 0 0 {name=x23  }
C {lab_pin.sym} 1550.0 2060.0 0 1 {name=l158 lab=VIN}
C {lab_pin.sym} 1550.0 2080.0 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1250.0 2060.0 0 0 {name=l160 lab=QR}
C {lab_pin.sym} 1250.0 2080.0 0 0 {name=l161 lab=runb}
C {lab_pin.sym} 1550.0 2100.0 0 1 {name=l162 lab=clrdropr_b}
C {hv_inv.sym} 2100 2080 0 0 {name=x24  }
C {lab_pin.sym} 2250.0 2060.0 0 1 {name=l163 lab=VIN}
C {lab_pin.sym} 2250.0 2080.0 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 1950.0 2060.0 0 0 {name=l165 lab=clrdropr_b}
C {lab_pin.sym} 2250.0 2100.0 0 1 {name=l166 lab=clrdropr}
C {hv_dffr.sym} 0 2340 0 0 {name=x25  }
C {lab_pin.sym} 150.0 2310.0 0 1 {name=l167 lab=VIN}
C {lab_pin.sym} 150.0 2330.0 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} -150.0 2310.0 0 0 {name=l169 lab=ddropr}
C {lab_pin.sym} -150.0 2330.0 0 0 {name=l170 lab=QF}
C {lab_pin.sym} -150.0 2350.0 0 0 {name=l171 lab=clrdropr}
C {lab_pin.sym} -150.0 2370.0 0 0 {name=l172 lab=clrdropr_b}
C {lab_pin.sym} 150.0 2350.0 0 1 {name=l173 lab=dropr}
C {lab_pin.sym} 150.0 2370.0 0 1 {name=l174 lab=droprb}
C {hv_nor3.sym} 700 2340 0 0 {name=x26  }
C {lab_pin.sym} 850.0 2320.0 0 1 {name=l175 lab=VIN}
C {lab_pin.sym} 850.0 2340.0 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 550.0 2320.0 0 0 {name=l177 lab=lowb}
C {lab_pin.sym} 550.0 2340.0 0 0 {name=l178 lab=latchb}
C {lab_pin.sym} 550.0 2360.0 0 0 {name=l179 lab=tcfb}
C {lab_pin.sym} 850.0 2360.0 0 1 {name=l180 lab=ddropf}
C {hv_nor2.sym} 1400 2340 0 0 {name=x27  }
C {lab_pin.sym} 1550.0 2320.0 0 1 {name=l181 lab=VIN}
C {lab_pin.sym} 1550.0 2340.0 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1250.0 2320.0 0 0 {name=l183 lab=QF}
C {lab_pin.sym} 1250.0 2340.0 0 0 {name=l184 lab=runb}
C {lab_pin.sym} 1550.0 2360.0 0 1 {name=l185 lab=clrdropf_b}
C {hv_inv.sym} 2100 2340 0 0 {name=x28  }
C {lab_pin.sym} 2250.0 2320.0 0 1 {name=l186 lab=VIN}
C {lab_pin.sym} 2250.0 2340.0 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1950.0 2320.0 0 0 {name=l188 lab=clrdropf_b}
C {lab_pin.sym} 2250.0 2360.0 0 1 {name=l189 lab=clrdropf}
C {hv_dffr.sym} 0 2600 0 0 {name=x29  }
C {lab_pin.sym} 150.0 2570.0 0 1 {name=l190 lab=VIN}
C {lab_pin.sym} 150.0 2590.0 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} -150.0 2570.0 0 0 {name=l192 lab=ddropf}
C {lab_pin.sym} -150.0 2590.0 0 0 {name=l193 lab=QR}
C {lab_pin.sym} -150.0 2610.0 0 0 {name=l194 lab=clrdropf}
C {lab_pin.sym} -150.0 2630.0 0 0 {name=l195 lab=clrdropf_b}
C {lab_pin.sym} 150.0 2610.0 0 1 {name=l196 lab=dropf}
C {lab_pin.sym} 150.0 2630.0 0 1 {name=l197 lab=dropfb}
C {hv_nor2.sym} 700 2600 0 0 {name=x30  }
C {lab_pin.sym} 850.0 2580.0 0 1 {name=l198 lab=VIN}
C {lab_pin.sym} 850.0 2600.0 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 550.0 2580.0 0 0 {name=l200 lab=highb}
C {lab_pin.sym} 550.0 2600.0 0 0 {name=l201 lab=dropr}
C {lab_pin.sym} 850.0 2620.0 0 1 {name=l202 lab=HOLDR}
C {hv_nor2.sym} 1400 2600 0 0 {name=x31  }
C {lab_pin.sym} 1550.0 2580.0 0 1 {name=l203 lab=VIN}
C {lab_pin.sym} 1550.0 2600.0 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 1250.0 2580.0 0 0 {name=l205 lab=lowb}
C {lab_pin.sym} 1250.0 2600.0 0 0 {name=l206 lab=dropf}
C {lab_pin.sym} 1550.0 2620.0 0 1 {name=l207 lab=HOLDF}
C {hv_nor3.sym} 2100 2600 0 0 {name=x32  }
C {lab_pin.sym} 2250.0 2580.0 0 1 {name=l208 lab=VIN}
C {lab_pin.sym} 2250.0 2600.0 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1950.0 2580.0 0 0 {name=l210 lab=highb}
C {lab_pin.sym} 1950.0 2600.0 0 0 {name=l211 lab=latch}
C {lab_pin.sym} 1950.0 2620.0 0 0 {name=l212 lab=TCR}
C {lab_pin.sym} 2250.0 2620.0 0 1 {name=l213 lab=drelf}
C {hv_nor3.sym} 0 2860 0 0 {name=x33  }
C {lab_pin.sym} 150.0 2840.0 0 1 {name=l214 lab=VIN}
C {lab_pin.sym} 150.0 2860.0 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} -150.0 2840.0 0 0 {name=l216 lab=lowb}
C {lab_pin.sym} -150.0 2860.0 0 0 {name=l217 lab=latchb}
C {lab_pin.sym} -150.0 2880.0 0 0 {name=l218 lab=TCF}
C {lab_pin.sym} 150.0 2880.0 0 1 {name=l219 lab=drelr}
C {hv_dffr.sym} 700 2860 0 0 {name=x34  }
C {lab_pin.sym} 850.0 2830.0 0 1 {name=l220 lab=VIN}
C {lab_pin.sym} 850.0 2850.0 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 550.0 2830.0 0 0 {name=l222 lab=drelf}
C {lab_pin.sym} 550.0 2850.0 0 0 {name=l223 lab=QF}
C {lab_pin.sym} 550.0 2870.0 0 0 {name=l224 lab=pred}
C {lab_pin.sym} 550.0 2890.0 0 0 {name=l225 lab=predb}
C {lab_pin.sym} 850.0 2870.0 0 1 {name=l226 lab=relf}
C {lab_pin.sym} 850.0 2890.0 0 1 {name=l227 lab=relfb}
C {hv_dffr.sym} 1400 2860 0 0 {name=x35  }
C {lab_pin.sym} 1550.0 2830.0 0 1 {name=l228 lab=VIN}
C {lab_pin.sym} 1550.0 2850.0 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1250.0 2830.0 0 0 {name=l230 lab=drelr}
C {lab_pin.sym} 1250.0 2850.0 0 0 {name=l231 lab=QR}
C {lab_pin.sym} 1250.0 2870.0 0 0 {name=l232 lab=pred}
C {lab_pin.sym} 1250.0 2890.0 0 0 {name=l233 lab=predb}
C {lab_pin.sym} 1550.0 2870.0 0 1 {name=l234 lab=relr}
C {lab_pin.sym} 1550.0 2890.0 0 1 {name=l235 lab=relrb}
C {hv_nor3.sym} 2100 2860 0 0 {name=x36  }
C {lab_pin.sym} 2250.0 2840.0 0 1 {name=l236 lab=VIN}
C {lab_pin.sym} 2250.0 2860.0 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1950.0 2840.0 0 0 {name=l238 lab=runb}
C {lab_pin.sym} 1950.0 2860.0 0 0 {name=l239 lab=relr}
C {lab_pin.sym} 1950.0 2880.0 0 0 {name=l240 lab=relf}
C {lab_pin.sym} 2250.0 2880.0 0 1 {name=l241 lab=preb}
C {hv_nor2.sym} 0 3120 0 0 {name=x43  }
C {lab_pin.sym} 150.0 3100.0 0 1 {name=l242 lab=VIN}
C {lab_pin.sym} 150.0 3120.0 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} -150.0 3100.0 0 0 {name=l244 lab=relr}
C {lab_pin.sym} -150.0 3120.0 0 0 {name=l245 lab=relf}
C {lab_pin.sym} 150.0 3140.0 0 1 {name=l246 lab=relb}
C {hv_inv.sym} 700 3120 0 0 {name=x37  }
C {lab_pin.sym} 850.0 3100.0 0 1 {name=l247 lab=VIN}
C {lab_pin.sym} 850.0 3120.0 0 1 {name=l248 lab=VSS}
C {lab_pin.sym} 550.0 3100.0 0 0 {name=l249 lab=preb}
C {lab_pin.sym} 850.0 3140.0 0 1 {name=l250 lab=PRE}
C {hv_inv.sym} 1400 3120 0 0 {name=x38  }
C {lab_pin.sym} 1550.0 3100.0 0 1 {name=l251 lab=VIN}
C {lab_pin.sym} 1550.0 3120.0 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 1250.0 3100.0 0 0 {name=l253 lab=PRE}
C {lab_pin.sym} 1550.0 3140.0 0 1 {name=l254 lab=pred1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3120 0 0 {name=MP5 w=0.3u l=3u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 3150.0 0 1 {name=l255 lab=pred2}
C {lab_pin.sym} 2080.0 3120.0 0 0 {name=l256 lab=pred1}
C {lab_pin.sym} 2120.0 3090.0 0 1 {name=l257 lab=VIN}
C {lab_pin.sym} 2120.0 3120.0 0 1 {name=l258 lab=VIN}
T {long, release pulse outlasts the preset edges} 2230 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3380 0 0 {name=MN6 w=0.3u l=3u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 3350.0 0 1 {name=l259 lab=pred2}
C {lab_pin.sym} -20.0 3380.0 0 0 {name=l260 lab=pred1}
C {lab_pin.sym} 20.0 3410.0 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 20.0 3380.0 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3380 0 0 {name=MP7 w=0.3u l=3u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 3410.0 0 1 {name=l263 lab=pred3}
C {lab_pin.sym} 680.0 3380.0 0 0 {name=l264 lab=pred2}
C {lab_pin.sym} 720.0 3350.0 0 1 {name=l265 lab=VIN}
C {lab_pin.sym} 720.0 3380.0 0 1 {name=l266 lab=VIN}
T {long} 830 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3380 0 0 {name=MN8 w=0.3u l=3u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 3350.0 0 1 {name=l267 lab=pred3}
C {lab_pin.sym} 1380.0 3380.0 0 0 {name=l268 lab=pred2}
C {lab_pin.sym} 1420.0 3410.0 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 1420.0 3380.0 0 1 {name=l270 lab=VSS}
C {hv_inv.sym} 2100 3380 0 0 {name=x39  }
C {lab_pin.sym} 2250.0 3360.0 0 1 {name=l271 lab=VIN}
C {lab_pin.sym} 2250.0 3380.0 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 1950.0 3360.0 0 0 {name=l273 lab=pred3}
C {lab_pin.sym} 2250.0 3400.0 0 1 {name=l274 lab=pred4}
C {hv_inv.sym} 0 3640 0 0 {name=x40  }
C {lab_pin.sym} 150.0 3620.0 0 1 {name=l275 lab=VIN}
C {lab_pin.sym} 150.0 3640.0 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} -150.0 3620.0 0 0 {name=l277 lab=pred4}
C {lab_pin.sym} 150.0 3660.0 0 1 {name=l278 lab=predb}
C {hv_inv.sym} 700 3640 0 0 {name=x41  }
C {lab_pin.sym} 850.0 3620.0 0 1 {name=l279 lab=VIN}
C {lab_pin.sym} 850.0 3640.0 0 1 {name=l280 lab=VSS}
C {lab_pin.sym} 550.0 3620.0 0 0 {name=l281 lab=predb}
C {lab_pin.sym} 850.0 3660.0 0 1 {name=l282 lab=pred}
C {hv_aoi31.sym} 1400 3640 0 0 {name=x42  }
C {lab_pin.sym} 1550.0 3610.0 0 1 {name=l283 lab=VIN}
C {lab_pin.sym} 1550.0 3630.0 0 1 {name=l284 lab=VSS}
C {lab_pin.sym} 1250.0 3610.0 0 0 {name=l285 lab=latch}
C {lab_pin.sym} 1250.0 3630.0 0 0 {name=l286 lab=lowb}
C {lab_pin.sym} 1250.0 3650.0 0 0 {name=l287 lab=relrb}
C {lab_pin.sym} 1250.0 3670.0 0 0 {name=l288 lab=high}
C {lab_pin.sym} 1550.0 3650.0 0 1 {name=l289 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3640 0 0 {name=MP1 w=0.8u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 3670.0 0 1 {name=l290 lab=Q}
C {lab_pin.sym} 2080.0 3640.0 0 0 {name=l291 lab=outb}
C {lab_pin.sym} 2120.0 3610.0 0 1 {name=l292 lab=VIN}
C {lab_pin.sym} 2120.0 3640.0 0 1 {name=l293 lab=VIN}
T {drives 10 fF} 2230 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=MN2 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 3870.0 0 1 {name=l294 lab=Q}
C {lab_pin.sym} -20.0 3900.0 0 0 {name=l295 lab=outb}
C {lab_pin.sym} 20.0 3930.0 0 1 {name=l296 lab=VSS}
C {lab_pin.sym} 20.0 3900.0 0 1 {name=l297 lab=VSS}
T {drives 10 fF} 130 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3900 0 0 {name=MP3 w=0.8u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 3930.0 0 1 {name=l298 lab=QB}
C {lab_pin.sym} 680.0 3900.0 0 0 {name=l299 lab=Q}
C {lab_pin.sym} 720.0 3870.0 0 1 {name=l300 lab=VIN}
C {lab_pin.sym} 720.0 3900.0 0 1 {name=l301 lab=VIN}
T {drives 10 fF} 830 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3900 0 0 {name=MN4 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 3870.0 0 1 {name=l302 lab=QB}
C {lab_pin.sym} 1380.0 3900.0 0 0 {name=l303 lab=Q}
C {lab_pin.sym} 1420.0 3930.0 0 1 {name=l304 lab=VSS}
C {lab_pin.sym} 1420.0 3900.0 0 1 {name=l305 lab=VSS}
T {drives 10 fF} 1530 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3900 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 3870.0 0 1 {name=l306 lab=Q}
C {lab_pin.sym} 2100.0 3930.0 0 1 {name=l307 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4160 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 4130.0 0 1 {name=l308 lab=QB}
C {lab_pin.sym} 0.0 4190.0 0 1 {name=l309 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 4160 0 0 {name=CW3 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 4130.0 0 1 {name=l310 lab=PRE}
C {lab_pin.sym} 700.0 4190.0 0 1 {name=l311 lab=VSS}
T {both prescalers} 830 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 4160 0 0 {name=CW4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400.0 4130.0 0 1 {name=l312 lab=HOLDR}
C {lab_pin.sym} 1400.0 4190.0 0 1 {name=l313 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 4160 0 0 {name=CW5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 4130.0 0 1 {name=l314 lab=HOLDF}
C {lab_pin.sym} 2100.0 4190.0 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4420 0 0 {name=CW6 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 4390.0 0 1 {name=l316 lab=latch}
C {lab_pin.sym} 0.0 4450.0 0 1 {name=l317 lab=VSS}
