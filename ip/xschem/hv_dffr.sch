v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum, for power} 130 -10 0 0 0.2 0.2 {}
T {minimum, for power} 830 -10 0 0 0.2 0.2 {}
T {minimum, for power} 1530 -10 0 0 0.2 0.2 {}
T {minimum, for power} 2230 -10 0 0 0.2 0.2 {}
T {minimum, for power} 130 250 0 0 0.2 0.2 {}
T {minimum, for power} 830 250 0 0 0.2 0.2 {}
T {minimum, for power} 1530 250 0 0 0.2 0.2 {}
T {minimum, for power} 2230 250 0 0 0.2 0.2 {}
T {feedback, minimum} 130 510 0 0 0.2 0.2 {}
T {feedback, minimum} 830 510 0 0 0.2 0.2 {}
T {feedback, minimum} 1530 510 0 0 0.2 0.2 {}
T {feedback, minimum} 2230 510 0 0 0.2 0.2 {}
T {minimum, for power} 130 770 0 0 0.2 0.2 {}
T {minimum, for power} 830 770 0 0 0.2 0.2 {}
T {series stack, wider} 1530 770 0 0 0.2 0.2 {}
T {series stack, wider} 2230 770 0 0 0.2 0.2 {}
T {series stack, wider} 130 1030 0 0 0.2 0.2 {}
T {series stack, wider} 830 1030 0 0 0.2 0.2 {}
T {minimum, for power} 1530 1030 0 0 0.2 0.2 {}
T {minimum, for power} 2230 1030 0 0 0.2 0.2 {}
T {feedback, minimum} 130 1290 0 0 0.2 0.2 {}
T {feedback, minimum} 830 1290 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=CK}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=R}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=RB}
C {opin.sym} -400 -480 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -460 0 0 {name=p8 lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=D}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=m}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=D}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=m}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=mb}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=m}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=mb}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MN7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1420 230 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=m}
C {lab_pin.sym} 1420 290 0 1 {name=l27 lab=mb_n0}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MN8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=mb_n0}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 2120 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP9 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=mf}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MN10 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 720 490 0 1 {name=l37 lab=mf}
C {lab_pin.sym} 680 520 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 720 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 520 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MN11 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1420 490 0 1 {name=l41 lab=mf}
C {lab_pin.sym} 1380 520 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 1420 550 0 1 {name=l43 lab=m}
C {lab_pin.sym} 1420 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MP12 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 2120 550 0 1 {name=l45 lab=mf}
C {lab_pin.sym} 2080 520 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 2120 490 0 1 {name=l47 lab=m}
C {lab_pin.sym} 2120 520 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN13 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=mb}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=s}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 780 0 0 {name=MP14 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 720 810 0 1 {name=l53 lab=mb}
C {lab_pin.sym} 680 780 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 720 750 0 1 {name=l55 lab=s}
C {lab_pin.sym} 720 780 0 1 {name=l56 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 780 0 0 {name=MN15 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1420 750 0 1 {name=l57 lab=Q}
C {lab_pin.sym} 1380 780 0 0 {name=l58 lab=s}
C {lab_pin.sym} 1420 810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 780 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MN16 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 2120 750 0 1 {name=l61 lab=Q}
C {lab_pin.sym} 2080 780 0 0 {name=l62 lab=R}
C {lab_pin.sym} 2120 810 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP17 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.4u}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=Q_p0}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=s}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1040 0 0 {name=MP18 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=0.4u}
C {lab_pin.sym} 720 1070 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 680 1040 0 0 {name=l70 lab=R}
C {lab_pin.sym} 720 1010 0 1 {name=l71 lab=Q_p0}
C {lab_pin.sym} 720 1040 0 1 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1040 0 0 {name=MP19 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 1420 1070 0 1 {name=l73 lab=QB}
C {lab_pin.sym} 1380 1040 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1420 1010 0 1 {name=l75 lab=VIN}
C {lab_pin.sym} 1420 1040 0 1 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1040 0 0 {name=MN20 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 2120 1010 0 1 {name=l77 lab=QB}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 2120 1070 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 1040 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN21 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=QB}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=s}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1300 0 0 {name=MP22 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 720 1330 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 680 1300 0 0 {name=l86 lab=CK}
C {lab_pin.sym} 720 1270 0 1 {name=l87 lab=s}
C {lab_pin.sym} 720 1300 0 1 {name=l88 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=CW1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 800 -430 0 1 {name=lcw1 lab=Q}
C {lab_pin.sym} 800 -370 0 1 {name=lcw2 lab=VSS}
T {output wire estimate} 830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CW2 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 1000 -430 0 1 {name=lcw3 lab=QB}
C {lab_pin.sym} 1000 -370 0 1 {name=lcw4 lab=VSS}
T {output wire estimate} 1030 -410 0 0 0.2 0.2 {}
