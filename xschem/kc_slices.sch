v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kc_slices: the four transconductance slices} -520 -300 0 0 0.6 0.6 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 30 0 0 {name=p2 lab=INN}
C {opin.sym} -500 60 0 0 {name=p3 lab=SUMP}
C {opin.sym} -500 90 0 0 {name=p4 lab=SUMN}
C {ipin.sym} -500 120 0 0 {name=p5 lab=ITAIL16}
C {ipin.sym} -500 150 0 0 {name=p6 lab=ITAIL5}
C {ipin.sym} -500 180 0 0 {name=p7 lab=ITAIL2}
C {ipin.sym} -500 210 0 0 {name=p8 lab=ITAIL1}
C {ipin.sym} -500 240 0 0 {name=p9 lab=IC16}
C {ipin.sym} -500 270 0 0 {name=p10 lab=IC5}
C {ipin.sym} -500 300 0 0 {name=p11 lab=IC2}
C {ipin.sym} -500 330 0 0 {name=p12 lab=IC1}
C {ipin.sym} -500 360 0 0 {name=p13 lab=NCASC}
C {ipin.sym} -500 390 0 0 {name=p14 lab=TRIM16_3}
C {ipin.sym} -500 420 0 0 {name=p15 lab=TRIM16_2}
C {ipin.sym} -500 450 0 0 {name=p16 lab=TRIM16_1}
C {ipin.sym} -500 480 0 0 {name=p17 lab=TRIM16_0}
C {ipin.sym} -500 510 0 0 {name=p18 lab=TRIM5_3}
C {ipin.sym} -500 540 0 0 {name=p19 lab=TRIM5_2}
C {ipin.sym} -500 570 0 0 {name=p20 lab=TRIM5_1}
C {ipin.sym} -500 600 0 0 {name=p21 lab=TRIM5_0}
C {ipin.sym} -500 630 0 0 {name=p22 lab=TRIM2_3}
C {ipin.sym} -500 660 0 0 {name=p23 lab=TRIM2_2}
C {ipin.sym} -500 690 0 0 {name=p24 lab=TRIM2_1}
C {ipin.sym} -500 720 0 0 {name=p25 lab=TRIM2_0}
C {ipin.sym} -500 750 0 0 {name=p26 lab=TRIM1_3}
C {ipin.sym} -500 780 0 0 {name=p27 lab=TRIM1_2}
C {ipin.sym} -500 810 0 0 {name=p28 lab=TRIM1_1}
C {ipin.sym} -500 840 0 0 {name=p29 lab=TRIM1_0}
C {iopin.sym} -500 870 0 0 {name=p30 lab=VDD}
C {iopin.sym} -500 900 0 0 {name=p31 lab=VSS}
T {Ports} -520 -80 0 0 0.4 0.4 {}
C {kc_slice.sym} 300 0 0 0 {name=xslice16 wpair=100 lpair=0.9 nfpair=8 wicas=100 nficas=8 wnb=1 wnr=40 lnr=0.5 mdega=32 mdegb=34 mdegc=35 lunit=9.5 wtail=24 ltail=4 wtcas=18 ltcas=0.5 wfold=64 lfold=4 wfc=24 lfc=0.5 wvfc=1.3 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9483 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=1.8 lvcp=4}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 180 20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 180 40 0 0 {name=l3 sig_type=std_logic lab=ITAIL16}
C {lab_pin.sym} 180 60 0 0 {name=l4 sig_type=std_logic lab=IC16}
C {lab_pin.sym} 180 80 0 0 {name=l5 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=TRIM16_3}
C {lab_pin.sym} 180 120 0 0 {name=l7 sig_type=std_logic lab=TRIM16_2}
C {lab_pin.sym} 180 140 0 0 {name=l8 sig_type=std_logic lab=TRIM16_1}
C {lab_pin.sym} 180 160 0 0 {name=l9 sig_type=std_logic lab=TRIM16_0}
C {lab_pin.sym} 420 0 0 1 {name=l10 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 420 20 0 1 {name=l11 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 300 -40 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 220 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {gain 16: tails cascoded from NCASC,
INN-side device cuts off at 0.29 V input} 200 260 0 0 0.2 0.2 {}
C {kc_slice.sym} 1000 0 0 0 {name=xslice5 wpair=50 lpair=0.9 nfpair=8 wicas=50 nficas=8 wnb=1 wnr=20 lnr=0.5 mdega=8 mdegb=9 mdegc=8 lunit=9.5 wtail=12 ltail=4 wtcas=10 ltcas=0.5 wfold=40 lfold=4 wfc=15 lfc=0.5 wvfc=0.65 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9499 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=0.9 lvcp=4}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 880 20 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 880 40 0 0 {name=l16 sig_type=std_logic lab=ITAIL5}
C {lab_pin.sym} 880 60 0 0 {name=l17 sig_type=std_logic lab=IC5}
C {lab_pin.sym} 880 80 0 0 {name=l18 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 880 100 0 0 {name=l19 sig_type=std_logic lab=TRIM5_3}
C {lab_pin.sym} 880 120 0 0 {name=l20 sig_type=std_logic lab=TRIM5_2}
C {lab_pin.sym} 880 140 0 0 {name=l21 sig_type=std_logic lab=TRIM5_1}
C {lab_pin.sym} 880 160 0 0 {name=l22 sig_type=std_logic lab=TRIM5_0}
C {lab_pin.sym} 1120 0 0 1 {name=l23 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1120 20 0 1 {name=l24 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1000 -40 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 220 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {gain 5: tails cascoded from NCASC,
INN-side device cuts off at 0.46 V input} 900 260 0 0 0.2 0.2 {}
C {kc_slice.sym} 1700 0 0 0 {name=xslice2 wpair=75 lpair=0.9 nfpair=8 wicas=75 nficas=8 wnb=8 wnr=0.42 lnr=0.5 mdega=3 mdegb=1 mdegc=6 lunit=9.5 wtail=24.8 ltail=8 wtcas=7.8 ltcas=0.5 wfold=46 lfold=4 wfc=23 lfc=0.5 wvfc=0.42 lvfc=16 kbias=0.25 kref=0.947 kcopy=0.9588 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=8.0 lvcp=4}
C {lab_pin.sym} 1580 0 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1580 20 0 0 {name=l28 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1580 40 0 0 {name=l29 sig_type=std_logic lab=ITAIL2}
C {lab_pin.sym} 1580 60 0 0 {name=l30 sig_type=std_logic lab=IC2}
C {lab_pin.sym} 1580 80 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l32 sig_type=std_logic lab=TRIM2_3}
C {lab_pin.sym} 1580 120 0 0 {name=l33 sig_type=std_logic lab=TRIM2_2}
C {lab_pin.sym} 1580 140 0 0 {name=l34 sig_type=std_logic lab=TRIM2_1}
C {lab_pin.sym} 1580 160 0 0 {name=l35 sig_type=std_logic lab=TRIM2_0}
C {lab_pin.sym} 1820 0 0 1 {name=l36 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1820 20 0 1 {name=l37 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1700 -40 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {gain 2: NCASC tied to VDD. INN reaches 0.35 V
and leaves no room for a tail cascode; the
cascode is then a closed switch and both
input devices conduct over the whole range,
so the tail V_ds changes cancel} 1600 260 0 0 0.2 0.2 {}
C {kc_slice.sym} 2400 0 0 0 {name=xslice1 wpair=75 lpair=0.9 nfpair=8 wicas=75 nficas=8 wnb=8 wnr=0.42 lnr=0.5 mdega=1 mdegb=60 mdegc=60 lunit=9.5 wtail=22.8 ltail=8 wtcas=7.1 ltcas=0.5 wfold=42 lfold=4 wfc=21 lfc=0.5 wvfc=0.42 lvfc=16 kbias=0.25 kref=0.947 kcopy=0.9595 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=8.0 lvcp=4}
C {lab_pin.sym} 2280 0 0 0 {name=l40 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2280 20 0 0 {name=l41 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2280 40 0 0 {name=l42 sig_type=std_logic lab=ITAIL1}
C {lab_pin.sym} 2280 60 0 0 {name=l43 sig_type=std_logic lab=IC1}
C {lab_pin.sym} 2280 80 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 100 0 0 {name=l45 sig_type=std_logic lab=TRIM1_3}
C {lab_pin.sym} 2280 120 0 0 {name=l46 sig_type=std_logic lab=TRIM1_2}
C {lab_pin.sym} 2280 140 0 0 {name=l47 sig_type=std_logic lab=TRIM1_1}
C {lab_pin.sym} 2280 160 0 0 {name=l48 sig_type=std_logic lab=TRIM1_0}
C {lab_pin.sym} 2520 0 0 1 {name=l49 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 2520 20 0 1 {name=l50 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 2400 -40 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {gain 1: NCASC tied to VDD, as for gain 2} 2300 260 0 0 0.2 0.2 {}
T {Wire loads} 300 520 0 0 0.4 0.4 {}
C {capa.sym} 300 620 0 0 {name=CwireINP
m=1
value=72f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 590 0 1 {name=l53 sig_type=std_logic lab=INP}
C {lab_pin.sym} 300 650 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {600 um of shared bus
across the four slices,
0.12 fF/um} 320 600 0 0 0.2 0.2 {}
C {capa.sym} 550 620 0 0 {name=CwireINN
m=1
value=72f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 550 590 0 1 {name=l55 sig_type=std_logic lab=INN}
C {lab_pin.sym} 550 650 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {600 um of shared bus
across the four slices,
0.12 fF/um} 570 600 0 0 0.2 0.2 {}
C {capa.sym} 800 620 0 0 {name=CwireSUMP
m=1
value=72f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 590 0 1 {name=l57 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 800 650 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {600 um of shared bus
across the four slices,
0.12 fF/um} 820 600 0 0 0.2 0.2 {}
C {capa.sym} 1050 620 0 0 {name=CwireSUMN
m=1
value=72f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1050 590 0 1 {name=l59 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1050 650 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {600 um of shared bus
across the four slices,
0.12 fF/um} 1070 600 0 0 0.2 0.2 {}
