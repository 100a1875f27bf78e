v {xschem version=3.4.5 file_version=1.2
Summing transimpedance amplifier
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=SUMP dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=SUMN dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=FBP dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=FBN dir=in}
B 5 147.5 -52.5 152.5 -47.5 {name=OUTP dir=out}
B 5 147.5 -32.5 152.5 -27.5 {name=OUTN dir=out}
B 5 -152.5 27.5 -147.5 32.5 {name=CMC dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=IAMP dir=in}
B 5 147.5 -12.5 152.5 -7.5 {name=VDD dir=inout}
B 5 147.5 7.5 152.5 12.5 {name=VSS dir=inout}
L 4 -150 -50 -130 -50 {}
T {SUMP} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
T {SUMN} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {FBP} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {FBN} -125 4 0 0 0.2 0.2 {}
L 4 130 -50 150 -50 {}
T {OUTP} 125 -56 0 1 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {OUTN} 125 -36 0 1 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {CMC} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {IAMP} -125 44 0 0 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {VDD} 125 -16 0 1 0.2 0.2 {}
L 4 130 10 150 10 {}
T {VSS} 125 4 0 1 0.2 0.2 {}
T {@symname} -120 -95 0 0 0.25 0.25 {}
T {@name} -120 75 0 0 0.2 0.2 {}
