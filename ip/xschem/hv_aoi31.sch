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
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=A}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=B}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=C}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=D}
C {opin.sym} -400 -480 0 0 {name=p7 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=n2}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=C}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=p1}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=MP6 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 720 290 0 1 {name=l21 lab=p1}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=B}
C {lab_pin.sym} 720 230 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MP7 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 1420 290 0 1 {name=l25 lab=p1}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=C}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=0.4u}
C {lab_pin.sym} 2120 290 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=D}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=p1}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 800 -400 0 0 {name=CW1 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 800 -430 0 1 {name=lcw1 lab=Y}
C {lab_pin.sym} 800 -370 0 1 {name=lcw2 lab=VSS}
T {output wire estimate} 830 -410 0 0 0.2 0.2 {}
