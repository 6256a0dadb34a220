v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control diode, low VGS leaves the pair its headroom} 130 -10 0 0 0.2 0.2 {}
T {half the control current to the pmos side} 830 -10 0 0 0.2 0.2 {}
T {pmos starve reference} 1530 -10 0 0 0.2 0.2 {}
T {enable inverter} 2230 -10 0 0 0.2 0.2 {}
T {holds the ring static when disabled} 830 250 0 0 0.2 0.2 {}
T {top starve, matches the bottom one} 1530 250 0 0 0.2 0.2 {}
T {bottom starve, a third of the control current} 830 510 0 0 0.2 0.2 {}
T {starved first buffer stage limits crowbar current} 1530 1550 0 0 0.2 0.2 {}
T {full-swing restore} 1530 1810 0 0 0.2 0.2 {}
T {drives prescaler and shifter} 130 2070 0 0 0.2 0.2 {}
T {wire estimate} 1530 2070 0 0 0.2 0.2 {}
T {wire estimate} 2230 2070 0 0 0.2 0.2 {}
T {wire estimate} 130 2330 0 0 0.2 0.2 {}
T {wire estimate} 830 2330 0 0 0.2 0.2 {}
T {wire estimate} 1530 2330 0 0 0.2 0.2 {}
T {wire estimate} 2230 2330 0 0 0.2 0.2 {}
T {wire estimate} 130 2590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ICTL}
C {opin.sym} -400 -520 0 0 {name=p5 lab=CK}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=8u l=2u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ICTL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ICTL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNP model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=VP}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ICTL}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=16u l=2u}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=VP}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=VP}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MEN1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.4u}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MEN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=ENB}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MSTOP model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MT1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=10.6u l=2u}
C {lab_pin.sym} 1420 290 0 1 {name=l25 lab=A1}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=VP}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 2120 290 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=A1}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=N2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=B1}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MB1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.6u l=2u}
C {lab_pin.sym} 720 490 0 1 {name=l37 lab=B1}
C {lab_pin.sym} 680 520 0 0 {name=l38 lab=ICTL}
C {lab_pin.sym} 720 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 520 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MT2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=10.6u l=2u}
C {lab_pin.sym} 1420 550 0 1 {name=l41 lab=A2}
C {lab_pin.sym} 1380 520 0 0 {name=l42 lab=VP}
C {lab_pin.sym} 1420 490 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 1420 520 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 2120 550 0 1 {name=l45 lab=N3}
C {lab_pin.sym} 2080 520 0 0 {name=l46 lab=N2}
C {lab_pin.sym} 2120 490 0 1 {name=l47 lab=A2}
C {lab_pin.sym} 2120 520 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=N3}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=N2}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=B2}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=MB2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.6u l=2u}
C {lab_pin.sym} 720 750 0 1 {name=l53 lab=B2}
C {lab_pin.sym} 680 780 0 0 {name=l54 lab=ICTL}
C {lab_pin.sym} 720 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 780 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MT3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=10.6u l=2u}
C {lab_pin.sym} 1420 810 0 1 {name=l57 lab=A3}
C {lab_pin.sym} 1380 780 0 0 {name=l58 lab=VP}
C {lab_pin.sym} 1420 750 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1420 780 0 1 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 2120 810 0 1 {name=l61 lab=N4}
C {lab_pin.sym} 2080 780 0 0 {name=l62 lab=N3}
C {lab_pin.sym} 2120 750 0 1 {name=l63 lab=A3}
C {lab_pin.sym} 2120 780 0 1 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=N4}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=N3}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=B3}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1040 0 0 {name=MB3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.6u l=2u}
C {lab_pin.sym} 720 1010 0 1 {name=l69 lab=B3}
C {lab_pin.sym} 680 1040 0 0 {name=l70 lab=ICTL}
C {lab_pin.sym} 720 1070 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 720 1040 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=MT4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=10.6u l=2u}
C {lab_pin.sym} 1420 1070 0 1 {name=l73 lab=A4}
C {lab_pin.sym} 1380 1040 0 0 {name=l74 lab=VP}
C {lab_pin.sym} 1420 1010 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1420 1040 0 1 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 2120 1070 0 1 {name=l77 lab=N5}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 lab=N4}
C {lab_pin.sym} 2120 1010 0 1 {name=l79 lab=A4}
C {lab_pin.sym} 2120 1040 0 1 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=N5}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=N4}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=B4}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MB4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.6u l=2u}
C {lab_pin.sym} 720 1270 0 1 {name=l85 lab=B4}
C {lab_pin.sym} 680 1300 0 0 {name=l86 lab=ICTL}
C {lab_pin.sym} 720 1330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 720 1300 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1300 0 0 {name=MT5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=10.6u l=2u}
C {lab_pin.sym} 1420 1330 0 1 {name=l89 lab=A5}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 lab=VP}
C {lab_pin.sym} 1420 1270 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 1420 1300 0 1 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 2120 1330 0 1 {name=l93 lab=N1}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 lab=N5}
C {lab_pin.sym} 2120 1270 0 1 {name=l95 lab=A5}
C {lab_pin.sym} 2120 1300 0 1 {name=l96 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=N1}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=N5}
C {lab_pin.sym} 20 1590 0 1 {name=l99 lab=B5}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1560 0 0 {name=MB5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.6u l=2u}
C {lab_pin.sym} 720 1530 0 1 {name=l101 lab=B5}
C {lab_pin.sym} 680 1560 0 0 {name=l102 lab=ICTL}
C {lab_pin.sym} 720 1590 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1560 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1560 0 0 {name=MT6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=10.6u l=2u}
C {lab_pin.sym} 1420 1590 0 1 {name=l105 lab=A6}
C {lab_pin.sym} 1380 1560 0 0 {name=l106 lab=VP}
C {lab_pin.sym} 1420 1530 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 1420 1560 0 1 {name=l108 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1560 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 2120 1590 0 1 {name=l109 lab=BUF}
C {lab_pin.sym} 2080 1560 0 0 {name=l110 lab=N3}
C {lab_pin.sym} 2120 1530 0 1 {name=l111 lab=A6}
C {lab_pin.sym} 2120 1560 0 1 {name=l112 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MN6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 20 1790 0 1 {name=l113 lab=BUF}
C {lab_pin.sym} -20 1820 0 0 {name=l114 lab=N3}
C {lab_pin.sym} 20 1850 0 1 {name=l115 lab=B6}
C {lab_pin.sym} 20 1820 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1820 0 0 {name=MB6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.6u l=2u}
C {lab_pin.sym} 720 1790 0 1 {name=l117 lab=B6}
C {lab_pin.sym} 680 1820 0 0 {name=l118 lab=ICTL}
C {lab_pin.sym} 720 1850 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 720 1820 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1820 0 0 {name=MP7 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.6u l=0.4u}
C {lab_pin.sym} 1420 1850 0 1 {name=l121 lab=CKB}
C {lab_pin.sym} 1380 1820 0 0 {name=l122 lab=BUF}
C {lab_pin.sym} 1420 1790 0 1 {name=l123 lab=VIN}
C {lab_pin.sym} 1420 1820 0 1 {name=l124 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1820 0 0 {name=MN7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 2120 1790 0 1 {name=l125 lab=CKB}
C {lab_pin.sym} 2080 1820 0 0 {name=l126 lab=BUF}
C {lab_pin.sym} 2120 1850 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1820 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.4u}
C {lab_pin.sym} 20 2110 0 1 {name=l129 lab=CK}
C {lab_pin.sym} -20 2080 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 20 2050 0 1 {name=l131 lab=VIN}
C {lab_pin.sym} 20 2080 0 1 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2080 0 0 {name=MN8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 720 2050 0 1 {name=l133 lab=CK}
C {lab_pin.sym} 680 2080 0 0 {name=l134 lab=CKB}
C {lab_pin.sym} 720 2110 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 720 2080 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2080 0 0 {name=CW1 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1400 2050 0 1 {name=l137 lab=N1}
C {lab_pin.sym} 1400 2110 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=CW2 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 2100 2050 0 1 {name=l139 lab=N2}
C {lab_pin.sym} 2100 2110 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CW3 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 0 2310 0 1 {name=l141 lab=N3}
C {lab_pin.sym} 0 2370 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 2340 0 0 {name=CW4 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 700 2310 0 1 {name=l143 lab=N4}
C {lab_pin.sym} 700 2370 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2340 0 0 {name=CW5 model=cparasitic spiceprefix=X C=1f}
C {lab_pin.sym} 1400 2310 0 1 {name=l145 lab=N5}
C {lab_pin.sym} 1400 2370 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2340 0 0 {name=CW6 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 2100 2310 0 1 {name=l147 lab=CK}
C {lab_pin.sym} 2100 2370 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CW7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2570 0 1 {name=l149 lab=ICTL}
C {lab_pin.sym} 0 2630 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MBOFF model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {lab_pin.sym} 2820 -30 0 1 {name=lboff1 lab=BUF}
C {lab_pin.sym} 2780 0 0 0 {name=lboff2 lab=ENB}
C {lab_pin.sym} 2820 30 0 1 {name=lboff3 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=lboff4 lab=VSS}
T {buffer held low when disabled, no crowbar} 2930 -10 0 0 0.2 0.2 {}
