* kc_slice fold-node pole and output noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.9 vsum=0.9 icfac=1.0 itfac=1.0
.include build/xschem/kc_slices.spice

* Supply, input and summing nodes
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vdif dif 0 dc 0 ac 1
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

* Four single slices, each into its own summing-node sources
vt1 th 0 {vdd}
vt0 tl 0 0
iit16 vdd it16 {1.125e-05*itfac}
iic16 ic16 0 {1.3775e-06*icfac}
vsp16 sp16 0 {vsum}
vsn16 sn16 0 {vsum}
x16 inp inn sp16 sn16 it16 ic16 ncasc th tl tl tl vdd 0 kc_slice wpair=100 lpair=0.9 nfpair=8 wicas=100 nficas=8 wnb=1 wnr=40 lnr=0.5 mdega=32 mdegb=34 mdegc=35 lunit=9.5 wtail=24 ltail=4 wtcas=18 ltcas=0.5 wfold=64 lfold=4 wfc=24 lfc=0.5 wvfc=1.3 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9483 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=1.8 lvcp=4
iit5 vdd it5 {5.625e-06*itfac}
iic5 ic5 0 {2.16125e-06*icfac}
vsp5 sp5 0 {vsum}
vsn5 sn5 0 {vsum}
x5 inp inn sp5 sn5 it5 ic5 ncasc th tl tl tl vdd 0 kc_slice wpair=50 lpair=0.9 nfpair=8 wicas=50 nficas=8 wnb=1 wnr=20 lnr=0.5 mdega=8 mdegb=9 mdegc=8 lunit=9.5 wtail=12 ltail=4 wtcas=10 ltcas=0.5 wfold=40 lfold=4 wfc=15 lfc=0.5 wvfc=0.65 lvfc=2.5 kbias=0.25 kref=0.947 kcopy=0.9499 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=0.9 lvcp=4
iit2 vdd it2 {8.75e-06*itfac}
iic2 ic2 0 {3.39375e-06*icfac}
vsp2 sp2 0 {vsum}
vsn2 sn2 0 {vsum}
x2 inp inn sp2 sn2 it2 ic2 vdd th tl tl tl vdd 0 kc_slice wpair=75 lpair=0.9 nfpair=8 wicas=75 nficas=8 wnb=8 wnr=0.42 lnr=0.5 mdega=3 mdegb=1 mdegc=6 lunit=9.5 wtail=24.8 ltail=8 wtcas=7.8 ltcas=0.5 wfold=46 lfold=4 wfc=23 lfc=0.5 wvfc=0.42 lvfc=16 kbias=0.25 kref=0.947 kcopy=0.9588 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=8.0 lvcp=4
iit1 vdd it1 {8e-06*itfac}
iic1 ic1 0 {3.175e-06*icfac}
vsp1 sp1 0 {vsum}
vsn1 sn1 0 {vsum}
x1 inp inn sp1 sn1 it1 ic1 vdd th tl tl tl vdd 0 kc_slice wpair=75 lpair=0.9 nfpair=8 wicas=75 nficas=8 wnb=8 wnr=0.42 lnr=0.5 mdega=1 mdegb=60 mdegc=60 lunit=9.5 wtail=22.8 ltail=8 wtcas=7.1 ltcas=0.5 wfold=42 lfold=4 wfc=21 lfc=0.5 wvfc=0.42 lvfc=16 kbias=0.25 kref=0.947 kcopy=0.9595 wcas=0.42 lcas=0.5 nmain=249 ncr=190 wcatch=10 lcatch=0.35 wvcp=8.0 lvcp=4

* Noiseless current sensors, 1 V per A
hn16 hn16 0 vsn16 1
hp16 hp16 0 vsp16 1
hn5 hn5 0 vsn5 1
hp5 hp5 0 vsp5 1
hn2 hn2 0 vsn2 1
hp2 hp2 0 vsp2 1
hn1 hn1 0 vsn1 1
hp1 hp1 0 vsp1 1
.control
set num_threads=1
alter iic16 dc=1.3775e-06
alter iic5 dc=2.16125e-06
alter iic2 dc=3.39375e-06
alter iic1 dc=3.175e-06
alter vdif dc=0.0167
echo "ac curve B at 0.0167 V: slice output transconductance and its -3 dB frequency"
ac dec 20 1e5 2e9
let gac16 = mag(i(vsn16) - i(vsp16))
meas ac g016 find gac16 at=1e5
let gl16 = g016/sqrt(2)
meas ac f3db16 when gac16=gl16 fall=1
let gac5 = mag(i(vsn5) - i(vsp5))
meas ac g05 find gac5 at=1e5
let gl5 = g05/sqrt(2)
meas ac f3db5 when gac5=gl5 fall=1
let gac2 = mag(i(vsn2) - i(vsp2))
meas ac g02 find gac2 at=1e5
let gl2 = g02/sqrt(2)
meas ac f3db2 when gac2=gl2 fall=1
let gac1 = mag(i(vsn1) - i(vsp1))
meas ac g01 find gac1 at=1e5
let gl1 = g01/sqrt(2)
meas ac f3db1 when gac1=gl1 fall=1
print g016 g05 g02 g01 f3db16 f3db5 f3db2 f3db1
alter iic16 dc=3.255e-06
alter iic5 dc=1.8875e-06
alter iic2 dc=1.79e-06
alter iic1 dc=3.175e-06
alter vdif dc=0.0395
echo "ac curve A at 0.0395 V: slice output transconductance and its -3 dB frequency"
ac dec 20 1e5 2e9
let gac16 = mag(i(vsn16) - i(vsp16))
meas ac g016 find gac16 at=1e5
let gl16 = g016/sqrt(2)
meas ac f3db16 when gac16=gl16 fall=1
let gac5 = mag(i(vsn5) - i(vsp5))
meas ac g05 find gac5 at=1e5
let gl5 = g05/sqrt(2)
meas ac f3db5 when gac5=gl5 fall=1
let gac2 = mag(i(vsn2) - i(vsp2))
meas ac g02 find gac2 at=1e5
let gl2 = g02/sqrt(2)
meas ac f3db2 when gac2=gl2 fall=1
let gac1 = mag(i(vsn1) - i(vsp1))
meas ac g01 find gac1 at=1e5
let gl1 = g01/sqrt(2)
meas ac f3db1 when gac1=gl1 fall=1
print g016 g05 g02 g01 f3db16 f3db5 f3db2 f3db1
alter iic16 dc=1.3775e-06
alter iic5 dc=2.16125e-06
alter iic2 dc=3.39375e-06
alter iic1 dc=3.175e-06
alter vdif dc=0
echo "noise slice 16: total output current noise 1 kHz to 100 MHz (A rms)"
noise v(hn16,hp16) vdif dec 20 1e3 1e8
print onoise_total
echo "noise slice 5: total output current noise 1 kHz to 100 MHz (A rms)"
noise v(hn5,hp5) vdif dec 20 1e3 1e8
print onoise_total
echo "noise slice 2: total output current noise 1 kHz to 100 MHz (A rms)"
noise v(hn2,hp2) vdif dec 20 1e3 1e8
print onoise_total
echo "noise slice 1: total output current noise 1 kHz to 100 MHz (A rms)"
noise v(hn1,hp1) vdif dec 20 1e3 1e8
print onoise_total
.endc
.end
