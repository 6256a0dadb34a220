v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias pass gates} 830 -10 0 0 0.2 0.2 {}
T {parks every source off} 2230 -10 0 0 0.2 0.2 {}
T {parks every sink off} 1530 250 0 0 0.2 0.2 {}
T {tail, 11 units} 2230 250 0 0 0.2 0.2 {}
T {240 um2 for offset, bulk at tail for headroom} 130 510 0 0 0.2 0.2 {}
T {matches m1} 830 510 0 0 0.2 0.2 {}
T {low vdsat lets vg reach 0.3 V} 1530 510 0 0 0.2 0.2 {}
T {sink, ratio 5} 2230 510 0 0 0.2 0.2 {}
T {low gm/id for matching} 130 770 0 0 0.2 0.2 {}
T {half of mn2 saves 3 uA} 830 770 0 0 0.2 0.2 {}
T {source, ratio 10 after the half} 2230 770 0 0 0.2 0.2 {}
T {boost tail, 9 units} 1530 1030 0 0 0.2 0.2 {}
T {small for a fast comparator} 2230 1030 0 0 0.2 0.2 {}
T {5 uA against 4.5 uA trips near 15 mV} 2230 1290 0 0 0.2 0.2 {}
T {holds a near 0.4 V so the loads stay saturated} 830 1550 0 0 0.2 0.2 {}
T {turns the clamps off} 2230 1550 0 0 0.2 0.2 {}
T {limits the sink boost to 240 uA} 130 2070 0 0 0.2 0.2 {}
T {limits the source boost to 240 uA} 2230 2330 0 0 0.2 0.2 {}
T {wire estimate} 830 2590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=NB}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=PB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=FB}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=ARM}
C {opin.sym} -400 -460 0 0 {name=p8 lab=VG}
C {hv_inv.sym} 0 0 0 0 {name=xarm  }
C {lab_pin.sym} 150 -20 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 150 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -150 -20 0 0 {name=l3 lab=ARM}
C {lab_pin.sym} 150 20 0 1 {name=l4 lab=ARMB}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPBP w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=PBL}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ARMB}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MPBN w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ARM}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=PBL}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPBU w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=PBL}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ARM}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNBN w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=NB}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ARM}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=NBL}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MNBP w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=NBL}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=ARMB}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MNBD w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 230 0 1 {name=l25 lab=NBL}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=ARMB}
C {lab_pin.sym} 1420 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MT w=2u l=2u m=11 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l29 lab=T}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=PBL}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M1 w=240u l=1u ng=24 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=D1}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=FB}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=T}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=M2 w=240u l=1u ng=24 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 550 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 680 520 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 720 490 0 1 {name=l39 lab=T}
C {lab_pin.sym} 720 520 0 1 {name=l40 lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MN1 w=20u l=5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 490 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 1380 520 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 1420 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MON w=20u l=5u m=5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 490 0 1 {name=l45 lab=VG}
C {lab_pin.sym} 2080 520 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 2120 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN2 w=8u l=8u m=2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=D2}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=MN3 w=8u l=8u m=1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 750 0 1 {name=l53 lab=P3}
C {lab_pin.sym} 680 780 0 0 {name=l54 lab=D2}
C {lab_pin.sym} 720 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 780 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MP3 w=12u l=3u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 810 0 1 {name=l57 lab=P3}
C {lab_pin.sym} 1380 780 0 0 {name=l58 lab=P3}
C {lab_pin.sym} 1420 750 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1420 780 0 1 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MOP w=12u l=3u m=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 810 0 1 {name=l61 lab=VG}
C {lab_pin.sym} 2080 780 0 0 {name=l62 lab=P3}
C {lab_pin.sym} 2120 750 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 2120 780 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MD1D w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=D1}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=ARMB}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1040 0 0 {name=MP3U w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1070 0 1 {name=l69 lab=P3}
C {lab_pin.sym} 680 1040 0 0 {name=l70 lab=ARM}
C {lab_pin.sym} 720 1010 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 720 1040 0 1 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=MTB w=2u l=2u m=9 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1070 0 1 {name=l73 lab=TB}
C {lab_pin.sym} 1380 1040 0 0 {name=l74 lab=PBL}
C {lab_pin.sym} 1420 1010 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1420 1040 0 1 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MQB1 w=32u l=0.5u ng=2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1070 0 1 {name=l77 lab=A}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 lab=FB}
C {lab_pin.sym} 2120 1010 0 1 {name=l79 lab=TB}
C {lab_pin.sym} 2120 1040 0 1 {name=l80 lab=TB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MQB2 w=32u l=0.5u ng=2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=B}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=VREF}
C {lab_pin.sym} 20 1270 0 1 {name=l83 lab=TB}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=TB}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1300 0 0 {name=MLDS w=2u l=2u m=2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1330 0 1 {name=l85 lab=LD}
C {lab_pin.sym} 680 1300 0 0 {name=l86 lab=PBL}
C {lab_pin.sym} 720 1270 0 1 {name=l87 lab=VIN}
C {lab_pin.sym} 720 1300 0 1 {name=l88 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MLDD w=2u l=8u m=2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1270 0 1 {name=l89 lab=LD}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 lab=LD}
C {lab_pin.sym} 1420 1330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1420 1300 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MLA w=2u l=8u m=5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l93 lab=A}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 lab=LD}
C {lab_pin.sym} 2120 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MLB w=2u l=8u m=5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=B}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=LD}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1560 0 0 {name=MCA w=0.3u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1530 0 1 {name=l101 lab=VIN}
C {lab_pin.sym} 680 1560 0 0 {name=l102 lab=TB}
C {lab_pin.sym} 720 1590 0 1 {name=l103 lab=A}
C {lab_pin.sym} 720 1560 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1560 0 0 {name=MCB w=0.3u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1530 0 1 {name=l105 lab=VIN}
C {lab_pin.sym} 1380 1560 0 0 {name=l106 lab=TB}
C {lab_pin.sym} 1420 1590 0 1 {name=l107 lab=B}
C {lab_pin.sym} 1420 1560 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1560 0 0 {name=MTBD w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l109 lab=TB}
C {lab_pin.sym} 2080 1560 0 0 {name=l110 lab=ARMB}
C {lab_pin.sym} 2120 1590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 1560 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MAD w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1790 0 1 {name=l113 lab=A}
C {lab_pin.sym} -20 1820 0 0 {name=l114 lab=ARMB}
C {lab_pin.sym} 20 1850 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1820 0 0 {name=MBD w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1790 0 1 {name=l117 lab=B}
C {lab_pin.sym} 680 1820 0 0 {name=l118 lab=ARMB}
C {lab_pin.sym} 720 1850 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 720 1820 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1820 0 0 {name=MLNS w=2u l=2u m=1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1850 0 1 {name=l121 lab=LN}
C {lab_pin.sym} 1380 1820 0 0 {name=l122 lab=PBL}
C {lab_pin.sym} 1420 1790 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 1420 1820 0 1 {name=l124 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=MLND w=1u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1790 0 1 {name=l125 lab=LN}
C {lab_pin.sym} 2080 1820 0 0 {name=l126 lab=LN}
C {lab_pin.sym} 2120 1850 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1820 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MCN w=1u l=0.5u m=240 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 2050 0 1 {name=l129 lab=YN}
C {lab_pin.sym} -20 2080 0 0 {name=l130 lab=LN}
C {lab_pin.sym} 20 2110 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l132 lab=VSS}
C {hv_inv.sym} 700 2080 0 0 {name=xia  }
C {lab_pin.sym} 850 2060 0 1 {name=l133 lab=VIN}
C {lab_pin.sym} 850 2080 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 550 2060 0 0 {name=l135 lab=A}
C {lab_pin.sym} 850 2100 0 1 {name=l136 lab=AB}
C {hv_inv.sym} 1400 2080 0 0 {name=xiab  }
C {lab_pin.sym} 1550 2060 0 1 {name=l137 lab=VIN}
C {lab_pin.sym} 1550 2080 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1250 2060 0 0 {name=l139 lab=AB}
C {lab_pin.sym} 1550 2100 0 1 {name=l140 lab=GN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2080 0 0 {name=MBN w=10u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 2050 0 1 {name=l141 lab=VG}
C {lab_pin.sym} 2080 2080 0 0 {name=l142 lab=GN}
C {lab_pin.sym} 2120 2110 0 1 {name=l143 lab=YN}
C {lab_pin.sym} 2120 2080 0 1 {name=l144 lab=VSS}
C {hv_inv.sym} 0 2340 0 0 {name=xib  }
C {lab_pin.sym} 150 2320 0 1 {name=l145 lab=VIN}
C {lab_pin.sym} 150 2340 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} -150 2320 0 0 {name=l147 lab=B}
C {lab_pin.sym} 150 2360 0 1 {name=l148 lab=E}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2340 0 0 {name=MLPS w=1u l=2u m=1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 2310 0 1 {name=l149 lab=LP}
C {lab_pin.sym} 680 2340 0 0 {name=l150 lab=NBL}
C {lab_pin.sym} 720 2370 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 720 2340 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2340 0 0 {name=MLPD w=1u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 2370 0 1 {name=l153 lab=LP}
C {lab_pin.sym} 1380 2340 0 0 {name=l154 lab=LP}
C {lab_pin.sym} 1420 2310 0 1 {name=l155 lab=VIN}
C {lab_pin.sym} 1420 2340 0 1 {name=l156 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2340 0 0 {name=MCP w=1u l=0.4u m=240 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 2370 0 1 {name=l157 lab=YP}
C {lab_pin.sym} 2080 2340 0 0 {name=l158 lab=LP}
C {lab_pin.sym} 2120 2310 0 1 {name=l159 lab=VIN}
C {lab_pin.sym} 2120 2340 0 1 {name=l160 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MBP w=20u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 2630 0 1 {name=l161 lab=VG}
C {lab_pin.sym} -20 2600 0 0 {name=l162 lab=E}
C {lab_pin.sym} 20 2570 0 1 {name=l163 lab=YP}
C {lab_pin.sym} 20 2600 0 1 {name=l164 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 700 2600 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 2570 0 1 {name=l165 lab=VG}
C {lab_pin.sym} 700 2630 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2600 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 2570 0 1 {name=l167 lab=D1}
C {lab_pin.sym} 1400 2630 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2600 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l169 lab=D2}
C {lab_pin.sym} 2100 2630 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l171 lab=P3}
C {lab_pin.sym} 0 2890 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 2860 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 2830 0 1 {name=l173 lab=A}
C {lab_pin.sym} 700 2890 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2860 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 2830 0 1 {name=l175 lab=B}
C {lab_pin.sym} 1400 2890 0 1 {name=l176 lab=VSS}
