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
L 4 -150 -190 150 -190 {}
L 4 -150 190 150 190 {}
L 4 -150 -190 -150 190 {}
L 4 150 -190 150 190 {}
T {@symname} -140 -220 0 0 0.3 0.3 {}
T {@name} 140 -210 0 1 0.2 0.2 {}
B 5 -172.5 -172.5 -167.5 -167.5 {name=IBG dir=in}
L 4 -170 -170 -150 -170 {}
T {IBG} -145 -174 0 0 0.2 0.2 {}
B 5 -172.5 -152.5 -167.5 -147.5 {name=RANGE dir=in}
L 4 -170 -150 -150 -150 {}
T {RANGE} -145 -154 0 0 0.2 0.2 {}
B 5 -172.5 -132.5 -167.5 -127.5 {name=PTRIM3 dir=in}
L 4 -170 -130 -150 -130 {}
T {PTRIM3} -145 -134 0 0 0.2 0.2 {}
B 5 -172.5 -112.5 -167.5 -107.5 {name=PTRIM2 dir=in}
L 4 -170 -110 -150 -110 {}
T {PTRIM2} -145 -114 0 0 0.2 0.2 {}
B 5 -172.5 -92.5 -167.5 -87.5 {name=PTRIM1 dir=in}
L 4 -170 -90 -150 -90 {}
T {PTRIM1} -145 -94 0 0 0.2 0.2 {}
B 5 -172.5 -72.5 -167.5 -67.5 {name=PTRIM0 dir=in}
L 4 -170 -70 -150 -70 {}
T {PTRIM0} -145 -74 0 0 0.2 0.2 {}
B 5 167.5 -172.5 172.5 -167.5 {name=ITAIL16 dir=out}
L 4 150 -170 170 -170 {}
T {ITAIL16} 145 -174 0 1 0.2 0.2 {}
B 5 167.5 -152.5 172.5 -147.5 {name=ITAIL5 dir=out}
L 4 150 -150 170 -150 {}
T {ITAIL5} 145 -154 0 1 0.2 0.2 {}
B 5 167.5 -132.5 172.5 -127.5 {name=ITAIL2 dir=out}
L 4 150 -130 170 -130 {}
T {ITAIL2} 145 -134 0 1 0.2 0.2 {}
B 5 167.5 -112.5 172.5 -107.5 {name=ITAIL1 dir=out}
L 4 150 -110 170 -110 {}
T {ITAIL1} 145 -114 0 1 0.2 0.2 {}
B 5 167.5 -92.5 172.5 -87.5 {name=IC16 dir=out}
L 4 150 -90 170 -90 {}
T {IC16} 145 -94 0 1 0.2 0.2 {}
B 5 167.5 -72.5 172.5 -67.5 {name=IC5 dir=out}
L 4 150 -70 170 -70 {}
T {IC5} 145 -74 0 1 0.2 0.2 {}
B 5 167.5 -52.5 172.5 -47.5 {name=IC2 dir=out}
L 4 150 -50 170 -50 {}
T {IC2} 145 -54 0 1 0.2 0.2 {}
B 5 167.5 -32.5 172.5 -27.5 {name=IC1 dir=out}
L 4 150 -30 170 -30 {}
T {IC1} 145 -34 0 1 0.2 0.2 {}
B 5 167.5 -12.5 172.5 -7.5 {name=SUMP dir=out}
L 4 150 -10 170 -10 {}
T {SUMP} 145 -14 0 1 0.2 0.2 {}
B 5 167.5 7.5 172.5 12.5 {name=SUMN dir=out}
L 4 150 10 170 10 {}
T {SUMN} 145 6 0 1 0.2 0.2 {}
B 5 167.5 27.5 172.5 32.5 {name=NCASC dir=out}
L 4 150 30 170 30 {}
T {NCASC} 145 26 0 1 0.2 0.2 {}
B 5 167.5 47.5 172.5 52.5 {name=IAMP dir=out}
L 4 150 50 170 50 {}
T {IAMP} 145 46 0 1 0.2 0.2 {}
B 5 167.5 67.5 172.5 72.5 {name=ICMFB dir=out}
L 4 150 70 170 70 {}
T {ICMFB} 145 66 0 1 0.2 0.2 {}
B 5 167.5 87.5 172.5 92.5 {name=VCMREF dir=out}
L 4 150 90 170 90 {}
T {VCMREF} 145 86 0 1 0.2 0.2 {}
B 5 167.5 107.5 172.5 112.5 {name=LOOPO dir=inout}
L 4 150 110 170 110 {}
T {LOOPO} 145 106 0 1 0.2 0.2 {}
B 5 167.5 127.5 172.5 132.5 {name=LOOPI dir=inout}
L 4 150 130 170 130 {}
T {LOOPI} 145 126 0 1 0.2 0.2 {}
B 5 167.5 147.5 172.5 152.5 {name=VDD dir=inout}
L 4 150 150 170 150 {}
T {VDD} 145 146 0 1 0.2 0.2 {}
B 5 167.5 167.5 172.5 172.5 {name=VSS dir=inout}
L 4 150 170 170 170 {}
T {VSS} 145 166 0 1 0.2 0.2 {}
