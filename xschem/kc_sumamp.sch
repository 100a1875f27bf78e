v {xschem version=3.4.5 file_version=1.2
Summing transimpedance amplifier
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SUMP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=SUMN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=FBP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=FBN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=IAMP}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=VSS}
T {Bias from IAMP} 0 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB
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
N 20 -330 20 -360 {lab=IAMP}
C {lab_pin.sym} 20 -360 0 1 {name=l11 lab=IAMP}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=IAMP}
N 20 -270 20 -240 {lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l13 lab=VSS}
N 20 -300 90 -300 {lab=VSS}
C {lab_pin.sym} 90 -300 0 1 {name=l14 lab=VSS}
T {IAMP diode, 20 uA: L = 1 um is the unit of
every NMOS mirror here} -60 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MT
L=1
W=75
nf=15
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
N 20 -80 20 -110 {lab=TAIL}
C {lab_pin.sym} 20 -110 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} -20 -50 0 0 {name=l16 lab=IAMP}
N 20 -20 20 10 {lab=VSS}
C {lab_pin.sym} 20 10 0 1 {name=l17 lab=VSS}
N 20 -50 90 -50 {lab=VSS}
C {lab_pin.sym} 90 -50 0 1 {name=l18 lab=VSS}
T {Tail 150 uA, 7.5x IAMP: L = 1 um keeps the
summing-node common mode from steering stage 1} -60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPDP
L=2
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
N 20 170 20 140 {lab=D1P}
C {lab_pin.sym} 20 140 0 1 {name=l19 lab=D1P}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=IAMP}
N 20 230 20 260 {lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l21 lab=VSS}
N 20 200 90 200 {lab=VSS}
C {lab_pin.sym} 90 200 0 1 {name=l22 lab=VSS}
T {15 uA pull-down, L = 2 um for low gm: with the
input pair cut off, ML1P still conducts and
turns M2N on, so the outputs cannot latch low} -60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MPDN
L=2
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
N 20 420 20 390 {lab=D1N}
C {lab_pin.sym} 20 390 0 1 {name=l23 lab=D1N}
C {lab_pin.sym} -20 450 0 0 {name=l24 lab=IAMP}
N 20 480 20 510 {lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=VSS}
N 20 450 90 450 {lab=VSS}
C {lab_pin.sym} 90 450 0 1 {name=l26 lab=VSS}
T {Twin of MPDP} -60 525 0 0 0.2 0.2 {}
T {Input pair and stage 1 loads} 500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=M1P
L=1
W=48
nf=4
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
N 520 -330 520 -360 {lab=D1P}
C {lab_pin.sym} 520 -360 0 1 {name=l27 lab=D1P}
C {lab_pin.sym} 480 -300 0 0 {name=l28 lab=SUMP}
N 520 -270 520 -240 {lab=TAIL}
C {lab_pin.sym} 520 -240 0 1 {name=l29 lab=TAIL}
N 520 -300 590 -300 {lab=VSS}
C {lab_pin.sym} 590 -300 0 1 {name=l30 lab=VSS}
T {LVT in weak inversion at 75 uA: MT keeps 0.16
V (V_dsat 0.11 V) at 0.8 V input at ss -20 C;
W L = 48 um2 holds the pair offset near 1 mV} 440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=M1N
L=1
W=48
nf=4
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
N 520 -80 520 -110 {lab=D1N}
C {lab_pin.sym} 520 -110 0 1 {name=l31 lab=D1N}
C {lab_pin.sym} 480 -50 0 0 {name=l32 lab=SUMN}
N 520 -20 520 10 {lab=TAIL}
C {lab_pin.sym} 520 10 0 1 {name=l33 lab=TAIL}
N 520 -50 590 -50 {lab=VSS}
C {lab_pin.sym} 590 -50 0 1 {name=l34 lab=VSS}
T {Twin of M1P} 440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=ML1P
L=0.5
W=2.4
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
N 520 170 520 140 {lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l36 lab=CM1}
N 520 230 520 260 {lab=D1P}
C {lab_pin.sym} 520 260 0 1 {name=l37 lab=D1P}
N 520 200 590 200 {lab=VDD}
C {lab_pin.sym} 590 200 0 1 {name=l38 lab=VDD}
T {1/100 replica of M2N at its V_sg: fixes stage
1 common mode at 5 uA with low gm} 440 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 450 0 0 {name=ML1N
L=0.5
W=2.4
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
N 520 420 520 390 {lab=VDD}
C {lab_pin.sym} 520 390 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 450 0 0 {name=l40 lab=CM1}
N 520 480 520 510 {lab=D1N}
C {lab_pin.sym} 520 510 0 1 {name=l41 lab=D1N}
N 520 450 590 450 {lab=VDD}
C {lab_pin.sym} 590 450 0 1 {name=l42 lab=VDD}
T {Twin of ML1P} 440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=ML2P
L=0.7
W=28
nf=2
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
N 1020 -330 1020 -360 {lab=VDD}
C {lab_pin.sym} 1020 -360 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l44 lab=CMC}
N 1020 -270 1020 -240 {lab=D1P}
C {lab_pin.sym} 1020 -240 0 1 {name=l45 lab=D1P}
N 1020 -300 1090 -300 {lab=VDD}
C {lab_pin.sym} 1090 -300 0 1 {name=l46 lab=VDD}
T {CMFB load, 85 uA: V_dsat 0.27 V stays under
M2's V_sg at ff 85 C; L = 0.7 um keeps the CMC
pole high} 940 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -50 0 0 {name=ML2N
L=0.7
W=28
nf=2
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
N 1020 -80 1020 -110 {lab=VDD}
C {lab_pin.sym} 1020 -110 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 980 -50 0 0 {name=l48 lab=CMC}
N 1020 -20 1020 10 {lab=D1N}
C {lab_pin.sym} 1020 10 0 1 {name=l49 lab=D1N}
N 1020 -50 1090 -50 {lab=VDD}
C {lab_pin.sym} 1090 -50 0 1 {name=l50 lab=VDD}
T {Twin of ML2P} 940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 200 0 0 {name=RCMP[39:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1000 170 1000 140 {lab=D1P,RCMP_N[38:0]}
C {lab_pin.sym} 1000 140 0 1 {name=l51 lab=D1P,RCMP_N[38:0]}
N 1000 230 1000 260 {lab=RCMP_N[38:0],CM1}
C {lab_pin.sym} 1000 260 0 1 {name=l52 lab=RCMP_N[38:0],CM1}
C {lab_pin.sym} 980 200 0 0 {name=l53 lab=VSS}
T {Stage 1 CM sense, 200 kOhm (40 units in
series): light load on D1P} 940 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 450 0 0 {name=RCMN[39:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1000 420 1000 390 {lab=D1N,RCMN_N[38:0]}
C {lab_pin.sym} 1000 390 0 1 {name=l54 lab=D1N,RCMN_N[38:0]}
N 1000 480 1000 510 {lab=RCMN_N[38:0],CM1}
C {lab_pin.sym} 1000 510 0 1 {name=l55 lab=RCMN_N[38:0],CM1}
C {lab_pin.sym} 980 450 0 0 {name=l56 lab=VSS}
T {Twin of RCMP} 940 525 0 0 0.2 0.2 {}
T {Output stage} 1500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=M2N
L=0.5
W=240
nf=24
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
C {lab_pin.sym} 1520 -360 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l58 lab=D1P}
N 1520 -270 1520 -240 {lab=OUTN}
C {lab_pin.sym} 1520 -240 0 1 {name=l59 lab=OUTN}
N 1520 -300 1590 -300 {lab=VDD}
C {lab_pin.sym} 1590 -300 0 1 {name=l60 lab=VDD}
T {450 uA, 4 mS: V_dsat 0.2 V keeps OUTN at 1.275
V on 1.71 V, L = 0.5 um for gain} 1440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -50 0 0 {name=M2P
L=0.5
W=240
nf=24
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
C {lab_pin.sym} 1520 -110 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 -50 0 0 {name=l62 lab=D1N}
N 1520 -20 1520 10 {lab=OUTP}
C {lab_pin.sym} 1520 10 0 1 {name=l63 lab=OUTP}
N 1520 -50 1590 -50 {lab=VDD}
C {lab_pin.sym} 1590 -50 0 1 {name=l64 lab=VDD}
T {Twin of M2N; D1N drives OUTP so a rise of SUMP
lowers OUTP} 1440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M3N
L=1
W=225
nf=25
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
N 1520 170 1520 140 {lab=OUTN}
C {lab_pin.sym} 1520 140 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=IAMP}
N 1520 230 1520 260 {lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l67 lab=VSS}
N 1520 200 1590 200 {lab=VSS}
C {lab_pin.sym} 1590 200 0 1 {name=l68 lab=VSS}
T {Sink 450 uA, 22.5x IAMP: V_dsat 0.12 V under
the 0.525 V low output} 1440 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M3P
L=1
W=225
nf=25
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
N 1520 420 1520 390 {lab=OUTP}
C {lab_pin.sym} 1520 390 0 1 {name=l69 lab=OUTP}
C {lab_pin.sym} 1480 450 0 0 {name=l70 lab=IAMP}
N 1520 480 1520 510 {lab=VSS}
C {lab_pin.sym} 1520 510 0 1 {name=l71 lab=VSS}
N 1520 450 1590 450 {lab=VSS}
C {lab_pin.sym} 1590 450 0 1 {name=l72 lab=VSS}
T {Twin of M3N} 1440 525 0 0 0.2 0.2 {}
T {Miller compensation} 2000 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 -300 0 0 {name=RZP[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2000 -330 2000 -360 {lab=D1P}
C {lab_pin.sym} 2000 -360 0 1 {name=l73 lab=D1P}
N 2000 -270 2000 -240 {lab=ZP}
C {lab_pin.sym} 2000 -240 0 1 {name=l74 lab=ZP}
C {lab_pin.sym} 1980 -300 0 0 {name=l75 lab=VSS}
T {Nulling resistor 2 kOhm with RZPS: poly is
linear and needs no bias, where a triode
device would have to track M2 over the D1P
swing} 1940 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2250 -300 0 0 {name=RZPS[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2250 -330 2250 -360 {lab=D1P,ZPS}
C {lab_pin.sym} 2250 -360 0 1 {name=l76 lab=D1P,ZPS}
N 2250 -270 2250 -240 {lab=ZPS,ZP}
C {lab_pin.sym} 2250 -240 0 1 {name=l77 lab=ZPS,ZP}
C {lab_pin.sym} 2230 -300 0 0 {name=l78 lab=VSS}
T {10 kOhm string across RZP: 5k || 5k || 10k of
units gives 2 kOhm} 2190 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -50 0 0 {name=CCP model=cap_mim_m3_1 W=18.56 L=18.56 MF=1 spiceprefix=X}
N 2000 -80 2000 -110 {lab=ZP}
C {lab_pin.sym} 2000 -110 0 1 {name=l79 lab=ZP}
N 2000 -20 2000 10 {lab=OUTN}
C {lab_pin.sym} 2000 10 0 1 {name=l80 lab=OUTN}
T {Miller 0.7 pF: loop crossover near 90 MHz,
slew 107 V/us; bottom plate on the output} 1940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 200 0 0 {name=RZN[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2000 170 2000 140 {lab=D1N}
C {lab_pin.sym} 2000 140 0 1 {name=l81 lab=D1N}
N 2000 230 2000 260 {lab=ZN}
C {lab_pin.sym} 2000 260 0 1 {name=l82 lab=ZN}
C {lab_pin.sym} 1980 200 0 0 {name=l83 lab=VSS}
T {Twin of RZP} 1940 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2250 200 0 0 {name=RZNS[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2250 170 2250 140 {lab=D1N,ZNS}
C {lab_pin.sym} 2250 140 0 1 {name=l84 lab=D1N,ZNS}
N 2250 230 2250 260 {lab=ZNS,ZN}
C {lab_pin.sym} 2250 260 0 1 {name=l85 lab=ZNS,ZN}
C {lab_pin.sym} 2230 200 0 0 {name=l86 lab=VSS}
T {Twin of RZPS} 2190 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 450 0 0 {name=CCN model=cap_mim_m3_1 W=18.56 L=18.56 MF=1 spiceprefix=X}
N 2000 420 2000 390 {lab=ZN}
C {lab_pin.sym} 2000 390 0 1 {name=l87 lab=ZN}
N 2000 480 2000 510 {lab=OUTP}
C {lab_pin.sym} 2000 510 0 1 {name=l88 lab=OUTP}
T {Twin of CCP} 1940 525 0 0 0.2 0.2 {}
T {Feedback networks} 2600 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 -300 0 0 {name=RFP[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2600 -330 2600 -360 {lab=OUTP,RFP_N}
C {lab_pin.sym} 2600 -360 0 1 {name=l89 lab=OUTP,RFP_N}
N 2600 -270 2600 -240 {lab=RFP_N,FBP}
C {lab_pin.sym} 2600 -240 0 1 {name=l90 lab=RFP_N,FBP}
C {lab_pin.sym} 2580 -300 0 0 {name=l91 lab=VSS}
T {R_f = 10 kOhm, 2 units in series} 2540 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -50 0 0 {name=CFP model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
N 2600 -80 2600 -110 {lab=FBP}
C {lab_pin.sym} 2600 -110 0 1 {name=l92 lab=FBP}
N 2600 -20 2600 10 {lab=OUTP}
C {lab_pin.sym} 2600 10 0 1 {name=l93 lab=OUTP}
T {C_f 0.3 pF: 53 MHz transimpedance pole, sets
the feedback factor above it} 2540 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 200 0 0 {name=RFN[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2600 170 2600 140 {lab=OUTN,RFN_N}
C {lab_pin.sym} 2600 140 0 1 {name=l94 lab=OUTN,RFN_N}
N 2600 230 2600 260 {lab=RFN_N,FBN}
C {lab_pin.sym} 2600 260 0 1 {name=l95 lab=RFN_N,FBN}
C {lab_pin.sym} 2580 200 0 0 {name=l96 lab=VSS}
T {Twin of RFP} 2540 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 450 0 0 {name=CFN model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
N 2600 420 2600 390 {lab=FBN}
C {lab_pin.sym} 2600 390 0 1 {name=l97 lab=FBN}
N 2600 480 2600 510 {lab=OUTN}
C {lab_pin.sym} 2600 510 0 1 {name=l98 lab=OUTN}
T {Twin of CFP} 2540 525 0 0 0.2 0.2 {}
T {Wire loads} 3100 -430 0 0 0.3 0.3 {}
C {capa.sym} 3100 -300 0 0 {name=Cwire_outp
m=1
value=20f}
N 3100 -330 3100 -360 {lab=OUTP}
C {lab_pin.sym} 3100 -360 0 1 {name=l99 lab=OUTP}
N 3100 -270 3100 -240 {lab=VSS}
C {lab_pin.sym} 3100 -240 0 1 {name=l100 lab=VSS}
T {200 um of metal 3 from the output stage to the
feedback network and the block edge} 3040 -225 0 0 0.2 0.2 {}
C {capa.sym} 3100 -50 0 0 {name=Cwire_outn
m=1
value=20f}
N 3100 -80 3100 -110 {lab=OUTN}
C {lab_pin.sym} 3100 -110 0 1 {name=l101 lab=OUTN}
N 3100 -20 3100 10 {lab=VSS}
C {lab_pin.sym} 3100 10 0 1 {name=l102 lab=VSS}
T {Same length as Cwire_outp} 3040 25 0 0 0.2 0.2 {}
C {capa.sym} 3100 200 0 0 {name=Cwire_sump
m=1
value=10f}
N 3100 170 3100 140 {lab=SUMP}
C {lab_pin.sym} 3100 140 0 1 {name=l103 lab=SUMP}
N 3100 230 3100 260 {lab=VSS}
C {lab_pin.sym} 3100 260 0 1 {name=l104 lab=VSS}
T {100 um of metal 2 from the block edge to M1P} 3040 275 0 0 0.2 0.2 {}
C {capa.sym} 3100 450 0 0 {name=Cwire_sumn
m=1
value=10f}
N 3100 420 3100 390 {lab=SUMN}
C {lab_pin.sym} 3100 390 0 1 {name=l105 lab=SUMN}
N 3100 480 3100 510 {lab=VSS}
C {lab_pin.sym} 3100 510 0 1 {name=l106 lab=VSS}
T {Same length as Cwire_sump} 3040 525 0 0 0.2 0.2 {}
