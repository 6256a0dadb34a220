v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {200 pF load, sixteen plates of 91 um} 130 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CL w=91u l=91u m=16 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
