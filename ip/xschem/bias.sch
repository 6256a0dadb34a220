v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak inversion} 130 -10 0 0 0.2 0.2 {}
T {four times mc1} 830 -10 0 0 0.2 0.2 {}
T {sets 1 uA} 1530 -10 0 0 0.2 0.2 {}
T {matches mp4} 2230 -10 0 0 0.2 0.2 {}
T {long for mirror match} 130 250 0 0 0.2 0.2 {}
T {unit copy to nb} 830 250 0 0 0.2 0.2 {}
T {unit diode} 1530 250 0 0 0.2 0.2 {}
T {copy of mc1} 2230 250 0 0 0.2 0.2 {}
T {unit diode} 130 510 0 0 0.2 0.2 {}
T {off switch, min size} 830 510 0 0 0.2 0.2 {}
T {off switch, min size} 1530 510 0 0 0.2 0.2 {}
T {off switch, min size} 2230 510 0 0 0.2 0.2 {}
T {off switch, min size} 130 770 0 0 0.2 0.2 {}
T {precharge while off} 830 770 0 0 0.2 0.2 {}
T {four units, trips early} 1530 770 0 0 0.2 0.2 {}
T {weak keeper} 2230 770 0 0 0.2 0.2 {}
T {weaker than ms3, sets st at power-up} 130 1030 0 0 0.2 0.2 {}
T {min size} 830 1030 0 0 0.2 0.2 {}
T {long, limits kick} 1530 1030 0 0 0.2 0.2 {}
T {min size switch} 2230 1030 0 0 0.2 0.2 {}
T {min size nand} 130 1290 0 0 0.2 0.2 {}
T {min size nand} 830 1290 0 0 0.2 0.2 {}
T {min size nand} 1530 1290 0 0 0.2 0.2 {}
T {min size nand} 2230 1290 0 0 0.2 0.2 {}
T {unit} 130 1550 0 0 0.2 0.2 {}
T {waits for start-up} 830 1550 0 0 0.2 0.2 {}
T {min size switch} 1530 1550 0 0 0.2 0.2 {}
T {min size discharge} 2230 1550 0 0 0.2 0.2 {}
T {about 0.3 us at 1 uA} 130 1810 0 0 0.2 0.2 {}
T {long, slow input ramp} 830 1810 0 0 0.2 0.2 {}
T {long, slow input ramp} 1530 1810 0 0 0.2 0.2 {}
T {nor, drives the wire} 2230 1810 0 0 0.2 0.2 {}
T {nor, drives the wire} 130 2070 0 0 0.2 0.2 {}
T {nor, min size} 830 2070 0 0 0.2 0.2 {}
T {nor, min size} 1530 2070 0 0 0.2 0.2 {}
T {wire estimate} 2230 2070 0 0 0.2 0.2 {}
T {wire estimate} 130 2330 0 0 0.2 0.2 {}
T {wire estimate} 830 2330 0 0 0.2 0.2 {}
T {wire estimate} 1530 2330 0 0 0.2 0.2 {}
T {wire estimate} 2230 2330 0 0 0.2 0.2 {}
T {wire estimate} 130 2590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ENH}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ENHB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ARM}
C {opin.sym} -400 -500 0 0 {name=p6 lab=NB}
C {opin.sym} -400 -480 0 0 {name=p7 lab=PB}
C {opin.sym} -400 -460 0 0 {name=p8 lab=BGOOD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MC1 ng=2 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CORE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CORE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MC2 ng=8 w=16u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=PC}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=CORE}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=RS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RC w=0.5u l=98u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 1400 -30 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 1400 30 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP3 ng=1 w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 30 0 1 {name=l11 lab=CORE}
C {lab_pin.sym} 2080 0 0 0 {name=l12 lab=PC}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 2120 0 0 1 {name=l14 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP4 ng=1 w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=PC}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MP5 ng=1 w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 680 260 0 0 {name=l20 lab=PC}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 720 260 0 1 {name=l22 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MN6 ng=1 w=1u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 230 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 1380 260 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 1420 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1420 260 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MN7 ng=2 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 230 0 1 {name=l27 lab=PB}
C {lab_pin.sym} 2080 260 0 0 {name=l28 lab=CORE}
C {lab_pin.sym} 2120 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP8 ng=1 w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=PB}
C {lab_pin.sym} -20 520 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 20 520 0 1 {name=l34 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MD1 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 550 0 1 {name=l35 lab=PC}
C {lab_pin.sym} 680 520 0 0 {name=l36 lab=ENH}
C {lab_pin.sym} 720 490 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 720 520 0 1 {name=l38 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MD4 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 550 0 1 {name=l39 lab=PB}
C {lab_pin.sym} 1380 520 0 0 {name=l40 lab=ENH}
C {lab_pin.sym} 1420 490 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1420 520 0 1 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MD2 ng=1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 490 0 1 {name=l43 lab=NB}
C {lab_pin.sym} 2080 520 0 0 {name=l44 lab=ENHB}
C {lab_pin.sym} 2120 550 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MD3 ng=1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 750 0 1 {name=l47 lab=CORE}
C {lab_pin.sym} -20 780 0 0 {name=l48 lab=ENHB}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MS1 ng=1 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 810 0 1 {name=l51 lab=ST}
C {lab_pin.sym} 680 780 0 0 {name=l52 lab=ENH}
C {lab_pin.sym} 720 750 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 720 780 0 1 {name=l54 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 780 0 0 {name=MS2 ng=1 w=4u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 750 0 1 {name=l55 lab=ST}
C {lab_pin.sym} 1380 780 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 1420 810 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1420 780 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MS3 ng=1 w=0.3u l=10u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 810 0 1 {name=l59 lab=ST}
C {lab_pin.sym} 2080 780 0 0 {name=l60 lab=STB}
C {lab_pin.sym} 2120 750 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 2120 780 0 1 {name=l62 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MS4 ng=1 w=0.3u l=20u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1070 0 1 {name=l63 lab=STB}
C {lab_pin.sym} -20 1040 0 0 {name=l64 lab=ST}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 20 1040 0 1 {name=l66 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1040 0 0 {name=MS5 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1010 0 1 {name=l67 lab=STB}
C {lab_pin.sym} 680 1040 0 0 {name=l68 lab=ST}
C {lab_pin.sym} 720 1070 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 720 1040 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1040 0 0 {name=MS6 ng=1 w=0.5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1010 0 1 {name=l71 lab=PC}
C {lab_pin.sym} 1380 1040 0 0 {name=l72 lab=ST}
C {lab_pin.sym} 1420 1070 0 1 {name=l73 lab=SK}
C {lab_pin.sym} 1420 1040 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MS7 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1010 0 1 {name=l75 lab=SK}
C {lab_pin.sym} 2080 1040 0 0 {name=l76 lab=ENH}
C {lab_pin.sym} 2120 1070 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2120 1040 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MG1 ng=1 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1330 0 1 {name=l79 lab=RST}
C {lab_pin.sym} -20 1300 0 0 {name=l80 lab=ENH}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 20 1300 0 1 {name=l82 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1300 0 0 {name=MG2 ng=1 w=0.5u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1330 0 1 {name=l83 lab=RST}
C {lab_pin.sym} 680 1300 0 0 {name=l84 lab=ARM}
C {lab_pin.sym} 720 1270 0 1 {name=l85 lab=VIN}
C {lab_pin.sym} 720 1300 0 1 {name=l86 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MG3 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1270 0 1 {name=l87 lab=RST}
C {lab_pin.sym} 1380 1300 0 0 {name=l88 lab=ENH}
C {lab_pin.sym} 1420 1330 0 1 {name=l89 lab=GX}
C {lab_pin.sym} 1420 1300 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MG4 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l91 lab=GX}
C {lab_pin.sym} 2080 1300 0 0 {name=l92 lab=ARM}
C {lab_pin.sym} 2120 1330 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MB1 ng=1 w=2u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1590 0 1 {name=l95 lab=BA}
C {lab_pin.sym} -20 1560 0 0 {name=l96 lab=PB}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=VIN}
C {lab_pin.sym} 20 1560 0 1 {name=l98 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1560 0 0 {name=MB5 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1590 0 1 {name=l99 lab=BA2}
C {lab_pin.sym} 680 1560 0 0 {name=l100 lab=ST}
C {lab_pin.sym} 720 1530 0 1 {name=l101 lab=BA}
C {lab_pin.sym} 720 1560 0 1 {name=l102 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1560 0 0 {name=MB2 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1590 0 1 {name=l103 lab=CHG}
C {lab_pin.sym} 1380 1560 0 0 {name=l104 lab=RST}
C {lab_pin.sym} 1420 1530 0 1 {name=l105 lab=BA2}
C {lab_pin.sym} 1420 1560 0 1 {name=l106 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1560 0 0 {name=MB3 ng=1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1530 0 1 {name=l107 lab=CHG}
C {lab_pin.sym} 2080 1560 0 0 {name=l108 lab=RST}
C {lab_pin.sym} 2120 1590 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2120 1560 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CB w=16u l=16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l111 lab=CHG}
C {lab_pin.sym} 0 1850 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1820 0 0 {name=MI1 ng=1 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1850 0 1 {name=l113 lab=DET}
C {lab_pin.sym} 680 1820 0 0 {name=l114 lab=CHG}
C {lab_pin.sym} 720 1790 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 720 1820 0 1 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1820 0 0 {name=MI2 ng=1 w=0.5u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1790 0 1 {name=l117 lab=DET}
C {lab_pin.sym} 1380 1820 0 0 {name=l118 lab=CHG}
C {lab_pin.sym} 1420 1850 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1420 1820 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1820 0 0 {name=MO1 ng=1 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1850 0 1 {name=l121 lab=OX}
C {lab_pin.sym} 2080 1820 0 0 {name=l122 lab=DET}
C {lab_pin.sym} 2120 1790 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 2120 1820 0 1 {name=l124 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MO2 ng=1 w=2u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 2110 0 1 {name=l125 lab=BGOOD}
C {lab_pin.sym} -20 2080 0 0 {name=l126 lab=RST}
C {lab_pin.sym} 20 2050 0 1 {name=l127 lab=OX}
C {lab_pin.sym} 20 2080 0 1 {name=l128 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2080 0 0 {name=MO3 ng=1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 2050 0 1 {name=l129 lab=BGOOD}
C {lab_pin.sym} 680 2080 0 0 {name=l130 lab=DET}
C {lab_pin.sym} 720 2110 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 720 2080 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2080 0 0 {name=MO4 ng=1 w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 2050 0 1 {name=l133 lab=BGOOD}
C {lab_pin.sym} 1380 2080 0 0 {name=l134 lab=RST}
C {lab_pin.sym} 1420 2110 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1420 2080 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=CW1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l137 lab=CORE}
C {lab_pin.sym} 2100 2110 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l139 lab=ST}
C {lab_pin.sym} 0 2370 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 2340 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 2310 0 1 {name=l141 lab=PC}
C {lab_pin.sym} 700 2370 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2340 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 2310 0 1 {name=l143 lab=BGOOD}
C {lab_pin.sym} 1400 2370 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2340 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 2310 0 1 {name=l145 lab=NB}
C {lab_pin.sym} 2100 2370 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l147 lab=PB}
C {lab_pin.sym} 0 2630 0 1 {name=l148 lab=VSS}
