v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=VG}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=LF}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ARM}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=PRE}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=PREB}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=PB}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RZ w=2u l=30u model=rppd spiceprefix=X b=0 m=1 body=VSS}
C {lab_pin.sym} 0.0 -30.0 0 1 {name=l1 lab=VG}
C {lab_pin.sym} 0.0 30.0 0 1 {name=l2 lab=LF}
T {rz 4 kohm, wide for matching} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CLF w=99u l=99u m=9 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 700.0 -30.0 0 1 {name=l3 lab=LF}
C {lab_pin.sym} 700.0 30.0 0 1 {name=l4 lab=VSS}
T {clf 133 pf, rz*clf 0.53 us} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPU w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 30.0 0 1 {name=l5 lab=LF}
C {lab_pin.sym} 1380.0 0.0 0 0 {name=l6 lab=ARM}
C {lab_pin.sym} 1420.0 -30.0 0 1 {name=l7 lab=VIN}
C {lab_pin.sym} 1420.0 0.0 0 1 {name=l8 lab=VIN}
T {lf held at vin when off and in test} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MRS w=40u l=0.4u ng=4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 30.0 0 1 {name=l9 lab=RS}
C {lab_pin.sym} 2080.0 0.0 0 0 {name=l10 lab=PREB}
C {lab_pin.sym} 2120.0 -30.0 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 2120.0 0.0 0 1 {name=l12 lab=VIN}
T {replica supply during wake only} 2230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MRP w=130u l=0.4u ng=13 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 290.0 0 1 {name=l13 lab=LF}
C {lab_pin.sym} -20.0 260.0 0 0 {name=l14 lab=LF}
C {lab_pin.sym} 20.0 230.0 0 1 {name=l15 lab=RS}
C {lab_pin.sym} 20.0 260.0 0 1 {name=l16 lab=VIN}
T {pass replica on lf, 13 of its 50 fingers} 130 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MSRC w=20u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 290.0 0 1 {name=l17 lab=PS}
C {lab_pin.sym} 680.0 260.0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 720.0 230.0 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 720.0 260.0 0 1 {name=l20 lab=VIN}
T {ten pb units, 10 uA} 830 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MSRS w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 290.0 0 1 {name=l21 lab=PD}
C {lab_pin.sym} 1380.0 260.0 0 0 {name=l22 lab=PREB}
C {lab_pin.sym} 1420.0 230.0 0 1 {name=l23 lab=PS}
C {lab_pin.sym} 1420.0 260.0 0 1 {name=l24 lab=VIN}
T {only during wake} 1530 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MPD w=2u l=0.5u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120.0 230.0 0 1 {name=l25 lab=PD}
C {lab_pin.sym} 2080.0 260.0 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 2120.0 290.0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2120.0 260.0 0 1 {name=l28 lab=VSS}
T {local diode for the 25x sink} 2230 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MSK w=50u l=0.5u ng=5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l29 lab=SKS}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l32 lab=VSS}
T {25x, 250 uA through the replica} 130 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MSKS w=40u l=0.45u ng=4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720.0 490.0 0 1 {name=l33 lab=LF}
C {lab_pin.sym} 680.0 520.0 0 0 {name=l34 lab=PRE}
C {lab_pin.sym} 720.0 550.0 0 1 {name=l35 lab=SKS}
C {lab_pin.sym} 720.0 520.0 0 1 {name=l36 lab=VSS}
T {sink only during wake} 830 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MPDO w=0.5u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420.0 490.0 0 1 {name=l37 lab=PD}
C {lab_pin.sym} 1380.0 520.0 0 0 {name=l38 lab=PREB}
C {lab_pin.sym} 1420.0 550.0 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420.0 520.0 0 1 {name=l40 lab=VSS}
T {sink gate low outside wake} 1530 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 520 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 490.0 0 1 {name=l41 lab=LF}
C {lab_pin.sym} 2100.0 550.0 0 1 {name=l42 lab=VSS}
T {wire estimate} 2230 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 750.0 0 1 {name=l43 lab=VG}
C {lab_pin.sym} 0.0 810.0 0 1 {name=l44 lab=VSS}
T {wire estimate} 130 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 780 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 750.0 0 1 {name=l45 lab=RS}
C {lab_pin.sym} 700.0 810.0 0 1 {name=l46 lab=VSS}
T {wire estimate} 830 770 0 0 0.2 0.2 {}
