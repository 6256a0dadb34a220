v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdig inverter} 130 -10 0 0 0.2 0.2 {}
T {vdig inverter} 830 -10 0 0 0.2 0.2 {}
T {strong against the pmos at vdig 1.08 V} 1530 -10 0 0 0.2 0.2 {}
T {matches men1} 2230 -10 0 0 0.2 0.2 {}
T {weak so the pull-downs win} 130 250 0 0 0.2 0.2 {}
T {weak so the pull-downs win} 830 250 0 0 0.2 0.2 {}
T {lifts the latch without vdig} 1530 250 0 0 0.2 0.2 {}
T {diode keeps mew1 off at vdig 1.08 V} 2230 250 0 0 0.2 0.2 {}
T {weak, completes the default} 130 510 0 0 0.2 0.2 {}
T {buffer for 20 fF} 830 510 0 0 0.2 0.2 {}
T {buffer for 20 fF} 1530 510 0 0 0.2 0.2 {}
T {buffer for 20 fF} 2230 510 0 0 0.2 0.2 {}
T {buffer for 20 fF} 130 770 0 0 0.2 0.2 {}
T {vdig inverter} 830 770 0 0 0.2 0.2 {}
T {vdig inverter} 1530 770 0 0 0.2 0.2 {}
T {as men1} 2230 770 0 0 0.2 0.2 {}
T {matches mtn1} 130 1030 0 0 0.2 0.2 {}
T {weak so the pull-downs win} 830 1030 0 0 0.2 0.2 {}
T {weak so the pull-downs win} 1530 1030 0 0 0.2 0.2 {}
T {as mew1} 2230 1030 0 0 0.2 0.2 {}
T {as mew2} 130 1290 0 0 0.2 0.2 {}
T {as mel} 830 1290 0 0 0.2 0.2 {}
T {buffer for 20 fF} 1530 1290 0 0 0.2 0.2 {}
T {buffer for 20 fF} 2230 1290 0 0 0.2 0.2 {}
T {buffer for 20 fF} 130 1550 0 0 0.2 0.2 {}
T {buffer for 20 fF} 830 1550 0 0 0.2 0.2 {}
T {wire estimate} 1530 1550 0 0 0.2 0.2 {}
T {wire estimate} 2230 1550 0 0 0.2 0.2 {}
T {wire estimate} 130 1810 0 0 0.2 0.2 {}
T {wire estimate} 830 1810 0 0 0.2 0.2 {}
T {wire estimate} 1530 1810 0 0 0.2 0.2 {}
T {wire estimate} 2230 1810 0 0 0.2 0.2 {}
T {wire estimate} 130 2070 0 0 0.2 0.2 {}
T {wire estimate} 830 2070 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=VDIG}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=TM}
C {opin.sym} -400 -500 0 0 {name=p6 lab=ENH}
C {opin.sym} -400 -480 0 0 {name=p7 lab=ENHB}
C {opin.sym} -400 -460 0 0 {name=p8 lab=TMH}
C {opin.sym} -400 -440 0 0 {name=p9 lab=TMHB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MEI1 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDIG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDIG}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MEI2 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MEN1 ng=1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=ENA}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MEN2 ng=1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=ENC}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MEP1 ng=1 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=ENA}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=ENC}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MEP2 ng=1 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=ENC}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=ENA}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MEW1 ng=1 w=0.3u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 290 0 1 {name=l25 lab=ENA}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=VDIG}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=END}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MEW2 ng=1 w=0.3u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l29 lab=END}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=END}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MEL ng=1 w=0.3u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=ENC}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=ENA}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MEO1 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 550 0 1 {name=l37 lab=ENH}
C {lab_pin.sym} 680 520 0 0 {name=l38 lab=ENA}
C {lab_pin.sym} 720 490 0 1 {name=l39 lab=VIN}
C {lab_pin.sym} 720 520 0 1 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MEO2 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 490 0 1 {name=l41 lab=ENH}
C {lab_pin.sym} 1380 520 0 0 {name=l42 lab=ENA}
C {lab_pin.sym} 1420 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MEO3 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 550 0 1 {name=l45 lab=ENHB}
C {lab_pin.sym} 2080 520 0 0 {name=l46 lab=ENC}
C {lab_pin.sym} 2120 490 0 1 {name=l47 lab=VIN}
C {lab_pin.sym} 2120 520 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MEO4 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=ENHB}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=ENC}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MTI1 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 810 0 1 {name=l53 lab=TMB}
C {lab_pin.sym} 680 780 0 0 {name=l54 lab=TM}
C {lab_pin.sym} 720 750 0 1 {name=l55 lab=VDIG}
C {lab_pin.sym} 720 780 0 1 {name=l56 lab=VDIG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 780 0 0 {name=MTI2 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 750 0 1 {name=l57 lab=TMB}
C {lab_pin.sym} 1380 780 0 0 {name=l58 lab=TM}
C {lab_pin.sym} 1420 810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 780 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MTN1 ng=1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 750 0 1 {name=l61 lab=TMA}
C {lab_pin.sym} 2080 780 0 0 {name=l62 lab=TM}
C {lab_pin.sym} 2120 810 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MTN2 ng=1 w=2u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=TMC}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=TMB}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1040 0 0 {name=MTP1 ng=1 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1070 0 1 {name=l69 lab=TMA}
C {lab_pin.sym} 680 1040 0 0 {name=l70 lab=TMC}
C {lab_pin.sym} 720 1010 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 720 1040 0 1 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=MTP2 ng=1 w=0.5u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1070 0 1 {name=l73 lab=TMC}
C {lab_pin.sym} 1380 1040 0 0 {name=l74 lab=TMA}
C {lab_pin.sym} 1420 1010 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1420 1040 0 1 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1040 0 0 {name=MTW1 ng=1 w=0.3u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1070 0 1 {name=l77 lab=TMA}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 lab=VDIG}
C {lab_pin.sym} 2120 1010 0 1 {name=l79 lab=TMD}
C {lab_pin.sym} 2120 1040 0 1 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MTW2 ng=1 w=0.3u l=4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=TMD}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=TMD}
C {lab_pin.sym} 20 1270 0 1 {name=l83 lab=VIN}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MTL ng=1 w=0.3u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1270 0 1 {name=l85 lab=TMC}
C {lab_pin.sym} 680 1300 0 0 {name=l86 lab=TMA}
C {lab_pin.sym} 720 1330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 720 1300 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1300 0 0 {name=MTO1 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 1330 0 1 {name=l89 lab=TMH}
C {lab_pin.sym} 1380 1300 0 0 {name=l90 lab=TMA}
C {lab_pin.sym} 1420 1270 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 1420 1300 0 1 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MTO2 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l93 lab=TMH}
C {lab_pin.sym} 2080 1300 0 0 {name=l94 lab=TMA}
C {lab_pin.sym} 2120 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MTO3 ng=1 w=1u l=0.45u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1590 0 1 {name=l97 lab=TMHB}
C {lab_pin.sym} -20 1560 0 0 {name=l98 lab=TMC}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 20 1560 0 1 {name=l100 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1560 0 0 {name=MTO4 ng=1 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 1530 0 1 {name=l101 lab=TMHB}
C {lab_pin.sym} 680 1560 0 0 {name=l102 lab=TMC}
C {lab_pin.sym} 720 1590 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1560 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1560 0 0 {name=CW1 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1530 0 1 {name=l105 lab=ENH}
C {lab_pin.sym} 1400 1590 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 1560 0 0 {name=CW2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l107 lab=ENHB}
C {lab_pin.sym} 2100 1590 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l109 lab=TMH}
C {lab_pin.sym} 0 1850 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1820 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1790 0 1 {name=l111 lab=TMHB}
C {lab_pin.sym} 700 1850 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1820 0 0 {name=CW5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1790 0 1 {name=l113 lab=ENA}
C {lab_pin.sym} 1400 1850 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 1820 0 0 {name=CW6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l115 lab=ENC}
C {lab_pin.sym} 2100 1850 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CW7 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l117 lab=TMA}
C {lab_pin.sym} 0 2110 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 2080 0 0 {name=CW8 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 2050 0 1 {name=l119 lab=TMC}
C {lab_pin.sym} 700 2110 0 1 {name=l120 lab=VSS}
