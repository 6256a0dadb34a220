v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five pb units, 5 uA up} 130 -10 0 0 0.2 0.2 {}
T {up while q low} 830 -10 0 0 0.2 0.2 {}
T {off when not running} 1530 -10 0 0 0.2 0.2 {}
T {five nb units, 5 uA down} 2230 -10 0 0 0.2 0.2 {}
T {down while q high} 130 250 0 0 0.2 0.2 {}
T {off when not running} 830 250 0 0 0.2 0.2 {}
T {lf route estimate} 1530 250 0 0 0.2 0.2 {}
T {wire estimate} 2230 250 0 0 0.2 0.2 {}
T {wire estimate} 130 510 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=NB}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=PB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=RUN}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=RUNB}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=Q}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=QB}
C {opin.sym} -400 -440 0 0 {name=p9 lab=LF}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MUP w=10u l=2u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=UPS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MUQ w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=UPR}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=UPS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MUR w=2u l=0.4u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=LF}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=RUNB}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=UPR}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MDN w=5u l=2u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=DNS}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MDQ w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=DNR}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=DNS}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MDR w=1u l=0.45u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=LF}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=RUN}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=DNR}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 260 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1400 230 0 1 {name=l25 lab=LF}
C {lab_pin.sym} 1400 290 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=CW2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l27 lab=UPS}
C {lab_pin.sym} 2100 290 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l29 lab=DNS}
C {lab_pin.sym} 0 550 0 1 {name=l30 lab=VSS}
