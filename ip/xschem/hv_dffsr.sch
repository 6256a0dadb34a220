v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=CK}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=S}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=SB}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=R}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=RB}
C {opin.sym} -400 -440 0 0 {name=p9 lab=Q}
C {opin.sym} -400 -420 0 0 {name=p10 lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l4 lab=VIN}
T {minimum, for power} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN2 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 -30.0 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 680.0 0.0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 720.0 30.0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 720.0 0.0 0 1 {name=l8 lab=VSS}
T {minimum, for power} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 -30.0 0 1 {name=l9 lab=D}
C {lab_pin.sym} 1380.0 0.0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1420.0 30.0 0 1 {name=l11 lab=m}
C {lab_pin.sym} 1420.0 0.0 0 1 {name=l12 lab=VSS}
T {minimum, for power} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP4 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 30.0 0 1 {name=l13 lab=D}
C {lab_pin.sym} 2080.0 0.0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 2120.0 -30.0 0 1 {name=l15 lab=m}
C {lab_pin.sym} 2120.0 0.0 0 1 {name=l16 lab=VIN}
T {minimum, for power} 2230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN5 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l17 lab=mb}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l18 lab=m}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l20 lab=VSS}
T {minimum, for power} 130 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MN6 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 230.0 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 680.0 260.0 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 720.0 290.0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720.0 260.0 0 1 {name=l24 lab=VSS}
T {minimum, for power} 830 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MN7 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 230.0 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 1380.0 260.0 0 0 {name=l26 lab=S}
C {lab_pin.sym} 1420.0 290.0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1420.0 260.0 0 1 {name=l28 lab=VSS}
T {minimum, for power} 1530 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MP8 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 290.0 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 2080.0 260.0 0 0 {name=l30 lab=m}
C {lab_pin.sym} 2120.0 230.0 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 2120.0 260.0 0 1 {name=l32 lab=VIN}
T {minimum, for power} 2230 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP9 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l33 lab=x2}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=RB}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=VIN}
T {minimum, for power} 130 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MP10 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 550.0 0 1 {name=l37 lab=mb}
C {lab_pin.sym} 680.0 520.0 0 0 {name=l38 lab=S}
C {lab_pin.sym} 720.0 490.0 0 1 {name=l39 lab=x2}
C {lab_pin.sym} 720.0 520.0 0 1 {name=l40 lab=VIN}
T {minimum, for power} 830 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MP11 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 550.0 0 1 {name=l41 lab=mf}
C {lab_pin.sym} 1380.0 520.0 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 1420.0 490.0 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 1420.0 520.0 0 1 {name=l44 lab=VIN}
T {feedback, minimum} 1530 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MN12 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 490.0 0 1 {name=l45 lab=mf}
C {lab_pin.sym} 2080.0 520.0 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 2120.0 550.0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120.0 520.0 0 1 {name=l48 lab=VSS}
T {feedback, minimum} 2230 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN13 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 750.0 0 1 {name=l49 lab=mf}
C {lab_pin.sym} -20.0 780.0 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20.0 810.0 0 1 {name=l51 lab=m}
C {lab_pin.sym} 20.0 780.0 0 1 {name=l52 lab=VSS}
T {feedback, minimum} 130 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MP14 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 810.0 0 1 {name=l53 lab=mf}
C {lab_pin.sym} 680.0 780.0 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 720.0 750.0 0 1 {name=l55 lab=m}
C {lab_pin.sym} 720.0 780.0 0 1 {name=l56 lab=VIN}
T {feedback, minimum} 830 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 780 0 0 {name=MN15 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 750.0 0 1 {name=l57 lab=mb}
C {lab_pin.sym} 1380.0 780.0 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1420.0 810.0 0 1 {name=l59 lab=slave}
C {lab_pin.sym} 1420.0 780.0 0 1 {name=l60 lab=VSS}
T {minimum, for power} 1530 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MP16 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 810.0 0 1 {name=l61 lab=mb}
C {lab_pin.sym} 2080.0 780.0 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 2120.0 750.0 0 1 {name=l63 lab=slave}
C {lab_pin.sym} 2120.0 780.0 0 1 {name=l64 lab=VIN}
T {minimum, for power} 2230 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP17 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l65 lab=Q}
C {lab_pin.sym} -20.0 1040.0 0 0 {name=l66 lab=slave}
C {lab_pin.sym} 20.0 1010.0 0 1 {name=l67 lab=x3}
C {lab_pin.sym} 20.0 1040.0 0 1 {name=l68 lab=VIN}
T {minimum, for power} 130 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1040 0 0 {name=MP18 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1070.0 0 1 {name=l69 lab=x3}
C {lab_pin.sym} 680.0 1040.0 0 0 {name=l70 lab=R}
C {lab_pin.sym} 720.0 1010.0 0 1 {name=l71 lab=VIN}
C {lab_pin.sym} 720.0 1040.0 0 1 {name=l72 lab=VIN}
T {minimum, for power} 830 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=MP19 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 1070.0 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1380.0 1040.0 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 1420.0 1010.0 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1420.0 1040.0 0 1 {name=l76 lab=VIN}
T {minimum, for power} 1530 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MN20 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 1010.0 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 2080.0 1040.0 0 0 {name=l78 lab=slave}
C {lab_pin.sym} 2120.0 1070.0 0 1 {name=l79 lab=x4}
C {lab_pin.sym} 2120.0 1040.0 0 1 {name=l80 lab=VSS}
T {minimum, for power} 2230 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN21 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1270.0 0 1 {name=l81 lab=Q}
C {lab_pin.sym} -20.0 1300.0 0 0 {name=l82 lab=R}
C {lab_pin.sym} 20.0 1330.0 0 1 {name=l83 lab=x4}
C {lab_pin.sym} 20.0 1300.0 0 1 {name=l84 lab=VSS}
T {minimum, for power} 130 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1300 0 0 {name=MN22 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1270.0 0 1 {name=l85 lab=x4}
C {lab_pin.sym} 680.0 1300.0 0 0 {name=l86 lab=SB}
C {lab_pin.sym} 720.0 1330.0 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 720.0 1300.0 0 1 {name=l88 lab=VSS}
T {minimum, for power} 830 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1300 0 0 {name=MP23 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 1330.0 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1380.0 1300.0 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1420.0 1270.0 0 1 {name=l91 lab=VIN}
C {lab_pin.sym} 1420.0 1300.0 0 1 {name=l92 lab=VIN}
T {minimum, for power} 1530 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MN24 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 1270.0 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 2080.0 1300.0 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 2120.0 1330.0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120.0 1300.0 0 1 {name=l96 lab=VSS}
T {minimum, for power} 2230 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MN25 w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 1530.0 0 1 {name=l97 lab=QB}
C {lab_pin.sym} -20.0 1560.0 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l99 lab=slave}
C {lab_pin.sym} 20.0 1560.0 0 1 {name=l100 lab=VSS}
T {feedback, minimum} 130 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1560 0 0 {name=MP26 w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 1590.0 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 680.0 1560.0 0 0 {name=l102 lab=CK}
C {lab_pin.sym} 720.0 1530.0 0 1 {name=l103 lab=slave}
C {lab_pin.sym} 720.0 1560.0 0 1 {name=l104 lab=VIN}
T {feedback, minimum} 830 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=CW1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 800 -430 0 1 {name=lcw1 lab=Q}
C {lab_pin.sym} 800 -370 0 1 {name=lcw2 lab=VSS}
T {output wire estimate} 830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CW2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1000 -430 0 1 {name=lcw3 lab=QB}
C {lab_pin.sym} 1000 -370 0 1 {name=lcw4 lab=VSS}
T {output wire estimate} 1030 -410 0 0 0.2 0.2 {}
