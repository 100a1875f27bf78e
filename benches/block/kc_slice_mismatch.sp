* kc_slices zero-input output current over mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8 vcm=0.9 vsum=0.9 icfac=1 itfac=1
.include build/xschem/kc_slices.spice

* Supply, input and summing nodes
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vsp sump 0 {vsum}
vsn sumn 0 {vsum}

* Tail cascode bias as kc_bias makes it: 10 uA, 25 kOhm, diode 10/1
incasc vdd ncasc {10e-6*icfac}
xrnc1 ncasc nc1 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc2 nc1 nc2 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc3 nc2 nc3 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc4 nc3 nc4 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xrnc5 nc4 ncd 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
xmnc ncd ncd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias currents of curve B and trim code 8
iit16 vdd it16 1.125e-05
iic16 ic16 0 1.3775e-06
iit5 vdd it5 5.625e-06
iic5 ic5 0 2.16125e-06
iit2 vdd it2 8.75e-06
iic2 ic2 0 3.39375e-06
iit1 vdd it1 8e-06
iic1 ic1 0 3.175e-06
vth th 0 {vdd}
vtl tl 0 0
x1 inp inn sump sumn it16 it5 it2 it1 ic16 ic5 ic2 ic1 ncasc th tl tl tl th tl tl tl th tl tl tl th tl tl tl vdd 0 kc_slices

.control
set num_threads=1
let n = 30
let dout = vector(30)
let cout = vector(30)
let k = 0
while k < n
  setseed $&k
  reset
  op
  let dout[k] = i(vsn) - i(vsp)
  let cout[k] = (i(vsn) + i(vsp))/2
  let k = k + 1
end
let mean = mean(dout)
let sigma = sqrt(mean((dout - mean)^2))
let cmmean = mean(cout)
let cmsigma = sqrt(mean((cout - cmmean)^2))
print dout
print mean sigma cmmean cmsigma
.endc
.end
