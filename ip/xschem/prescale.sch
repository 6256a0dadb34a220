v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=PRE}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=HALF}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=HOLD}
C {opin.sym} -400 -480 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -460 0 0 {name=p8 lab=TC}
T {clock buffer and preset} -150 -110 0 0 0.4 0.4 {}
C {hv_inv.sym} 0 0 0 0 {name=x1  }
C {lab_pin.sym} 150.0 -20.0 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 150.0 0.0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -150.0 -20.0 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 150.0 20.0 0 1 {name=l4 lab=ckb}
T {minimum, the only load on CK} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 w=0.6u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 30.0 0 1 {name=l5 lab=cki}
C {lab_pin.sym} 680.0 0.0 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 720.0 -30.0 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 720.0 0.0 0 1 {name=l8 lab=VIN}
T {drives the clocked gates of bit 0} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN1 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 -30.0 0 1 {name=l9 lab=cki}
C {lab_pin.sym} 1380.0 0.0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1420.0 30.0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420.0 0.0 0 1 {name=l12 lab=VSS}
T {minimum, as fast as the PMOS} 1530 -10 0 0 0.2 0.2 {}
C {hv_inv.sym} 2100 0 0 0 {name=x2  }
C {lab_pin.sym} 2250.0 -20.0 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 2250.0 0.0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1950.0 -20.0 0 0 {name=l15 lab=PRE}
C {lab_pin.sym} 2250.0 20.0 0 1 {name=l16 lab=preb}
T {minimum, static in operation} 2230 -10 0 0 0.2 0.2 {}
T {bit 0} -150 310 0 0 0.4 0.4 {}
T {PRE cuts the precharge of charge0, so that bit 0 is preset with cki at either level and counts no edge at the release.} -150 355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 465 0 0 {name=MP2 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 495.0 0 1 {name=l17 lab=master0_p1}
C {lab_pin.sym} -20.0 465.0 0 0 {name=l18 lab=count0b}
C {lab_pin.sym} 20.0 435.0 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20.0 465.0 0 1 {name=l20 lab=VIN}
T {three in series, wider} 130 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 465 0 0 {name=MP3 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 495.0 0 1 {name=l21 lab=master0_p0}
C {lab_pin.sym} 680.0 465.0 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} 720.0 435.0 0 1 {name=l23 lab=master0_p1}
C {lab_pin.sym} 720.0 465.0 0 1 {name=l24 lab=VIN}
T {three in series, wider} 830 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 465 0 0 {name=MP4 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 495.0 0 1 {name=l25 lab=master0_p0}
C {lab_pin.sym} 1380.0 465.0 0 0 {name=l26 lab=TC}
C {lab_pin.sym} 1420.0 435.0 0 1 {name=l27 lab=master0_p1}
C {lab_pin.sym} 1420.0 465.0 0 1 {name=l28 lab=VIN}
T {three in series, wider} 1530 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 465 0 0 {name=MP5 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 495.0 0 1 {name=l29 lab=master0}
C {lab_pin.sym} 2080.0 465.0 0 0 {name=l30 lab=cki}
C {lab_pin.sym} 2120.0 435.0 0 1 {name=l31 lab=master0_p0}
C {lab_pin.sym} 2120.0 465.0 0 1 {name=l32 lab=VIN}
T {three in series, wider} 2230 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 725 0 0 {name=MN2 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 695.0 0 1 {name=l33 lab=master0}
C {lab_pin.sym} -20.0 725.0 0 0 {name=l34 lab=count0b}
C {lab_pin.sym} 20.0 755.0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20.0 725.0 0 1 {name=l36 lab=VSS}
T {minimum} 130 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 725 0 0 {name=MN3 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 695.0 0 1 {name=l37 lab=master0}
C {lab_pin.sym} 680.0 725.0 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 720.0 755.0 0 1 {name=l39 lab=master0_n0}
C {lab_pin.sym} 720.0 725.0 0 1 {name=l40 lab=VSS}
T {minimum, static in the hold} 830 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 725 0 0 {name=MN4 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 695.0 0 1 {name=l41 lab=master0_n0}
C {lab_pin.sym} 1380.0 725.0 0 0 {name=l42 lab=TC}
C {lab_pin.sym} 1420.0 755.0 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420.0 725.0 0 1 {name=l44 lab=VSS}
T {minimum, static in the hold} 1530 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 725 0 0 {name=MP6 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 755.0 0 1 {name=l45 lab=charge0_p0}
C {lab_pin.sym} 2080.0 725.0 0 0 {name=l46 lab=PRE}
C {lab_pin.sym} 2120.0 695.0 0 1 {name=l47 lab=VIN}
C {lab_pin.sym} 2120.0 725.0 0 1 {name=l48 lab=VIN}
T {series pair, wider} 2230 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 985 0 0 {name=MP7 w=0.5u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1015.0 0 1 {name=l49 lab=charge0}
C {lab_pin.sym} -20.0 985.0 0 0 {name=l50 lab=cki}
C {lab_pin.sym} 20.0 955.0 0 1 {name=l51 lab=charge0_p0}
C {lab_pin.sym} 20.0 985.0 0 1 {name=l52 lab=VIN}
T {series pair, wider} 130 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 985 0 0 {name=MN5 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 955.0 0 1 {name=l53 lab=charge0}
C {lab_pin.sym} 680.0 985.0 0 0 {name=l54 lab=master0}
C {lab_pin.sym} 720.0 1015.0 0 1 {name=l55 lab=charge0_n0}
C {lab_pin.sym} 720.0 985.0 0 1 {name=l56 lab=VSS}
T {series pair, wider} 830 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 985 0 0 {name=MN6 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 955.0 0 1 {name=l57 lab=charge0_n0}
C {lab_pin.sym} 1380.0 985.0 0 0 {name=l58 lab=cki}
C {lab_pin.sym} 1420.0 1015.0 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420.0 985.0 0 1 {name=l60 lab=VSS}
T {series pair, wider} 1530 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 985 0 0 {name=MN7 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 955.0 0 1 {name=l61 lab=charge0}
C {lab_pin.sym} 2080.0 985.0 0 0 {name=l62 lab=PRE}
C {lab_pin.sym} 2120.0 1015.0 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120.0 985.0 0 1 {name=l64 lab=VSS}
T {minimum, static preset} 2230 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1245 0 0 {name=MP8 w=0.6u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1275.0 0 1 {name=l65 lab=count0b}
C {lab_pin.sym} -20.0 1245.0 0 0 {name=l66 lab=charge0}
C {lab_pin.sym} 20.0 1215.0 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 20.0 1245.0 0 1 {name=l68 lab=VIN}
T {sharp edges, clocks bit 1} 130 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1245 0 0 {name=MN8 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1215.0 0 1 {name=l69 lab=count0b}
C {lab_pin.sym} 680.0 1245.0 0 0 {name=l70 lab=cki}
C {lab_pin.sym} 720.0 1275.0 0 1 {name=l71 lab=count0b_n0}
C {lab_pin.sym} 720.0 1245.0 0 1 {name=l72 lab=VSS}
T {sharp edges, clocks bit 1} 830 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1245 0 0 {name=MN9 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 1215.0 0 1 {name=l73 lab=count0b_n0}
C {lab_pin.sym} 1380.0 1245.0 0 0 {name=l74 lab=charge0}
C {lab_pin.sym} 1420.0 1275.0 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1420.0 1245.0 0 1 {name=l76 lab=VSS}
T {sharp edges, clocks bit 1} 1530 1235 0 0 0.2 0.2 {}
T {bit 1} -150 1555 0 0 0.4 0.4 {}
T {Bits 1 to 3 keep their state as gate charge while their clock stands still, for at most about 1 us in a hold.} -150 1600 0 0 0.25 0.25 {}
T {At fast_hot the worst node, count3 high in a hold, leaks about 70 pA from 4.5 fF (16 mV/us), so a drop of 0.6 V would take about 40 us.} -150 1645 0 0 0.25 0.25 {}
T {Their preset is static because it acts while their clock is high, which the preset of the bit below ensures.} -150 1690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MP9 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1830.0 0 1 {name=l77 lab=master1_p0}
C {lab_pin.sym} -20.0 1800.0 0 0 {name=l78 lab=count1b}
C {lab_pin.sym} 20.0 1770.0 0 1 {name=l79 lab=VIN}
C {lab_pin.sym} 20.0 1800.0 0 1 {name=l80 lab=VIN}
T {minimum, a whole input period to settle} 130 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=MP10 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1830.0 0 1 {name=l81 lab=master1}
C {lab_pin.sym} 680.0 1800.0 0 0 {name=l82 lab=count0b}
C {lab_pin.sym} 720.0 1770.0 0 1 {name=l83 lab=master1_p0}
C {lab_pin.sym} 720.0 1800.0 0 1 {name=l84 lab=VIN}
T {minimum, a whole input period to settle} 830 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MN10 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 1770.0 0 1 {name=l85 lab=master1}
C {lab_pin.sym} 1380.0 1800.0 0 0 {name=l86 lab=count1b}
C {lab_pin.sym} 1420.0 1830.0 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420.0 1800.0 0 1 {name=l88 lab=VSS}
T {minimum} 1530 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=MP11 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 1830.0 0 1 {name=l89 lab=charge1}
C {lab_pin.sym} 2080.0 1800.0 0 0 {name=l90 lab=count0b}
C {lab_pin.sym} 2120.0 1770.0 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 2120.0 1800.0 0 1 {name=l92 lab=VIN}
T {minimum, an input period or more to precharge} 2230 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2060 0 0 {name=MN11 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l93 lab=charge1}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l94 lab=master1}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l95 lab=charge1_n0}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l96 lab=VSS}
T {series pair, wider} 130 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2060 0 0 {name=MN12 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 2030.0 0 1 {name=l97 lab=charge1_n0}
C {lab_pin.sym} 680.0 2060.0 0 0 {name=l98 lab=count0b}
C {lab_pin.sym} 720.0 2090.0 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 720.0 2060.0 0 1 {name=l100 lab=VSS}
T {series pair, wider} 830 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2060 0 0 {name=MN13 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 2030.0 0 1 {name=l101 lab=charge1}
C {lab_pin.sym} 1380.0 2060.0 0 0 {name=l102 lab=PRE}
C {lab_pin.sym} 1420.0 2090.0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1420.0 2060.0 0 1 {name=l104 lab=VSS}
T {minimum, static preset} 1530 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2060 0 0 {name=MP12 w=0.6u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 2090.0 0 1 {name=l105 lab=count1b}
C {lab_pin.sym} 2080.0 2060.0 0 0 {name=l106 lab=charge1}
C {lab_pin.sym} 2120.0 2030.0 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 2120.0 2060.0 0 1 {name=l108 lab=VIN}
T {sharp edges, clocks bit 2} 2230 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2320 0 0 {name=MN14 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 2290.0 0 1 {name=l109 lab=count1b}
C {lab_pin.sym} -20.0 2320.0 0 0 {name=l110 lab=count0b}
C {lab_pin.sym} 20.0 2350.0 0 1 {name=l111 lab=count1b_n0}
C {lab_pin.sym} 20.0 2320.0 0 1 {name=l112 lab=VSS}
T {sharp edges, clocks bit 2} 130 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2320 0 0 {name=MN15 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 2290.0 0 1 {name=l113 lab=count1b_n0}
C {lab_pin.sym} 680.0 2320.0 0 0 {name=l114 lab=charge1}
C {lab_pin.sym} 720.0 2350.0 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 720.0 2320.0 0 1 {name=l116 lab=VSS}
T {sharp edges, clocks bit 2} 830 2310 0 0 0.2 0.2 {}
T {bit 2} -150 2630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2740 0 0 {name=MP13 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 2770.0 0 1 {name=l117 lab=master2_p0}
C {lab_pin.sym} -20.0 2740.0 0 0 {name=l118 lab=count2b}
C {lab_pin.sym} 20.0 2710.0 0 1 {name=l119 lab=VIN}
C {lab_pin.sym} 20.0 2740.0 0 1 {name=l120 lab=VIN}
T {minimum, two input periods to settle} 130 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2740 0 0 {name=MP14 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 2770.0 0 1 {name=l121 lab=master2}
C {lab_pin.sym} 680.0 2740.0 0 0 {name=l122 lab=count1b}
C {lab_pin.sym} 720.0 2710.0 0 1 {name=l123 lab=master2_p0}
C {lab_pin.sym} 720.0 2740.0 0 1 {name=l124 lab=VIN}
T {minimum, two input periods to settle} 830 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2740 0 0 {name=MN16 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 2710.0 0 1 {name=l125 lab=master2}
C {lab_pin.sym} 1380.0 2740.0 0 0 {name=l126 lab=count2b}
C {lab_pin.sym} 1420.0 2770.0 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1420.0 2740.0 0 1 {name=l128 lab=VSS}
T {minimum} 1530 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2740 0 0 {name=MP15 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 2770.0 0 1 {name=l129 lab=charge2}
C {lab_pin.sym} 2080.0 2740.0 0 0 {name=l130 lab=count1b}
C {lab_pin.sym} 2120.0 2710.0 0 1 {name=l131 lab=VIN}
C {lab_pin.sym} 2120.0 2740.0 0 1 {name=l132 lab=VIN}
T {minimum, an input period or more to precharge} 2230 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MN17 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 2970.0 0 1 {name=l133 lab=charge2}
C {lab_pin.sym} -20.0 3000.0 0 0 {name=l134 lab=master2}
C {lab_pin.sym} 20.0 3030.0 0 1 {name=l135 lab=charge2_n0}
C {lab_pin.sym} 20.0 3000.0 0 1 {name=l136 lab=VSS}
T {series pair, wider} 130 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3000 0 0 {name=MN18 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 2970.0 0 1 {name=l137 lab=charge2_n0}
C {lab_pin.sym} 680.0 3000.0 0 0 {name=l138 lab=count1b}
C {lab_pin.sym} 720.0 3030.0 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 720.0 3000.0 0 1 {name=l140 lab=VSS}
T {series pair, wider} 830 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3000 0 0 {name=MN19 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 2970.0 0 1 {name=l141 lab=charge2}
C {lab_pin.sym} 1380.0 3000.0 0 0 {name=l142 lab=PRE}
C {lab_pin.sym} 1420.0 3030.0 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1420.0 3000.0 0 1 {name=l144 lab=VSS}
T {minimum, static preset} 1530 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MP16 w=0.6u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 3030.0 0 1 {name=l145 lab=count2b}
C {lab_pin.sym} 2080.0 3000.0 0 0 {name=l146 lab=charge2}
C {lab_pin.sym} 2120.0 2970.0 0 1 {name=l147 lab=VIN}
C {lab_pin.sym} 2120.0 3000.0 0 1 {name=l148 lab=VIN}
T {sharp edges, clocks bit 3} 2230 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3260 0 0 {name=MN20 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 3230.0 0 1 {name=l149 lab=count2b}
C {lab_pin.sym} -20.0 3260.0 0 0 {name=l150 lab=count1b}
C {lab_pin.sym} 20.0 3290.0 0 1 {name=l151 lab=count2b_n0}
C {lab_pin.sym} 20.0 3260.0 0 1 {name=l152 lab=VSS}
T {sharp edges, clocks bit 3} 130 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3260 0 0 {name=MN21 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 3230.0 0 1 {name=l153 lab=count2b_n0}
C {lab_pin.sym} 680.0 3260.0 0 0 {name=l154 lab=charge2}
C {lab_pin.sym} 720.0 3290.0 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 720.0 3260.0 0 1 {name=l156 lab=VSS}
T {sharp edges, clocks bit 3} 830 3250 0 0 0.2 0.2 {}
T {bit 3} -150 3570 0 0 0.4 0.4 {}
T {PRE sets count3 to 0 with HALF low and to 1 with HALF high, so that two prescalers start half a count apart.} -150 3615 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3725 0 0 {name=MP17 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 3755.0 0 1 {name=l157 lab=master3_p0}
C {lab_pin.sym} -20.0 3725.0 0 0 {name=l158 lab=count3}
C {lab_pin.sym} 20.0 3695.0 0 1 {name=l159 lab=VIN}
C {lab_pin.sym} 20.0 3725.0 0 1 {name=l160 lab=VIN}
T {minimum, four input periods to settle} 130 3715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3725 0 0 {name=MP18 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 3755.0 0 1 {name=l161 lab=master3}
C {lab_pin.sym} 680.0 3725.0 0 0 {name=l162 lab=count2b}
C {lab_pin.sym} 720.0 3695.0 0 1 {name=l163 lab=master3_p0}
C {lab_pin.sym} 720.0 3725.0 0 1 {name=l164 lab=VIN}
T {minimum, four input periods to settle} 830 3715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3725 0 0 {name=MN22 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 3695.0 0 1 {name=l165 lab=master3}
C {lab_pin.sym} 1380.0 3725.0 0 0 {name=l166 lab=count3}
C {lab_pin.sym} 1420.0 3755.0 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1420.0 3725.0 0 1 {name=l168 lab=VSS}
T {minimum} 1530 3715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3725 0 0 {name=MN23 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 3695.0 0 1 {name=l169 lab=master3}
C {lab_pin.sym} 2080.0 3725.0 0 0 {name=l170 lab=PRE}
C {lab_pin.sym} 2120.0 3755.0 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2120.0 3725.0 0 1 {name=l172 lab=VSS}
T {minimum, static preset} 2230 3715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3985 0 0 {name=MP19 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 4015.0 0 1 {name=l173 lab=charge3}
C {lab_pin.sym} -20.0 3985.0 0 0 {name=l174 lab=count2b}
C {lab_pin.sym} 20.0 3955.0 0 1 {name=l175 lab=VIN}
C {lab_pin.sym} 20.0 3985.0 0 1 {name=l176 lab=VIN}
T {minimum, an input period or more to precharge} 130 3975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3985 0 0 {name=MN24 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 3955.0 0 1 {name=l177 lab=charge3}
C {lab_pin.sym} 680.0 3985.0 0 0 {name=l178 lab=master3}
C {lab_pin.sym} 720.0 4015.0 0 1 {name=l179 lab=charge3_n0}
C {lab_pin.sym} 720.0 3985.0 0 1 {name=l180 lab=VSS}
T {series pair, wider} 830 3975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3985 0 0 {name=MN25 w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 3955.0 0 1 {name=l181 lab=charge3_n0}
C {lab_pin.sym} 1380.0 3985.0 0 0 {name=l182 lab=count2b}
C {lab_pin.sym} 1420.0 4015.0 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1420.0 3985.0 0 1 {name=l184 lab=VSS}
T {series pair, wider} 1530 3975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3985 0 0 {name=MP20 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 4015.0 0 1 {name=l185 lab=charge3_p1}
C {lab_pin.sym} 2080.0 3985.0 0 0 {name=l186 lab=preb}
C {lab_pin.sym} 2120.0 3955.0 0 1 {name=l187 lab=VIN}
C {lab_pin.sym} 2120.0 3985.0 0 1 {name=l188 lab=VIN}
T {minimum, static preset} 2230 3975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4245 0 0 {name=MP21 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 4275.0 0 1 {name=l189 lab=charge3}
C {lab_pin.sym} -20.0 4245.0 0 0 {name=l190 lab=HALF}
C {lab_pin.sym} 20.0 4215.0 0 1 {name=l191 lab=charge3_p1}
C {lab_pin.sym} 20.0 4245.0 0 1 {name=l192 lab=VIN}
T {minimum, static preset} 130 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 4245 0 0 {name=MN26 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 4215.0 0 1 {name=l193 lab=charge3}
C {lab_pin.sym} 680.0 4245.0 0 0 {name=l194 lab=PRE}
C {lab_pin.sym} 720.0 4275.0 0 1 {name=l195 lab=charge3_n1}
C {lab_pin.sym} 720.0 4245.0 0 1 {name=l196 lab=VSS}
T {minimum, static preset} 830 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4245 0 0 {name=MN27 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 4215.0 0 1 {name=l197 lab=charge3_n1}
C {lab_pin.sym} 1380.0 4245.0 0 0 {name=l198 lab=HALF}
C {lab_pin.sym} 1420.0 4275.0 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1420.0 4245.0 0 1 {name=l200 lab=VSS}
T {minimum, static preset} 1530 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4245 0 0 {name=MP22 w=0.6u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 4275.0 0 1 {name=l201 lab=count3}
C {lab_pin.sym} 2080.0 4245.0 0 0 {name=l202 lab=charge3}
C {lab_pin.sym} 2120.0 4215.0 0 1 {name=l203 lab=VIN}
C {lab_pin.sym} 2120.0 4245.0 0 1 {name=l204 lab=VIN}
T {sharp edges into Q} 2230 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4505 0 0 {name=MN28 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 4475.0 0 1 {name=l205 lab=count3}
C {lab_pin.sym} -20.0 4505.0 0 0 {name=l206 lab=count2b}
C {lab_pin.sym} 20.0 4535.0 0 1 {name=l207 lab=count3_n0}
C {lab_pin.sym} 20.0 4505.0 0 1 {name=l208 lab=VSS}
T {sharp edges into Q} 130 4495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 4505 0 0 {name=MN29 w=0.6u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 4475.0 0 1 {name=l209 lab=count3_n0}
C {lab_pin.sym} 680.0 4505.0 0 0 {name=l210 lab=charge3}
C {lab_pin.sym} 720.0 4535.0 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 720.0 4505.0 0 1 {name=l212 lab=VSS}
T {sharp edges into Q} 830 4495 0 0 0.2 0.2 {}
T {outputs} -150 4815 0 0 0.4 0.4 {}
T {count0b is placed next to TC in the PMOS stack, so that TC rising at count 15 does not couple into the floating count1b and count2b.} -150 4860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4970 0 0 {name=MP23 w=0.6u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 5000.0 0 1 {name=l213 lab=Q}
C {lab_pin.sym} -20.0 4970.0 0 0 {name=l214 lab=count3}
C {lab_pin.sym} 20.0 4940.0 0 1 {name=l215 lab=VIN}
C {lab_pin.sym} 20.0 4970.0 0 1 {name=l216 lab=VIN}
T {drives pd_csd and the route} 130 4960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 4970 0 0 {name=MN30 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 4940.0 0 1 {name=l217 lab=Q}
C {lab_pin.sym} 680.0 4970.0 0 0 {name=l218 lab=count3}
C {lab_pin.sym} 720.0 5000.0 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 720.0 4970.0 0 1 {name=l220 lab=VSS}
T {minimum, as fast as the PMOS} 830 4960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 4970 0 0 {name=MP24 w=0.8u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 5000.0 0 1 {name=l221 lab=TC_p2}
C {lab_pin.sym} 1380.0 4970.0 0 0 {name=l222 lab=Q}
C {lab_pin.sym} 1420.0 4940.0 0 1 {name=l223 lab=VIN}
C {lab_pin.sym} 1420.0 4970.0 0 1 {name=l224 lab=VIN}
T {four in series, wider} 1530 4960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4970 0 0 {name=MP25 w=0.8u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 5000.0 0 1 {name=l225 lab=TC_p1}
C {lab_pin.sym} 2080.0 4970.0 0 0 {name=l226 lab=count2b}
C {lab_pin.sym} 2120.0 4940.0 0 1 {name=l227 lab=TC_p2}
C {lab_pin.sym} 2120.0 4970.0 0 1 {name=l228 lab=VIN}
T {four in series, wider} 2230 4960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5230 0 0 {name=MP26 w=0.8u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 5260.0 0 1 {name=l229 lab=TC_p0}
C {lab_pin.sym} -20.0 5230.0 0 0 {name=l230 lab=count1b}
C {lab_pin.sym} 20.0 5200.0 0 1 {name=l231 lab=TC_p1}
C {lab_pin.sym} 20.0 5230.0 0 1 {name=l232 lab=VIN}
T {four in series, wider} 130 5220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 5230 0 0 {name=MP27 w=0.8u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 5260.0 0 1 {name=l233 lab=TC}
C {lab_pin.sym} 680.0 5230.0 0 0 {name=l234 lab=count0b}
C {lab_pin.sym} 720.0 5200.0 0 1 {name=l235 lab=TC_p0}
C {lab_pin.sym} 720.0 5230.0 0 1 {name=l236 lab=VIN}
T {four in series, wider} 830 5220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 5230 0 0 {name=MN31 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 5200.0 0 1 {name=l237 lab=TC}
C {lab_pin.sym} 1380.0 5230.0 0 0 {name=l238 lab=Q}
C {lab_pin.sym} 1420.0 5260.0 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1420.0 5230.0 0 1 {name=l240 lab=VSS}
T {minimum} 1530 5220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 5230 0 0 {name=MN32 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 5200.0 0 1 {name=l241 lab=TC}
C {lab_pin.sym} 2080.0 5230.0 0 0 {name=l242 lab=count2b}
C {lab_pin.sym} 2120.0 5260.0 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2120.0 5230.0 0 1 {name=l244 lab=VSS}
T {minimum} 2230 5220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5490 0 0 {name=MN33 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 5460.0 0 1 {name=l245 lab=TC}
C {lab_pin.sym} -20.0 5490.0 0 0 {name=l246 lab=count1b}
C {lab_pin.sym} 20.0 5520.0 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 20.0 5490.0 0 1 {name=l248 lab=VSS}
T {minimum} 130 5480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 5490 0 0 {name=MN34 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 5460.0 0 1 {name=l249 lab=TC}
C {lab_pin.sym} 680.0 5490.0 0 0 {name=l250 lab=count0b}
C {lab_pin.sym} 720.0 5520.0 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 720.0 5490.0 0 1 {name=l252 lab=VSS}
T {minimum} 830 5480 0 0 0.2 0.2 {}
T {wire estimates} -150 5800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 5910 0 0 {name=CW1 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 5880.0 0 1 {name=l253 lab=CK}
C {lab_pin.sym} 0.0 5940.0 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 5910 0 0 {name=CW2 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 5880.0 0 1 {name=l255 lab=cki}
C {lab_pin.sym} 700.0 5940.0 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 5910 0 0 {name=CW3 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400.0 5880.0 0 1 {name=l257 lab=master0}
C {lab_pin.sym} 1400.0 5940.0 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 5910 0 0 {name=CW4 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 5880.0 0 1 {name=l259 lab=charge0}
C {lab_pin.sym} 2100.0 5940.0 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 6170 0 0 {name=CW5 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 6140.0 0 1 {name=l261 lab=count0b}
C {lab_pin.sym} 0.0 6200.0 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 6170 0 0 {name=CW6 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 6140.0 0 1 {name=l263 lab=master1}
C {lab_pin.sym} 700.0 6200.0 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 6170 0 0 {name=CW7 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400.0 6140.0 0 1 {name=l265 lab=charge1}
C {lab_pin.sym} 1400.0 6200.0 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 6170 0 0 {name=CW8 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 6140.0 0 1 {name=l267 lab=count1b}
C {lab_pin.sym} 2100.0 6200.0 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 6430 0 0 {name=CW9 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 6400.0 0 1 {name=l269 lab=master2}
C {lab_pin.sym} 0.0 6460.0 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 6430 0 0 {name=CW10 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 6400.0 0 1 {name=l271 lab=charge2}
C {lab_pin.sym} 700.0 6460.0 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 6430 0 0 {name=CW11 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400.0 6400.0 0 1 {name=l273 lab=count2b}
C {lab_pin.sym} 1400.0 6460.0 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 6430 0 0 {name=CW12 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 6400.0 0 1 {name=l275 lab=master3}
C {lab_pin.sym} 2100.0 6460.0 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 6690 0 0 {name=CW13 C=0.5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 6660.0 0 1 {name=l277 lab=charge3}
C {lab_pin.sym} 0.0 6720.0 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 6690 0 0 {name=CW14 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 6660.0 0 1 {name=l279 lab=count3}
C {lab_pin.sym} 700.0 6720.0 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 6690 0 0 {name=CW15 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400.0 6660.0 0 1 {name=l281 lab=Q}
C {lab_pin.sym} 1400.0 6720.0 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 6690 0 0 {name=CW16 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 6660.0 0 1 {name=l283 lab=TC}
C {lab_pin.sym} 2100.0 6720.0 0 1 {name=l284 lab=VSS}
