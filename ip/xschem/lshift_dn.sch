v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up for 100 MHz at 1.08 V} 130 -10 0 0 0.2 0.2 {}
T {holds N1 high while disabled} 830 -10 0 0 0.2 0.2 {}
T {series pair with MN2, same width} 1530 -10 0 0 0.2 0.2 {}
T {cuts the inverter while disabled} 2230 -10 0 0 0.2 0.2 {}
T {smallest buffer, one bridge pin to drive} 130 250 0 0 0.2 0.2 {}
T {wire estimate} 830 250 0 0 0.2 0.2 {}
T {wire estimate} 1530 250 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=VDIG}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=A}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ENA}
C {opin.sym} -400 -500 0 0 {name=p6 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.4u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDIG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDIG}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=ENA}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=VDIG}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDIG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=N2}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ENA}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 260 0 0 {name=X1 VDD=VDIG VSS=VSS}
C {lab_pin.sym} -40 260 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 40 260 0 1 {name=l18 lab=Y}
C {sg13g2_pr/cap_cpara.sym} 700 260 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 700 230 0 1 {name=l19 lab=A}
C {lab_pin.sym} 700 290 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 260 0 0 {name=CW2 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1400 230 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 1400 290 0 1 {name=l22 lab=VSS}
