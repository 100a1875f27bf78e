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
C {lab_pin.sym} 20 -360 0 1 {name=l1 lab=IAMP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IAMP}
N 20 -270 20 -240 {lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=VSS}
N 20 -300 90 -300 {lab=VSS}
C {lab_pin.sym} 90 -300 0 1 {name=l4 lab=VSS}
T {IAMP diode, 20 uA. L = 1 um is the unit of
every NMOS mirror here} -60 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MBP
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
N 20 -80 20 -110 {lab=VBP}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} -20 -50 0 0 {name=l6 lab=IAMP}
N 20 -20 20 10 {lab=VSS}
C {lab_pin.sym} 20 10 0 1 {name=l7 lab=VSS}
N 20 -50 90 -50 {lab=VSS}
C {lab_pin.sym} 90 -50 0 1 {name=l8 lab=VSS}
T {20 uA down the PMOS class-AB stack} -60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPD1
L=0.5
W=5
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
N 20 170 20 140 {lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=VP1}
N 20 230 20 260 {lab=VP1}
C {lab_pin.sym} 20 260 0 1 {name=l11 lab=VP1}
N 20 200 90 200 {lab=VDD}
C {lab_pin.sym} 90 200 0 1 {name=l12 lab=VDD}
T {One finger of M2N (1/15): with MPD2 it sets
V_sg(M2N) + V_sg(MAPP), so M2N idles near
260 uA (140 to 340 uA over corners)} -60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MPD2
L=0.5
W=16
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
N 20 420 20 390 {lab=VP1}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=VP1}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=VBP}
N 20 480 20 510 {lab=VBP}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VBP}
N 20 450 90 450 {lab=VDD}
C {lab_pin.sym} 90 450 0 1 {name=l16 lab=VDD}
T {Replica of MAPP at its current. W = 16 um
keeps the stack inside 1.71 V at ss -20 C} -60 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPS
L=0.5
W=10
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
N 20 670 20 640 {lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=VP1}
N 20 730 20 760 {lab=VBN}
C {lab_pin.sym} 20 760 0 1 {name=l19 lab=VBN}
N 20 700 90 700 {lab=VDD}
C {lab_pin.sym} 90 700 0 1 {name=l20 lab=VDD}
T {40 uA into the NMOS class-AB stack: V_sd
stays above V_dsat at ss -20 C} -60 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 950 0 0 {name=MND2
L=0.5
W=16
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
N 20 920 20 890 {lab=VBN}
C {lab_pin.sym} 20 890 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} -20 950 0 0 {name=l22 lab=VBN}
N 20 980 20 1010 {lab=VN1}
C {lab_pin.sym} 20 1010 0 1 {name=l23 lab=VN1}
N 20 950 90 950 {lab=VSS}
C {lab_pin.sym} 90 950 0 1 {name=l24 lab=VSS}
T {Two MANP fingers at twice its current} -60 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MND1
L=0.5
W=5
nf=1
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
N 20 1170 20 1140 {lab=VN1}
C {lab_pin.sym} 20 1140 0 1 {name=l25 lab=VN1}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=VN1}
N 20 1230 20 1260 {lab=VSS}
C {lab_pin.sym} 20 1260 0 1 {name=l27 lab=VSS}
N 20 1200 90 1200 {lab=VSS}
C {lab_pin.sym} 90 1200 0 1 {name=l28 lab=VSS}
T {One finger of M3N (1/8) at 40 uA: with MND2
it sets V_gs(M3N) + V_gs(MANP)} -60 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MTR
L=1
W=26.5
nf=5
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
N 20 1420 20 1390 {lab=TR}
C {lab_pin.sym} 20 1390 0 1 {name=l29 lab=TR}
C {lab_pin.sym} -20 1450 0 0 {name=l30 lab=IAMP}
N 20 1480 20 1510 {lab=VSS}
C {lab_pin.sym} 20 1510 0 1 {name=l31 lab=VSS}
N 20 1450 90 1450 {lab=VSS}
C {lab_pin.sym} 90 1450 0 1 {name=l32 lab=VSS}
T {Replica tail, 53 uA} -60 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=M1RP
L=0.5
W=12
nf=1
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
N 20 1670 20 1640 {lab=VR}
C {lab_pin.sym} 20 1640 0 1 {name=l33 lab=VR}
C {lab_pin.sym} -20 1700 0 0 {name=l34 lab=SUMP}
N 20 1730 20 1760 {lab=TR}
C {lab_pin.sym} 20 1760 0 1 {name=l35 lab=TR}
N 20 1700 90 1700 {lab=VSS}
C {lab_pin.sym} 90 1700 0 1 {name=l36 lab=VSS}
T {Replica of the input pair at its current
density. Its current vanishes when both
summing nodes fall, and MLFP and MLFN with it,
so the fixed loads cannot hold the outputs low} -60 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1950 0 0 {name=M1RN
L=0.5
W=12
nf=1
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
N 20 1920 20 1890 {lab=VR}
C {lab_pin.sym} 20 1890 0 1 {name=l37 lab=VR}
C {lab_pin.sym} -20 1950 0 0 {name=l38 lab=SUMN}
N 20 1980 20 2010 {lab=TR}
C {lab_pin.sym} 20 2010 0 1 {name=l39 lab=TR}
N 20 1950 90 1950 {lab=VSS}
C {lab_pin.sym} 90 1950 0 1 {name=l40 lab=VSS}
T {Twin of M1RP} -60 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MPR
L=2
W=20
nf=4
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
N 20 2170 20 2140 {lab=VDD}
C {lab_pin.sym} 20 2140 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l42 lab=VR}
N 20 2230 20 2260 {lab=VR}
C {lab_pin.sym} 20 2260 0 1 {name=l43 lab=VR}
N 20 2200 90 2200 {lab=VDD}
C {lab_pin.sym} 90 2200 0 1 {name=l44 lab=VDD}
T {Replica diode: MLFP and MLFN are 3 times it.
L = 2 um as in the loads. VR still releases
them within a few ns} -60 2275 0 0 0.2 0.2 {}
T {Degenerated input pair} 500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=M1P
L=0.5
W=96
nf=8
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
C {lab_pin.sym} 520 -360 0 1 {name=l45 lab=D1P}
C {lab_pin.sym} 480 -300 0 0 {name=l46 lab=SUMP}
N 520 -270 520 -240 {lab=SP}
C {lab_pin.sym} 520 -240 0 1 {name=l47 lab=SP}
N 520 -300 590 -300 {lab=VSS}
C {lab_pin.sym} 590 -300 0 1 {name=l48 lab=VSS}
T {LVT pair at 168 uA. L = 0.5 um keeps V_gs
low, so the tails hold 0.29 V at a 0.9 V input
(0.25 V at ss -20 C); W L = 48 um2 for the
offset} 440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -50 0 0 {name=M1N
L=0.5
W=96
nf=8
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
C {lab_pin.sym} 520 -110 0 1 {name=l49 lab=D1N}
C {lab_pin.sym} 480 -50 0 0 {name=l50 lab=SUMN}
N 520 -20 520 10 {lab=SN}
C {lab_pin.sym} 520 10 0 1 {name=l51 lab=SN}
N 520 -50 590 -50 {lab=VSS}
C {lab_pin.sym} 590 -50 0 1 {name=l52 lab=VSS}
T {Twin of M1P} 440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 200 0 0 {name=RS[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 500 170 500 140 {lab=SP}
C {lab_pin.sym} 500 140 0 1 {name=l53 lab=SP}
N 500 230 500 260 {lab=SN}
C {lab_pin.sym} 500 260 0 1 {name=l54 lab=SN}
C {lab_pin.sym} 480 200 0 0 {name=l55 lab=VSS}
T {Degeneration 2.5 kOhm (2 units in parallel):
gm falls to about 0.6 mS, so C_c can be small
and stage 1 slews at 168 uA / 0.45 pF} 440 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MKP
L=1
W=20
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
N 520 420 520 390 {lab=D1P}
C {lab_pin.sym} 520 390 0 1 {name=l56 lab=D1P}
C {lab_pin.sym} 480 450 0 0 {name=l57 lab=SUMP}
N 520 480 520 510 {lab=SN}
C {lab_pin.sym} 520 510 0 1 {name=l58 lab=SN}
N 520 450 590 450 {lab=VSS}
C {lab_pin.sym} 590 450 0 1 {name=l59 lab=VSS}
T {Slew catch, 2 uA at balance at tt, 1.5 to 3 uA
over corners (regular V_th):
it takes the far tail into D1P once the pair
is overdriven, so stage 1 still switches both
tails although RS drops only 0.25 V} 440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MKN
L=1
W=20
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
N 520 670 520 640 {lab=D1N}
C {lab_pin.sym} 520 640 0 1 {name=l60 lab=D1N}
C {lab_pin.sym} 480 700 0 0 {name=l61 lab=SUMN}
N 520 730 520 760 {lab=SP}
C {lab_pin.sym} 520 760 0 1 {name=l62 lab=SP}
N 520 700 590 700 {lab=VSS}
C {lab_pin.sym} 590 700 0 1 {name=l63 lab=VSS}
T {Twin of MKP} 440 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=MTP
L=1
W=84.2
nf=17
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
N 520 920 520 890 {lab=SP}
C {lab_pin.sym} 520 890 0 1 {name=l64 lab=SP}
C {lab_pin.sym} 480 950 0 0 {name=l65 lab=IAMP}
N 520 980 520 1010 {lab=VSS}
C {lab_pin.sym} 520 1010 0 1 {name=l66 lab=VSS}
N 520 950 590 950 {lab=VSS}
C {lab_pin.sym} 590 950 0 1 {name=l67 lab=VSS}
T {Tail 168 uA, 8.42 x IAMP} 440 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MTN
L=1
W=84.2
nf=17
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
N 520 1170 520 1140 {lab=SN}
C {lab_pin.sym} 520 1140 0 1 {name=l68 lab=SN}
C {lab_pin.sym} 480 1200 0 0 {name=l69 lab=IAMP}
N 520 1230 520 1260 {lab=VSS}
C {lab_pin.sym} 520 1260 0 1 {name=l70 lab=VSS}
N 520 1200 590 1200 {lab=VSS}
C {lab_pin.sym} 590 1200 0 1 {name=l71 lab=VSS}
T {Twin of MTP} 440 1275 0 0 0.2 0.2 {}
T {Stage 1 loads} 1000 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=ML2P
L=0.7
W=15.5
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
C {lab_pin.sym} 1020 -360 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l73 lab=CMC}
N 1020 -270 1020 -240 {lab=D1P}
C {lab_pin.sym} 1020 -240 0 1 {name=l74 lab=D1P}
N 1020 -300 1090 -300 {lab=VDD}
C {lab_pin.sym} 1090 -300 0 1 {name=l75 lab=VDD}
T {CMFB load, 48 uA: 0.96 x MD1 of kc_cmfb, so
the CMFB pair balances at VOCM = VCMREF} 940 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -50 0 0 {name=ML2N
L=0.7
W=15.5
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
C {lab_pin.sym} 1020 -110 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 980 -50 0 0 {name=l77 lab=CMC}
N 1020 -20 1020 10 {lab=D1N}
C {lab_pin.sym} 1020 10 0 1 {name=l78 lab=D1N}
N 1020 -50 1090 -50 {lab=VDD}
C {lab_pin.sym} 1090 -50 0 1 {name=l79 lab=VDD}
T {Twin of ML2P} 940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=ML1P
L=1
W=2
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
N 1020 170 1020 140 {lab=VDD}
C {lab_pin.sym} 1020 140 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l81 lab=CM1}
N 1020 230 1020 260 {lab=D1P}
C {lab_pin.sym} 1020 260 0 1 {name=l82 lab=D1P}
N 1020 200 1090 200 {lab=VDD}
C {lab_pin.sym} 1090 200 0 1 {name=l83 lab=VDD}
T {Biased from the stage 1 common mode: fixes
it at about 2.6 uA with low gm. L = 1 um
for matching} 940 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 450 0 0 {name=ML1N
L=1
W=2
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
N 1020 420 1020 390 {lab=VDD}
C {lab_pin.sym} 1020 390 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 980 450 0 0 {name=l85 lab=CM1}
N 1020 480 1020 510 {lab=D1N}
C {lab_pin.sym} 1020 510 0 1 {name=l86 lab=D1N}
N 1020 450 1090 450 {lab=VDD}
C {lab_pin.sym} 1090 450 0 1 {name=l87 lab=VDD}
T {Twin of ML1P} 940 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=MLFP
L=2
W=60
nf=12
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
N 1020 670 1020 640 {lab=VDD}
C {lab_pin.sym} 1020 640 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 980 700 0 0 {name=l89 lab=VR}
N 1020 730 1020 760 {lab=D1P}
C {lab_pin.sym} 1020 760 0 1 {name=l90 lab=D1P}
N 1020 700 1090 700 {lab=VDD}
C {lab_pin.sym} 1090 700 0 1 {name=l91 lab=VDD}
T {Load 152 uA set by the replica. Its rise with the
summing nodes' common mode matches that of the
tails, so the common mode returned through R_f
does not reverse the CMFB loop. L = 2 um for the
output offset} 940 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 950 0 0 {name=MLFN
L=2
W=60
nf=12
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
N 1020 920 1020 890 {lab=VDD}
C {lab_pin.sym} 1020 890 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 980 950 0 0 {name=l93 lab=VR}
N 1020 980 1020 1010 {lab=D1N}
C {lab_pin.sym} 1020 1010 0 1 {name=l94 lab=D1N}
N 1020 950 1090 950 {lab=VDD}
C {lab_pin.sym} 1090 950 0 1 {name=l95 lab=VDD}
T {Twin of MLFP} 940 1025 0 0 0.2 0.2 {}
T {Stage 1 CM sense} 1500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -300 0 0 {name=RCMP[39:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1500 -330 1500 -360 {lab=D1P,RCMP_N[38:0]}
C {lab_pin.sym} 1500 -360 0 1 {name=l96 lab=D1P,RCMP_N[38:0]}
N 1500 -270 1500 -240 {lab=RCMP_N[38:0],CM1}
C {lab_pin.sym} 1500 -240 0 1 {name=l97 lab=RCMP_N[38:0],CM1}
C {lab_pin.sym} 1480 -300 0 0 {name=l98 lab=VSS}
T {Stage 1 CM sense, 200 kOhm (40 units in
series): light load on D1P} 1440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -50 0 0 {name=RCMN[39:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 1500 -80 1500 -110 {lab=D1N,RCMN_N[38:0]}
C {lab_pin.sym} 1500 -110 0 1 {name=l99 lab=D1N,RCMN_N[38:0]}
N 1500 -20 1500 10 {lab=RCMN_N[38:0],CM1}
C {lab_pin.sym} 1500 10 0 1 {name=l100 lab=RCMN_N[38:0],CM1}
C {lab_pin.sym} 1480 -50 0 0 {name=l101 lab=VSS}
T {Twin of RCMP} 1440 25 0 0 0.2 0.2 {}
T {Class-AB control} 2000 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MAPP
L=0.5
W=16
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
N 2020 -330 2020 -360 {lab=D1P}
C {lab_pin.sym} 2020 -360 0 1 {name=l102 lab=D1P}
C {lab_pin.sym} 1980 -300 0 0 {name=l103 lab=VBP}
N 2020 -270 2020 -240 {lab=G1P}
C {lab_pin.sym} 2020 -240 0 1 {name=l104 lab=G1P}
N 2020 -300 2090 -300 {lab=VDD}
C {lab_pin.sym} 2090 -300 0 1 {name=l105 lab=VDD}
T {Class-AB control, 20 uA each side: with MANP
it holds both translinear loops and carries the
stage 1 signal from D1P to G1P} 1940 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -50 0 0 {name=MANP
L=0.5
W=8
nf=1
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
N 2020 -80 2020 -110 {lab=D1P}
C {lab_pin.sym} 2020 -110 0 1 {name=l106 lab=D1P}
C {lab_pin.sym} 1980 -50 0 0 {name=l107 lab=VBN}
N 2020 -20 2020 10 {lab=G1P}
C {lab_pin.sym} 2020 10 0 1 {name=l108 lab=G1P}
N 2020 -50 2090 -50 {lab=VSS}
C {lab_pin.sym} 2090 -50 0 1 {name=l109 lab=VSS}
T {NMOS half of the control} 1940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MBSP
L=1
W=20
nf=4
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
N 2020 170 2020 140 {lab=G1P}
C {lab_pin.sym} 2020 140 0 1 {name=l110 lab=G1P}
C {lab_pin.sym} 1980 200 0 0 {name=l111 lab=IAMP}
N 2020 230 2020 260 {lab=VSS}
C {lab_pin.sym} 2020 260 0 1 {name=l112 lab=VSS}
N 2020 200 2090 200 {lab=VSS}
C {lab_pin.sym} 2090 200 0 1 {name=l113 lab=VSS}
T {40 uA sink of the control. With the pair off
it pulls D1P down and turns M2N on, so the
outputs cannot latch low} 1940 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 450 0 0 {name=MAPN
L=0.5
W=16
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
N 2020 420 2020 390 {lab=D1N}
C {lab_pin.sym} 2020 390 0 1 {name=l114 lab=D1N}
C {lab_pin.sym} 1980 450 0 0 {name=l115 lab=VBP}
N 2020 480 2020 510 {lab=G1N}
C {lab_pin.sym} 2020 510 0 1 {name=l116 lab=G1N}
N 2020 450 2090 450 {lab=VDD}
C {lab_pin.sym} 2090 450 0 1 {name=l117 lab=VDD}
T {Twin of MAPP} 1940 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=MANN
L=0.5
W=8
nf=1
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
N 2020 670 2020 640 {lab=D1N}
C {lab_pin.sym} 2020 640 0 1 {name=l118 lab=D1N}
C {lab_pin.sym} 1980 700 0 0 {name=l119 lab=VBN}
N 2020 730 2020 760 {lab=G1N}
C {lab_pin.sym} 2020 760 0 1 {name=l120 lab=G1N}
N 2020 700 2090 700 {lab=VSS}
C {lab_pin.sym} 2090 700 0 1 {name=l121 lab=VSS}
T {Twin of MANP} 1940 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 950 0 0 {name=MBSN
L=1
W=20
nf=4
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
N 2020 920 2020 890 {lab=G1N}
C {lab_pin.sym} 2020 890 0 1 {name=l122 lab=G1N}
C {lab_pin.sym} 1980 950 0 0 {name=l123 lab=IAMP}
N 2020 980 2020 1010 {lab=VSS}
C {lab_pin.sym} 2020 1010 0 1 {name=l124 lab=VSS}
N 2020 950 2090 950 {lab=VSS}
C {lab_pin.sym} 2090 950 0 1 {name=l125 lab=VSS}
T {Twin of MBSP} 1940 1025 0 0 0.2 0.2 {}
T {Output stage} 2500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -300 0 0 {name=M2N
L=0.5
W=75
nf=15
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
N 2520 -330 2520 -360 {lab=VDD}
C {lab_pin.sym} 2520 -360 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 2480 -300 0 0 {name=l127 lab=D1P}
N 2520 -270 2520 -240 {lab=OUTN}
C {lab_pin.sym} 2520 -240 0 1 {name=l128 lab=OUTN}
N 2520 -300 2590 -300 {lab=VDD}
C {lab_pin.sym} 2590 -300 0 1 {name=l129 lab=VDD}
T {Output PMOS, 260 uA idle in 5 um fingers:
keeps OUTN at 1.275 V on 1.71 V} 2440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -50 0 0 {name=M2P
L=0.5
W=75
nf=15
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
N 2520 -80 2520 -110 {lab=VDD}
C {lab_pin.sym} 2520 -110 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 2480 -50 0 0 {name=l131 lab=D1N}
N 2520 -20 2520 10 {lab=OUTP}
C {lab_pin.sym} 2520 10 0 1 {name=l132 lab=OUTP}
N 2520 -50 2590 -50 {lab=VDD}
C {lab_pin.sym} 2590 -50 0 1 {name=l133 lab=VDD}
T {Twin of M2N; D1N drives OUTP so a rise of
SUMP lowers OUTP} 2440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M3N
L=0.5
W=40
nf=8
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
N 2520 170 2520 140 {lab=OUTN}
C {lab_pin.sym} 2520 140 0 1 {name=l134 lab=OUTN}
C {lab_pin.sym} 2480 200 0 0 {name=l135 lab=G1P}
N 2520 230 2520 260 {lab=VSS}
C {lab_pin.sym} 2520 260 0 1 {name=l136 lab=VSS}
N 2520 200 2590 200 {lab=VSS}
C {lab_pin.sym} 2590 200 0 1 {name=l137 lab=VSS}
T {Output NMOS, driven through the control: it
sinks several mA on a falling edge, where a
fixed sink slewed at 0.1 V/ns} 2440 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=M3P
L=0.5
W=40
nf=8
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
N 2520 420 2520 390 {lab=OUTP}
C {lab_pin.sym} 2520 390 0 1 {name=l138 lab=OUTP}
C {lab_pin.sym} 2480 450 0 0 {name=l139 lab=G1N}
N 2520 480 2520 510 {lab=VSS}
C {lab_pin.sym} 2520 510 0 1 {name=l140 lab=VSS}
N 2520 450 2590 450 {lab=VSS}
C {lab_pin.sym} 2590 450 0 1 {name=l141 lab=VSS}
T {Twin of M3N} 2440 525 0 0 0.2 0.2 {}
T {Miller compensation} 3000 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 -300 0 0 {name=RZP
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3000 -330 3000 -360 {lab=D1P}
C {lab_pin.sym} 3000 -360 0 1 {name=l142 lab=D1P}
N 3000 -270 3000 -240 {lab=ZP}
C {lab_pin.sym} 3000 -240 0 1 {name=l143 lab=ZP}
C {lab_pin.sym} 2980 -300 0 0 {name=l144 lab=VSS}
T {Nulling resistor 3.3 kOhm with RZPS (5k ||
10k of units): its zero near 110 MHz lifts
the phase at crossover} 2940 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 -50 0 0 {name=RZPS[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3000 -80 3000 -110 {lab=D1P,ZPS}
C {lab_pin.sym} 3000 -110 0 1 {name=l145 lab=D1P,ZPS}
N 3000 -20 3000 10 {lab=ZPS,ZP}
C {lab_pin.sym} 3000 10 0 1 {name=l146 lab=ZPS,ZP}
C {lab_pin.sym} 2980 -50 0 0 {name=l147 lab=VSS}
T {Two units in series across RZP} 2940 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 200 0 0 {name=RZN
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3000 170 3000 140 {lab=D1N}
C {lab_pin.sym} 3000 140 0 1 {name=l148 lab=D1N}
N 3000 230 3000 260 {lab=ZN}
C {lab_pin.sym} 3000 260 0 1 {name=l149 lab=ZN}
C {lab_pin.sym} 2980 200 0 0 {name=l150 lab=VSS}
T {Twin of RZP} 2940 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 450 0 0 {name=RZNS[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3000 420 3000 390 {lab=D1N,ZNS}
C {lab_pin.sym} 3000 390 0 1 {name=l151 lab=D1N,ZNS}
N 3000 480 3000 510 {lab=ZNS,ZN}
C {lab_pin.sym} 3000 510 0 1 {name=l152 lab=ZNS,ZN}
C {lab_pin.sym} 2980 450 0 0 {name=l153 lab=VSS}
T {Twin of RZPS} 2940 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 700 0 0 {name=CCP model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
N 3000 670 3000 640 {lab=ZP}
C {lab_pin.sym} 3000 640 0 1 {name=l154 lab=ZP}
N 3000 730 3000 760 {lab=OUTN}
C {lab_pin.sym} 3000 760 0 1 {name=l155 lab=OUTN}
T {Miller 0.45 pF, bottom plate on the output} 2940 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 950 0 0 {name=CCN model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
N 3000 920 3000 890 {lab=ZN}
C {lab_pin.sym} 3000 890 0 1 {name=l156 lab=ZN}
N 3000 980 3000 1010 {lab=OUTP}
C {lab_pin.sym} 3000 1010 0 1 {name=l157 lab=OUTP}
T {Twin of CCP} 2940 1025 0 0 0.2 0.2 {}
T {Feedback networks} 3500 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 -300 0 0 {name=RFP[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3500 -330 3500 -360 {lab=OUTP,RFP_N}
C {lab_pin.sym} 3500 -360 0 1 {name=l158 lab=OUTP,RFP_N}
N 3500 -270 3500 -240 {lab=RFP_N,FBP}
C {lab_pin.sym} 3500 -240 0 1 {name=l159 lab=RFP_N,FBP}
C {lab_pin.sym} 3480 -300 0 0 {name=l160 lab=VSS}
T {R_f = 10 kOhm, 2 units in series} 3440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -50 0 0 {name=CFP model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
N 3500 -80 3500 -110 {lab=FBP}
C {lab_pin.sym} 3500 -110 0 1 {name=l161 lab=FBP}
N 3500 -20 3500 10 {lab=OUTP}
C {lab_pin.sym} 3500 10 0 1 {name=l162 lab=OUTP}
T {C_f 0.3 pF: 53 MHz transimpedance pole, sets
the feedback factor above it} 3440 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 200 0 0 {name=RFN[1:0]
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3500 170 3500 140 {lab=OUTN,RFN_N}
C {lab_pin.sym} 3500 140 0 1 {name=l163 lab=OUTN,RFN_N}
N 3500 230 3500 260 {lab=RFN_N,FBN}
C {lab_pin.sym} 3500 260 0 1 {name=l164 lab=RFN_N,FBN}
C {lab_pin.sym} 3480 200 0 0 {name=l165 lab=VSS}
T {Twin of RFP} 3440 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 450 0 0 {name=CFN model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
N 3500 420 3500 390 {lab=FBN}
C {lab_pin.sym} 3500 390 0 1 {name=l166 lab=FBN}
N 3500 480 3500 510 {lab=OUTN}
C {lab_pin.sym} 3500 510 0 1 {name=l167 lab=OUTN}
T {Twin of CFP} 3440 525 0 0 0.2 0.2 {}
T {Wire loads} 4000 -430 0 0 0.3 0.3 {}
C {capa.sym} 4000 -300 0 0 {name=Cwire_outp
m=1
value=20f}
N 4000 -330 4000 -360 {lab=OUTP}
C {lab_pin.sym} 4000 -360 0 1 {name=l168 lab=OUTP}
N 4000 -270 4000 -240 {lab=VSS}
C {lab_pin.sym} 4000 -240 0 1 {name=l169 lab=VSS}
T {200 um of metal 3 from the output stage to the
feedback network and the block edge} 3940 -225 0 0 0.2 0.2 {}
C {capa.sym} 4000 -50 0 0 {name=Cwire_outn
m=1
value=20f}
N 4000 -80 4000 -110 {lab=OUTN}
C {lab_pin.sym} 4000 -110 0 1 {name=l170 lab=OUTN}
N 4000 -20 4000 10 {lab=VSS}
C {lab_pin.sym} 4000 10 0 1 {name=l171 lab=VSS}
T {Same length as Cwire_outp} 3940 25 0 0 0.2 0.2 {}
C {capa.sym} 4000 200 0 0 {name=Cwire_sump
m=1
value=10f}
N 4000 170 4000 140 {lab=SUMP}
C {lab_pin.sym} 4000 140 0 1 {name=l172 lab=SUMP}
N 4000 230 4000 260 {lab=VSS}
C {lab_pin.sym} 4000 260 0 1 {name=l173 lab=VSS}
T {100 um of metal 2 from the block edge to M1P} 3940 275 0 0 0.2 0.2 {}
C {capa.sym} 4000 450 0 0 {name=Cwire_sumn
m=1
value=10f}
N 4000 420 4000 390 {lab=SUMN}
C {lab_pin.sym} 4000 390 0 1 {name=l174 lab=SUMN}
N 4000 480 4000 510 {lab=VSS}
C {lab_pin.sym} 4000 510 0 1 {name=l175 lab=VSS}
T {Same length as Cwire_sump} 3940 525 0 0 0.2 0.2 {}
