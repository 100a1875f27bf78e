v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Drawn by xschem/draw/kc_bandgap.py; edit that script, not this file} -500 -800 0 0 0.4 0.4 {}
T {Current-mode bandgap} -500 -700 0 0 0.8 0.8 {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=IBG}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=LOOPO}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=LOOPI}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {Mirror} 0 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA L=16 W=56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=LOOPI}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {LVT, W/L 3.5: large area for
matching, V_SG 0.7 to 0.95 V} -30 50 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPB L=16 W=56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=LOOPI}
C {devices/lab_pin.sym} 540 30 0 1 {name=l12 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {matched to MPA} 490 50 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPO L=16 W=47.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=LOOPI}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l16 sig_type=std_logic lab=IBG}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {W sets IBG = 10 uA at tt} 1010 50 0 0 0.18 0.18 {layer=4}
T {Bipolar core} 0 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 600 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit PNP} -30 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 520 600 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l21 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 500 600 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 630 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 490 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 670 600 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 690 570 0 1 {name=l24 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 650 600 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 690 630 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 640 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 820 600 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 1 {name=l27 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 800 600 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 630 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 790 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 970 600 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 990 570 0 1 {name=l30 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 950 600 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 990 630 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 940 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 1120 600 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l33 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 1090 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 1270 600 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1290 570 0 1 {name=l36 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1250 600 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1290 630 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 1240 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 1420 600 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l39 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 1390 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pnp_05v5.sym} 1570 600 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1590 570 0 1 {name=l42 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1550 600 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1590 630 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {one of eight, N = 8} 1540 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 900 0 0 {name=R0A L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 930 0 1 {name=l46 sig_type=std_logic lab=R0M}
C {devices/lab_pin.sym} -20 900 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {R0 = 2.5 units sets the PTAT share} -30 950 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 900 0 0 {name=R0B L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 870 0 1 {name=l48 sig_type=std_logic lab=R0M}
C {devices/lab_pin.sym} 520 930 0 1 {name=l49 sig_type=std_logic lab=R0N}
C {devices/lab_pin.sym} 500 900 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {unit} 490 950 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 900 0 0 {name=R0C L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l51 sig_type=std_logic lab=R0N}
C {devices/lab_pin.sym} 1040 930 0 1 {name=l52 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {two in parallel: half a unit} 1010 950 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 900 0 0 {name=R0D L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l54 sig_type=std_logic lab=R0N}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l55 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit} 1530 950 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1200 0 0 {name=R1A0 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l58 sig_type=std_logic lab=R1A1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {R1 = 22 units from A: V_EB / R1
share, flat IBG R with the pull-
down offset} -30 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 1200 0 0 {name=R1A1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l60 sig_type=std_logic lab=R1A1}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l61 sig_type=std_logic lab=R1A2}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {unit} 70 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1200 0 0 {name=R1A2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l63 sig_type=std_logic lab=R1A2}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l64 sig_type=std_logic lab=R1A3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {unit} 170 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1200 0 0 {name=R1A3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l66 sig_type=std_logic lab=R1A3}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l67 sig_type=std_logic lab=R1A4}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit} 270 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1200 0 0 {name=R1A4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l69 sig_type=std_logic lab=R1A4}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l70 sig_type=std_logic lab=R1A5}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {unit} 370 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1200 0 0 {name=R1A5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l72 sig_type=std_logic lab=R1A5}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l73 sig_type=std_logic lab=R1A6}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {unit} 470 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1200 0 0 {name=R1A6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l75 sig_type=std_logic lab=R1A6}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l76 sig_type=std_logic lab=R1A7}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {unit} 570 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 1200 0 0 {name=R1A7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l78 sig_type=std_logic lab=R1A7}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l79 sig_type=std_logic lab=R1A8}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit} 670 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1200 0 0 {name=R1A8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l81 sig_type=std_logic lab=R1A8}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l82 sig_type=std_logic lab=R1A9}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {unit} 770 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1200 0 0 {name=R1A9 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l84 sig_type=std_logic lab=R1A9}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l85 sig_type=std_logic lab=R1A10}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {unit} 870 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1200 0 0 {name=R1A10 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l87 sig_type=std_logic lab=R1A10}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l88 sig_type=std_logic lab=R1A11}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {unit} 970 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 1200 0 0 {name=R1A11 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1170 0 1 {name=l90 sig_type=std_logic lab=R1A11}
C {devices/lab_pin.sym} 1100 1230 0 1 {name=l91 sig_type=std_logic lab=R1A12}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {unit} 1070 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1200 0 0 {name=R1A12 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l93 sig_type=std_logic lab=R1A12}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l94 sig_type=std_logic lab=R1A13}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {unit} 1170 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 1200 0 0 {name=R1A13 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l96 sig_type=std_logic lab=R1A13}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l97 sig_type=std_logic lab=R1A14}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {unit} 1270 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1200 0 0 {name=R1A14 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l99 sig_type=std_logic lab=R1A14}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l100 sig_type=std_logic lab=R1A15}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {unit} 1370 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1200 0 0 {name=R1A15 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l102 sig_type=std_logic lab=R1A15}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l103 sig_type=std_logic lab=R1A16}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {unit} 1470 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1200 0 0 {name=R1A16 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l105 sig_type=std_logic lab=R1A16}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l106 sig_type=std_logic lab=R1A17}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {unit} 1570 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1200 0 0 {name=R1A17 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l108 sig_type=std_logic lab=R1A17}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l109 sig_type=std_logic lab=R1A18}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {unit} 1670 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 1200 0 0 {name=R1A18 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l111 sig_type=std_logic lab=R1A18}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l112 sig_type=std_logic lab=R1A19}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {unit} 1770 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 1200 0 0 {name=R1A19 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l114 sig_type=std_logic lab=R1A19}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l115 sig_type=std_logic lab=R1A20}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {unit} 1870 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1200 0 0 {name=R1A20 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l117 sig_type=std_logic lab=R1A20}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l118 sig_type=std_logic lab=R1A21}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {unit} 1970 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 1200 0 0 {name=R1A21 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l120 sig_type=std_logic lab=R1A21}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {unit} 2070 1250 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1500 0 0 {name=R1B0 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l123 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l124 sig_type=std_logic lab=R1B1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {R1 = 22 units from B: V_EB / R1
share, flat IBG R with the pull-
down offset} -30 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 1500 0 0 {name=R1B1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1470 0 1 {name=l126 sig_type=std_logic lab=R1B1}
C {devices/lab_pin.sym} 100 1530 0 1 {name=l127 sig_type=std_logic lab=R1B2}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {unit} 70 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1500 0 0 {name=R1B2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l129 sig_type=std_logic lab=R1B2}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l130 sig_type=std_logic lab=R1B3}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {unit} 170 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1500 0 0 {name=R1B3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l132 sig_type=std_logic lab=R1B3}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l133 sig_type=std_logic lab=R1B4}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {unit} 270 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1500 0 0 {name=R1B4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l135 sig_type=std_logic lab=R1B4}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l136 sig_type=std_logic lab=R1B5}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {unit} 370 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 1500 0 0 {name=R1B5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1470 0 1 {name=l138 sig_type=std_logic lab=R1B5}
C {devices/lab_pin.sym} 500 1530 0 1 {name=l139 sig_type=std_logic lab=R1B6}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {unit} 470 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1500 0 0 {name=R1B6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l141 sig_type=std_logic lab=R1B6}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l142 sig_type=std_logic lab=R1B7}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {unit} 570 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 1500 0 0 {name=R1B7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l144 sig_type=std_logic lab=R1B7}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l145 sig_type=std_logic lab=R1B8}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {unit} 670 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1500 0 0 {name=R1B8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l147 sig_type=std_logic lab=R1B8}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l148 sig_type=std_logic lab=R1B9}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {unit} 770 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1500 0 0 {name=R1B9 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l150 sig_type=std_logic lab=R1B9}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l151 sig_type=std_logic lab=R1B10}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {unit} 870 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1500 0 0 {name=R1B10 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l153 sig_type=std_logic lab=R1B10}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l154 sig_type=std_logic lab=R1B11}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l155 sig_type=std_logic lab=VSS}
T {unit} 970 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 1500 0 0 {name=R1B11 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l156 sig_type=std_logic lab=R1B11}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l157 sig_type=std_logic lab=R1B12}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {unit} 1070 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1500 0 0 {name=R1B12 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l159 sig_type=std_logic lab=R1B12}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l160 sig_type=std_logic lab=R1B13}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {unit} 1170 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 1500 0 0 {name=R1B13 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1470 0 1 {name=l162 sig_type=std_logic lab=R1B13}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l163 sig_type=std_logic lab=R1B14}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {unit} 1270 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1500 0 0 {name=R1B14 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l165 sig_type=std_logic lab=R1B14}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l166 sig_type=std_logic lab=R1B15}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {unit} 1370 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1500 0 0 {name=R1B15 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l168 sig_type=std_logic lab=R1B15}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l169 sig_type=std_logic lab=R1B16}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {unit} 1470 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1500 0 0 {name=R1B16 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l171 sig_type=std_logic lab=R1B16}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=l172 sig_type=std_logic lab=R1B17}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {unit} 1570 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 1500 0 0 {name=R1B17 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l174 sig_type=std_logic lab=R1B17}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l175 sig_type=std_logic lab=R1B18}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {unit} 1670 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 1500 0 0 {name=R1B18 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l177 sig_type=std_logic lab=R1B18}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l178 sig_type=std_logic lab=R1B19}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {unit} 1770 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 1500 0 0 {name=R1B19 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1470 0 1 {name=l180 sig_type=std_logic lab=R1B19}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l181 sig_type=std_logic lab=R1B20}
C {devices/lab_pin.sym} 1880 1500 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {unit} 1870 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1500 0 0 {name=R1B20 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l183 sig_type=std_logic lab=R1B20}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l184 sig_type=std_logic lab=R1B21}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {unit} 1970 1550 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 1500 0 0 {name=R1B21 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=l186 sig_type=std_logic lab=R1B21}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {unit} 2070 1550 0 0 0.18 0.18 {layer=4}
T {Amplifier: PMOS pair, folded to one output} 2600 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=MPIA L=8 W=20 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l189 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l190 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l191 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {LVT, 16 x 20/8: conducts with A
and B at 0 V; 0.3 mV sigma each} 2570 350 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 300 0 0 {name=MPIB L=8 W=20 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 270 0 1 {name=l193 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3100 300 0 0 {name=l194 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3140 330 0 1 {name=l195 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3140 300 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {matched to MPIA} 3090 350 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MNDA L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l197 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l198 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {diode load, L 8: area for
matching, its pole far above the
0.2 to 0.5 MHz crossover} 2570 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3120 600 0 0 {name=MNDB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 570 0 1 {name=l201 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3100 600 0 0 {name=l202 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 3140 630 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3140 600 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {matched to MNDA} 3090 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3640 600 0 0 {name=MNOA L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 570 0 1 {name=l205 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l206 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 3660 630 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3660 600 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {copy of the A side} 3610 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4160 600 0 0 {name=MNOB L=8 W=4.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 570 0 1 {name=l209 sig_type=std_logic lab=LOOPO}
C {devices/lab_pin.sym} 4140 600 0 0 {name=l210 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 4180 630 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 600 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {1.14 x MNOA: LOOPO falls when A =
B, so the core starts from any low
state} 4130 650 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 0 0 0 {name=MPX L=8 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l214 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3660 30 0 1 {name=l215 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {L 8, about twice the mirror
density: X sits near LOOPI, so
both output branches see one V_DS} 3610 50 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 0 0 0 {name=MPY L=8 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l218 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l219 sig_type=std_logic lab=LOOPO}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {matched to MPX} 4130 50 0 0 0.18 0.18 {layer=4}
T {Amplifier bias, independent of the core} 4680 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 0 0 0 {name=MPTD L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4700 -30 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4660 0 0 0 {name=l222 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4700 30 0 1 {name=l223 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4700 0 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {tail reference diode} 4650 50 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 0 0 0 {name=MPT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l226 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 5220 30 0 1 {name=l227 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 5220 0 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {tail, about 5 uA at tt} 5170 50 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 4680 300 0 0 {name=MNK L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4700 270 0 1 {name=l229 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4660 300 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4700 330 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4700 300 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {long NMOS on the supply, about 5
uA: the amplifier runs before the
core does} 4650 350 0 0 0.18 0.18 {layer=4}
T {Start-up} 5720 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 300 0 0 {name=MNST L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5740 270 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5700 300 0 0 {name=l234 sig_type=std_logic lab=LOOPI}
C {devices/lab_pin.sym} 5740 330 0 1 {name=l235 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 5740 300 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {lifts A while the mirror gates sit
near VDD; L 4 keeps it near 7 nA
at ff 85 C, where LOOPI - A is
largest, and under 0.1 nA
elsewhere} 5690 350 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 6240 300 0 0 {name=MNSU L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6260 270 0 1 {name=l237 sig_type=std_logic lab=LOOPI}
C {devices/lab_pin.sym} 6220 300 0 0 {name=l238 sig_type=std_logic lab=LOOPI}
C {devices/lab_pin.sym} 6260 330 0 1 {name=l239 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 6260 300 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {as MNST, three times wider: pulls
the mirror gates through the 0.6 V
before they conduct; 20 nA at ff
85 C} 6210 350 0 0 0.18 0.18 {layer=4}
