v {xschem version=3.4.5 file_version=1.2
Common-mode feedback amplifier
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VCMREF}
C {opin.sym} -400 -210 0 0 {name=p4 lab=CMC}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=ICMFB}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {Bias from ICMFB} 0 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MD
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -330 20 -360 {lab=ICMFB}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=ICMFB}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=ICMFB}
N 20 -270 20 -240 {lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l10 lab=VSS}
N 20 -300 90 -300 {lab=VSS}
C {lab_pin.sym} 90 -300 0 1 {name=l11 lab=VSS}
T {ICMFB diode, 10 uA: same unit as the
amplifier's bias diode} -60 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MCTP
L=1
W=50
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -80 20 -110 {lab=CTP}
C {lab_pin.sym} 20 -110 0 1 {name=l12 lab=CTP}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=ICMFB}
N 20 -20 20 10 {lab=VSS}
C {lab_pin.sym} 20 10 0 1 {name=l14 lab=VSS}
N 20 -50 90 -50 {lab=VSS}
C {lab_pin.sym} 90 -50 0 1 {name=l15 lab=VSS}
T {Tail 50 uA per side: MD1 at 50 uA keeps the
CMC pole well above the CM crossover} -60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCTN
L=1
W=50
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 170 20 140 {lab=CTN}
C {lab_pin.sym} 20 140 0 1 {name=lt12 lab=CTN}
C {lab_pin.sym} -20 200 0 0 {name=lt13 lab=ICMFB}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=lt14 lab=VSS}
N 20 200 90 200 {lab=VSS}
C {lab_pin.sym} 90 200 0 1 {name=lt15 lab=VSS}
T {Twin of MCTP} -60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 450 0 0 {name=RCD[2:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 0 420 0 390 {lab=CTP}
C {lab_pin.sym} 0 390 0 1 {name=lr1 lab=CTP}
N 0 480 0 510 {lab=CTN}
C {lab_pin.sym} 0 510 0 1 {name=lr2 lab=CTN}
C {lab_pin.sym} -20 450 0 0 {name=lr3 lab=VSS}
T {Degeneration 1.7 kOhm (3 units in parallel)
between the split tails sets the CM crossover} -60 525 0 0 0.2 0.2 {}
T {Sense and pair} 500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -300 0 0 {name=RSP[19:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 500 -330 500 -360 {lab=OUTP,RSP_N[18:0]}
C {lab_pin.sym} 500 -360 0 1 {name=l16 lab=OUTP,RSP_N[18:0]}
N 500 -270 500 -240 {lab=RSP_N[18:0],VS}
C {lab_pin.sym} 500 -240 0 1 {name=l17 lab=RSP_N[18:0],VS}
C {lab_pin.sym} 480 -300 0 0 {name=l18 lab=VSS}
T {Sense 100 kOhm (20 units): loads each output
far less than the output stage's 3 kOhm} 440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -50 0 0 {name=CSP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 500 -80 500 -110 {lab=VS}
C {lab_pin.sym} 500 -110 0 1 {name=l19 lab=VS}
N 500 -20 500 10 {lab=OUTP}
C {lab_pin.sym} 500 10 0 1 {name=l20 lab=OUTP}
T {0.1 pF across RSP keeps the sense flat past
the CM crossover} 440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 200 0 0 {name=RSN[19:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 500 170 500 140 {lab=OUTN,RSN_N[18:0]}
C {lab_pin.sym} 500 140 0 1 {name=l21 lab=OUTN,RSN_N[18:0]}
N 500 230 500 260 {lab=RSN_N[18:0],VS}
C {lab_pin.sym} 500 260 0 1 {name=l22 lab=RSN_N[18:0],VS}
C {lab_pin.sym} 480 200 0 0 {name=l23 lab=VSS}
T {Twin of RSP} 440 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=CSN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 500 420 500 390 {lab=VS}
C {lab_pin.sym} 500 390 0 1 {name=l24 lab=VS}
N 500 480 500 510 {lab=OUTN}
C {lab_pin.sym} 500 510 0 1 {name=l25 lab=OUTN}
T {Twin of CSP} 440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MC1
L=0.5
W=8.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 -330 1020 -360 {lab=CMC}
C {lab_pin.sym} 1020 -360 0 1 {name=l26 lab=CMC}
C {lab_pin.sym} 980 -300 0 0 {name=l27 lab=VS}
N 1020 -270 1020 -240 {lab=CTP}
C {lab_pin.sym} 1020 -240 0 1 {name=l28 lab=CTP}
N 1020 -300 1090 -300 {lab=VSS}
C {lab_pin.sym} 1090 -300 0 1 {name=l29 lab=VSS}
T {LVT pair at 50 uA per side: with RCD the CM
loop crosses over near 75 MHz at tt} 940 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -50 0 0 {name=MC2
L=0.5
W=8.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 -80 1020 -110 {lab=DR}
C {lab_pin.sym} 1020 -110 0 1 {name=l30 lab=DR}
C {lab_pin.sym} 980 -50 0 0 {name=l31 lab=VCMREF}
N 1020 -20 1020 10 {lab=CTN}
C {lab_pin.sym} 1020 10 0 1 {name=l32 lab=CTN}
N 1020 -50 1090 -50 {lab=VSS}
C {lab_pin.sym} 1090 -50 0 1 {name=l33 lab=VSS}
T {Twin of MC1} 940 25 0 0 0.2 0.2 {}
T {Loads} 1500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MD1
L=0.7
W=16.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 -330 1520 -360 {lab=VDD}
C {lab_pin.sym} 1520 -360 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l35 lab=CMC}
N 1520 -270 1520 -240 {lab=CMC}
C {lab_pin.sym} 1520 -240 0 1 {name=l36 lab=CMC}
N 1520 -300 1590 -300 {lab=VDD}
C {lab_pin.sym} 1590 -300 0 1 {name=l37 lab=VDD}
T {CMC diode, 50 uA: ML2 in the amplifier is 0.96
times this device and carries 48 uA, so the
pair balances at VOCM = VCMREF} 1440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -50 0 0 {name=MD2
L=0.7
W=16.1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 -80 1520 -110 {lab=VDD}
C {lab_pin.sym} 1520 -110 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1480 -50 0 0 {name=l39 lab=DR}
N 1520 -20 1520 10 {lab=DR}
C {lab_pin.sym} 1520 10 0 1 {name=l40 lab=DR}
N 1520 -50 1590 -50 {lab=VDD}
C {lab_pin.sym} 1590 -50 0 1 {name=l41 lab=VDD}
T {Matches MD1 so both drains sit at one voltage} 1440 25 0 0 0.2 0.2 {}
