v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias pass gates} 830 -10 0 0 0.2 0.2 {}
T {parks every source off} 2230 -10 0 0 0.2 0.2 {}
T {tail, 11 units} 130 250 0 0 0.2 0.2 {}
T {240 um2 for offset, bulk at tail for headroom} 830 250 0 0 0.2 0.2 {}
T {matches m1} 1530 250 0 0 0.2 0.2 {}
T {short for a mirror pole far above crossover} 2230 250 0 0 0.2 0.2 {}
T {sink, ratio 5} 130 510 0 0 0.2 0.2 {}
T {short for speed} 830 510 0 0 0.2 0.2 {}
T {half of mn2 saves 3 uA} 1530 510 0 0 0.2 0.2 {}
T {short for speed} 2230 510 0 0 0.2 0.2 {}
T {source, ratio 10 after the half} 130 770 0 0 0.2 0.2 {}
T {wire estimate} 2230 770 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ARM}
C {opin.sym} -400 -480 0 0 {name=p7 lab=VG}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MT w=2u l=2u m=11 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=T}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PBL}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=M1 w=240u l=1u ng=24 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=FB}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=T}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=T}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=M2 w=240u l=1u ng=24 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 290 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=T}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MN1 w=4u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 2120 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MON w=4u l=1u m=5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=VG}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=D1}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 520 0 0 {name=MN2 w=1u l=1u m=2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 490 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 680 520 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 720 550 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 520 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 520 0 0 {name=MN3 w=1u l=1u m=1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 490 0 1 {name=l41 lab=P3}
C {lab_pin.sym} 1380 520 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 1420 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MP3 w=4u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 550 0 1 {name=l45 lab=P3}
C {lab_pin.sym} 2080 520 0 0 {name=l46 lab=P3}
C {lab_pin.sym} 2120 490 0 1 {name=l47 lab=VIN}
C {lab_pin.sym} 2120 520 0 1 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MOP w=4u l=1u m=10 model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=VG}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=P3}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=VIN}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 780 0 0 {name=MD1D w=0.3u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 750 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 680 780 0 0 {name=l54 lab=ARMB}
C {lab_pin.sym} 720 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 720 780 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 780 0 0 {name=MP3U w=0.3u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 810 0 1 {name=l57 lab=P3}
C {lab_pin.sym} 1380 780 0 0 {name=l58 lab=ARM}
C {lab_pin.sym} 1420 750 0 1 {name=l59 lab=VIN}
C {lab_pin.sym} 1420 780 0 1 {name=l60 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l61 lab=VG}
C {lab_pin.sym} 2100 810 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l63 lab=D1}
C {lab_pin.sym} 0 1070 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1040 0 0 {name=CW3 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 700 1070 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1040 0 0 {name=CW4 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 1 {name=l67 lab=P3}
C {lab_pin.sym} 1400 1070 0 1 {name=l68 lab=VSS}
