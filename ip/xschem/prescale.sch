v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=PRE}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=HALF}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=HOLD}
C {opin.sym} -400 -480 0 0 {name=p7 lab=Q}
C {opin.sym} -400 -460 0 0 {name=p8 lab=TC}
C {hv_inv.sym} 0 0 0 0 {name=x1  }
C {lab_pin.sym} 150.0 -20.0 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 150.0 0.0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -150.0 -20.0 0 0 {name=l3 lab=PRE}
C {lab_pin.sym} 150.0 20.0 0 1 {name=l4 lab=preb}
C {hv_inv.sym} 700 0 0 0 {name=x2  }
C {lab_pin.sym} 850.0 -20.0 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 850.0 0.0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 550.0 -20.0 0 0 {name=l7 lab=HALF}
C {lab_pin.sym} 850.0 20.0 0 1 {name=l8 lab=halfb}
C {hv_nand2.sym} 1400 0 0 0 {name=x3  }
C {lab_pin.sym} 1550.0 -20.0 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 1550.0 0.0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1250.0 -20.0 0 0 {name=l11 lab=PRE}
C {lab_pin.sym} 1250.0 0.0 0 0 {name=l12 lab=halfb}
C {lab_pin.sym} 1550.0 20.0 0 1 {name=l13 lab=set3b}
C {hv_nand2.sym} 2100 0 0 0 {name=x4  }
C {lab_pin.sym} 2250.0 -20.0 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 2250.0 0.0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1950.0 -20.0 0 0 {name=l16 lab=PRE}
C {lab_pin.sym} 1950.0 0.0 0 0 {name=l17 lab=HALF}
C {lab_pin.sym} 2250.0 20.0 0 1 {name=l18 lab=reset3b}
C {hv_inv.sym} 0 260 0 0 {name=x5  }
C {lab_pin.sym} 150.0 240.0 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 150.0 260.0 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -150.0 240.0 0 0 {name=l21 lab=set3b}
C {lab_pin.sym} 150.0 280.0 0 1 {name=l22 lab=set3}
C {hv_inv.sym} 700 260 0 0 {name=x6  }
C {lab_pin.sym} 850.0 240.0 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 850.0 260.0 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 550.0 240.0 0 0 {name=l25 lab=reset3b}
C {lab_pin.sym} 850.0 280.0 0 1 {name=l26 lab=reset3}
C {hv_dffrc.sym} 1400 260 0 0 {name=x7  }
C {lab_pin.sym} 1550.0 230.0 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 1550.0 250.0 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1250.0 230.0 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 1250.0 250.0 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1250.0 270.0 0 0 {name=l31 lab=PRE}
C {lab_pin.sym} 1250.0 290.0 0 0 {name=l32 lab=preb}
C {lab_pin.sym} 1550.0 270.0 0 1 {name=l33 lab=b0}
C {lab_pin.sym} 1550.0 290.0 0 1 {name=l34 lab=b0b}
C {hv_dffrc.sym} 2100 260 0 0 {name=x8  }
C {lab_pin.sym} 2250.0 230.0 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 2250.0 250.0 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1950.0 230.0 0 0 {name=l37 lab=b1b}
C {lab_pin.sym} 1950.0 250.0 0 0 {name=l38 lab=b0b}
C {lab_pin.sym} 1950.0 270.0 0 0 {name=l39 lab=PRE}
C {lab_pin.sym} 1950.0 290.0 0 0 {name=l40 lab=preb}
C {lab_pin.sym} 2250.0 270.0 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 2250.0 290.0 0 1 {name=l42 lab=b1b}
C {hv_dffrc.sym} 0 520 0 0 {name=x9  }
C {lab_pin.sym} 150.0 490.0 0 1 {name=l43 lab=VIN}
C {lab_pin.sym} 150.0 510.0 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -150.0 490.0 0 0 {name=l45 lab=b2b}
C {lab_pin.sym} -150.0 510.0 0 0 {name=l46 lab=b1b}
C {lab_pin.sym} -150.0 530.0 0 0 {name=l47 lab=PRE}
C {lab_pin.sym} -150.0 550.0 0 0 {name=l48 lab=preb}
C {lab_pin.sym} 150.0 530.0 0 1 {name=l49 lab=b2}
C {lab_pin.sym} 150.0 550.0 0 1 {name=l50 lab=b2b}
C {hv_dffsrc.sym} 700 520 0 0 {name=x10  }
C {lab_pin.sym} 850.0 470.0 0 1 {name=l51 lab=VIN}
C {lab_pin.sym} 850.0 490.0 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 550.0 470.0 0 0 {name=l53 lab=b3b}
C {lab_pin.sym} 550.0 490.0 0 0 {name=l54 lab=b2b}
C {lab_pin.sym} 550.0 510.0 0 0 {name=l55 lab=set3}
C {lab_pin.sym} 550.0 530.0 0 0 {name=l56 lab=set3b}
C {lab_pin.sym} 550.0 550.0 0 0 {name=l57 lab=reset3}
C {lab_pin.sym} 550.0 570.0 0 0 {name=l58 lab=reset3b}
C {lab_pin.sym} 850.0 510.0 0 1 {name=l59 lab=b3}
C {lab_pin.sym} 850.0 530.0 0 1 {name=l60 lab=b3b}
C {hv_nand3.sym} 1400 520 0 0 {name=x11  }
C {lab_pin.sym} 1550.0 500.0 0 1 {name=l61 lab=VIN}
C {lab_pin.sym} 1550.0 520.0 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1250.0 500.0 0 0 {name=l63 lab=b0}
C {lab_pin.sym} 1250.0 520.0 0 0 {name=l64 lab=b1}
C {lab_pin.sym} 1250.0 540.0 0 0 {name=l65 lab=b2}
C {lab_pin.sym} 1550.0 540.0 0 1 {name=l66 lab=low7b}
C {hv_nor2.sym} 2100 520 0 0 {name=x12  }
C {lab_pin.sym} 2250.0 500.0 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 2250.0 520.0 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1950.0 500.0 0 0 {name=l69 lab=b3}
C {lab_pin.sym} 1950.0 520.0 0 0 {name=l70 lab=low7b}
C {lab_pin.sym} 2250.0 540.0 0 1 {name=l71 lab=TC}
C {hv_nand2.sym} 0 780 0 0 {name=x13  }
C {lab_pin.sym} 150.0 760.0 0 1 {name=l72 lab=VIN}
C {lab_pin.sym} 150.0 780.0 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} -150.0 760.0 0 0 {name=l74 lab=HOLD}
C {lab_pin.sym} -150.0 780.0 0 0 {name=l75 lab=TC}
C {lab_pin.sym} 150.0 800.0 0 1 {name=l76 lab=stopb}
C {hv_nand2.sym} 700 780 0 0 {name=x14  }
C {lab_pin.sym} 850.0 760.0 0 1 {name=l77 lab=VIN}
C {lab_pin.sym} 850.0 780.0 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 550.0 760.0 0 0 {name=l79 lab=b0}
C {lab_pin.sym} 550.0 780.0 0 0 {name=l80 lab=stopb}
C {lab_pin.sym} 850.0 800.0 0 1 {name=l81 lab=d0}
T {holds bit 0 at the terminal count} 830 770 0 0 0.2 0.2 {}
C {hv_inv.sym} 1400 780 0 0 {name=x15  }
C {lab_pin.sym} 1550.0 760.0 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 1550.0 780.0 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1250.0 760.0 0 0 {name=l84 lab=b3b}
C {lab_pin.sym} 1550.0 800.0 0 1 {name=l85 lab=Q}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=CW1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100.0 750.0 0 1 {name=l86 lab=Q}
C {lab_pin.sym} 2100.0 810.0 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW2 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0.0 1010.0 0 1 {name=l88 lab=TC}
C {lab_pin.sym} 0.0 1070.0 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1040 0 0 {name=CW3 C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700.0 1010.0 0 1 {name=l90 lab=CK}
C {lab_pin.sym} 700.0 1070.0 0 1 {name=l91 lab=VSS}
