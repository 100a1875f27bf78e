* kc_slice trim steps and summing-node common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.9 vsum=0.9 icfac=1.0 itfac=1.0
.include build/xschem/kc_slices.spice

* Supply, input and summing nodes
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vdif dif 0 0
einp inp 0 vol='v(cm)+0.5*v(dif)'
einn inn 0 vol='v(cm)-0.5*v(dif)'

* Tail cascode bias as kc_bias makes it: 10 uA, 25 kOhm, diode 10/1
incasc vdd ncasc {10e-6*icfac}
xrnc1 ncasc nc1 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc2 nc1 nc2 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc3 nc2 nc3 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc4 nc3 nc4 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc5 nc4 ncd 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xmnc ncd ncd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Four single slices, trim bits on their own sources
iit16 vdd it16 1.125e-05
iic16 ic16 0 1.3775e-06
vsp16 sp16 0 {vsum}
vsn16 sn16 0 {vsum}
x16 inp inn sp16 sn16 it16 ic16 ncasc b3 b2 b1 b0 vdd 0 kc_slice wpair=100 lpair=0.9 nfpair=8 wicas=100 nficas=8 wnb=1 wnr=40 lnr=0.5 mdega=32 mdegb=34 mdegc=35 lunit=9.5 wtail=24 ltail=4 wtcas=18 ltcas=0.5 wfold=64 lfold=4 wfc=24 lfc=0.5 wvfc=1.3 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9483 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=1.8 lvcp=4
iit5 vdd it5 5.625e-06
iic5 ic5 0 2.16125e-06
vsp5 sp5 0 {vsum}
vsn5 sn5 0 {vsum}
x5 inp inn sp5 sn5 it5 ic5 ncasc b3 b2 b1 b0 vdd 0 kc_slice wpair=50 lpair=0.9 nfpair=8 wicas=50 nficas=8 wnb=1 wnr=20 lnr=0.5 mdega=8 mdegb=9 mdegc=8 lunit=9.5 wtail=12 ltail=4 wtcas=10 ltcas=0.5 wfold=40 lfold=4 wfc=15 lfc=0.5 wvfc=0.65 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9499 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=0.9 lvcp=4
iit2 vdd it2 8.75e-06
iic2 ic2 0 3.39375e-06
vsp2 sp2 0 {vsum}
vsn2 sn2 0 {vsum}
x2 inp inn sp2 sn2 it2 ic2 vdd b3 b2 b1 b0 vdd 0 kc_slice wpair=75 lpair=0.9 nfpair=8 wicas=75 nficas=8 wnb=8 wnr=0.42 lnr=0.5 mdega=3 mdegb=1 mdegc=6 lunit=9.5 wtail=24.8 ltail=8 wtcas=7.8 ltcas=0.5 wfold=46 lfold=4 wfc=23 lfc=0.5 wvfc=0.42 lvfc=16 kbias=0.25 kref=0.947 kcopy=0.9588 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=8.0 lvcp=4
iit1 vdd it1 8e-06
iic1 ic1 0 3.175e-06
vsp1 sp1 0 {vsum}
vsn1 sn1 0 {vsum}
x1 inp inn sp1 sn1 it1 ic1 vdd b3 b2 b1 b0 vdd 0 kc_slice wpair=75 lpair=0.9 nfpair=8 wicas=75 nficas=8 wnb=8 wnr=0.42 lnr=0.5 mdega=1 mdegb=60 mdegc=60 lunit=9.5 wtail=22.8 ltail=8 wtcas=7.1 ltcas=0.5 wfold=42 lfold=4 wfc=21 lfc=0.5 wvfc=0.42 lvfc=16 kbias=0.25 kref=0.947 kcopy=0.9595 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=8.0 lvcp=4
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
.control
set num_threads=1
alter vsp16 dc=0.9
alter vsp16 dc=0.9
alter vsn16 dc=0.9
alter vsp5 dc=0.9
alter vsn5 dc=0.9
alter vsp2 dc=0.9
alter vsn2 dc=0.9
alter vsp1 dc=0.9
alter vsn1 dc=0.9
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 0"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 1"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=1.8
alter vb2 dc=0.0
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 2"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=0.0
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 3"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 4"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 5"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 6"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 7"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 8"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 9"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=1.8
alter vb2 dc=0.0
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 10"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=0.0
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 11"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 12"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=0.0
alter vb2 dc=1.8
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 13"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 14"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.9 code 15"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vsp16 dc=0.8
alter vsp16 dc=0.8
alter vsn16 dc=0.8
alter vsp5 dc=0.8
alter vsn5 dc=0.8
alter vsp2 dc=0.8
alter vsn2 dc=0.8
alter vsp1 dc=0.8
alter vsn1 dc=0.8
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.8 code 0"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.8 code 8"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 0.8 code 15"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vsp16 dc=1.0
alter vsp16 dc=1.0
alter vsn16 dc=1.0
alter vsp5 dc=1.0
alter vsn5 dc=1.0
alter vsp2 dc=1.0
alter vsn2 dc=1.0
alter vsp1 dc=1.0
alter vsn1 dc=1.0
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=0.0
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 1.0 code 0"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=0.0
alter vb1 dc=0.0
alter vb2 dc=0.0
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 1.0 code 8"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
alter vb3 dc=1.8
dc vdif -0.002 0.002 0.002
let d16 = i(vsn16) - i(vsp16)
let c16 = (i(vsn16) + i(vsp16))/2
let gt16 = (d16[2] - d16[0])/0.004
let cmt16 = c16[1]
let d5 = i(vsn5) - i(vsp5)
let c5 = (i(vsn5) + i(vsp5))/2
let gt5 = (d5[2] - d5[0])/0.004
let cmt5 = c5[1]
let d2 = i(vsn2) - i(vsp2)
let c2 = (i(vsn2) + i(vsp2))/2
let gt2 = (d2[2] - d2[0])/0.004
let cmt2 = c2[1]
let d1 = i(vsn1) - i(vsp1)
let c1 = (i(vsn1) + i(vsp1))/2
let gt1 = (d1[2] - d1[0])/0.004
let cmt1 = c1[1]
echo "vsum 1.0 code 15"
print gt16 gt5 gt2 gt1 cmt16 cmt5 cmt2 cmt1
.endc
.end
