v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VIN dir=inout}
L 7 130 -60 150 -60 {}
T {VIN} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=RUN dir=in}
L 4 -150 -60 -130 -60 {}
T {RUN} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=QR dir=in}
L 4 -150 -40 -130 -40 {}
T {QR} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=TCR dir=in}
L 4 -150 -20 -130 -20 {}
T {TCR} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=QF dir=in}
L 4 -150 0 -130 0 {}
T {QF} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=TCF dir=in}
L 4 -150 20 -130 20 {}
T {TCF} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=Q dir=out}
L 4 130 -20 150 -20 {}
T {Q} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=QB dir=out}
L 4 130 0 150 0 {}
T {QB} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=HOLDR dir=out}
L 4 130 20 150 20 {}
T {HOLDR} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=HOLDF dir=out}
L 4 130 40 150 40 {}
T {HOLDF} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=PRE dir=out}
L 4 130 60 150 60 {}
T {PRE} 125 56 0 1 0.2 0.2 {}
