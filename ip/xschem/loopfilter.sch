v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rz 4 kohm, wide for matching} 130 -10 0 0 0.2 0.2 {}
T {clf 133 pf, rz*clf 0.53 us} 830 -10 0 0 0.2 0.2 {}
T {lf held at vin when off and in test} 1530 -10 0 0 0.2 0.2 {}
T {pass replica, 13 of its 50 fingers} 2230 -10 0 0 0.2 0.2 {}
T {replica onto lf during wake only} 130 250 0 0 0.2 0.2 {}
T {parallel pmos for lf near vin} 830 250 0 0 0.2 0.2 {}
T {ten pb units, 10 uA} 1530 250 0 0 0.2 0.2 {}
T {only during wake} 2230 250 0 0 0.2 0.2 {}
T {local diode for the 25x sink} 130 510 0 0 0.2 0.2 {}
T {25x, 250 uA through the replica} 830 510 0 0 0.2 0.2 {}
T {sink only during wake} 1530 510 0 0 0.2 0.2 {}
T {sink gate low outside wake} 2230 510 0 0 0.2 0.2 {}
T {wire estimate} 130 770 0 0 0.2 0.2 {}
T {wire estimate} 830 770 0 0 0.2 0.2 {}
T {wire estimate} 1530 770 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=LF}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ARM}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=PRE}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=PREB}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=PB}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RZ w=2u l=30u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VG}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=LF}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CLF w=99u l=99u m=9 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l3 lab=LF}
C {lab_pin.sym} 700 30 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPU w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 30 0 1 {name=l5 lab=LF}
C {lab_pin.sym} 1380 0 0 0 {name=l6 lab=ARM}
C {lab_pin.sym} 1420 -30 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 1420 0 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MRP w=130u l=0.4u ng=13 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 30 0 1 {name=l9 lab=REP}
C {lab_pin.sym} 2080 0 0 0 {name=l10 lab=REP}
C {lab_pin.sym} 2120 -30 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 2120 0 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MTN w=20u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=REP}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=LF}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MTP w=20u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l17 lab=REP}
C {lab_pin.sym} 680 260 0 0 {name=l18 lab=PREB}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=LF}
C {lab_pin.sym} 720 260 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MSRC w=20u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 290 0 1 {name=l21 lab=PS}
C {lab_pin.sym} 1380 260 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1420 230 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 1420 260 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MSRS w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 290 0 1 {name=l25 lab=PD}
C {lab_pin.sym} 2080 260 0 0 {name=l26 lab=PREB}
C {lab_pin.sym} 2120 230 0 1 {name=l27 lab=PS}
C {lab_pin.sym} 2120 260 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MPD w=2u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=PD}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MSK w=50u l=0.5u ng=5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 490 0 1 {name=l33 lab=SKS}
C {lab_pin.sym} 680 520 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 720 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 520 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MSKS w=40u l=0.45u ng=4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 490 0 1 {name=l37 lab=REP}
C {lab_pin.sym} 1380 520 0 0 {name=l38 lab=PRE}
C {lab_pin.sym} 1420 550 0 1 {name=l39 lab=SKS}
C {lab_pin.sym} 1420 520 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MPDO w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 490 0 1 {name=l41 lab=PD}
C {lab_pin.sym} 2080 520 0 0 {name=l42 lab=PREB}
C {lab_pin.sym} 2120 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l45 lab=LF}
C {lab_pin.sym} 0 810 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 780 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l47 lab=VG}
C {lab_pin.sym} 700 810 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 780 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 750 0 1 {name=l49 lab=REP}
C {lab_pin.sym} 1400 810 0 1 {name=l50 lab=VSS}
