v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, three bias units} 130 -10 0 0 0.2 0.2 {}
T {64 um2 for 1 mV offset sigma, weak inversion} 830 -10 0 0 0.2 0.2 {}
T {matches M1} 1530 -10 0 0 0.2 0.2 {}
T {fixed share sets the relative gain near 4.5 per volt} 2230 -10 0 0 0.2 0.2 {}
T {input mux, FB in regulation} 830 250 0 0 0.2 0.2 {}
T {VREF on both inputs in test mode} 2230 250 0 0 0.2 0.2 {}
T {wire estimate} 830 510 0 0 0.2 0.2 {}
T {wire estimate, route to vco_r} 1530 510 0 0 0.2 0.2 {}
T {wire estimate, route to vco_f} 2230 510 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=FB}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=TMH}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=TMHB}
C {opin.sym} -400 -460 0 0 {name=p8 lab=IR}
C {opin.sym} -400 -440 0 0 {name=p9 lab=IF}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=6u l=2u}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=8u l=8u}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=IR}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=8u l=8u}
C {lab_pin.sym} 1420 30 0 1 {name=l9 lab=IF}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=CS}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=CS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MFR model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=7u l=2u}
C {lab_pin.sym} 2120 30 0 1 {name=l13 lab=IR}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MFF model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=7u l=2u}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=IF}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MSN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=GN}
C {lab_pin.sym} 680 260 0 0 {name=l22 lab=TMHB}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=FB}
C {lab_pin.sym} 720 260 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 260 0 0 {name=MSP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 1420 290 0 1 {name=l25 lab=GN}
C {lab_pin.sym} 1380 260 0 0 {name=l26 lab=TMH}
C {lab_pin.sym} 1420 230 0 1 {name=l27 lab=FB}
C {lab_pin.sym} 1420 260 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 260 0 0 {name=MSN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=GN}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=TMH}
C {lab_pin.sym} 2120 290 0 1 {name=l31 lab=VREF}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MSP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.4u}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=GN}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=TMHB}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=VREF}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/cap_cpara.sym} 700 520 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 700 490 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 700 550 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 520 0 0 {name=CW2 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1400 490 0 1 {name=l39 lab=IR}
C {lab_pin.sym} 1400 550 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 520 0 0 {name=CW3 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 2100 490 0 1 {name=l41 lab=IF}
C {lab_pin.sym} 2100 550 0 1 {name=l42 lab=VSS}
