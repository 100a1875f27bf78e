v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
T {@symname} -120 -90 0 0 0.3 0.3 {}
T {@name} 120 -80 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=IBG dir=out}
L 4 130 -40 150 -40 {}
T {IBG} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=LOOPO dir=inout}
L 4 130 -20 150 -20 {}
T {LOOPO} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=LOOPI dir=inout}
L 4 130 0 150 0 {}
T {LOOPI} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=VDD dir=inout}
L 4 130 20 150 20 {}
T {VDD} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
L 4 130 40 150 40 {}
T {VSS} 125 36 0 1 0.2 0.2 {}
