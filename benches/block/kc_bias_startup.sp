* kc_bias and kc_bandgap start-up
* Run from the repository root. For another corner, change the .lib section, .temp and vdd.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param ramp=1u hold=0 holdbg=0

* Trapezoidal integration leaves a false slow drift of IBG after a release
.option method=gear reltol=1e-5

* Supply ramp from 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrange range 0 0
.include build/xschem/kc_bandgap.spice
.include build/xschem/kc_bias.spice
xbg ibgo blo bli vdd 0 kc_bandgap
vbgloop blo bli 0
vibg ibgo ibg 0
* Pedestal trim at code 8, its set bit on the ramping supply
xb ibg range vdd 0 0 0 t16 t5 t2 t1 c16 c5 c2 c1 sump sumn ncasc amp cm vcmref clo cli vdd 0 kc_bias
vcoreloop clo cli 0
vm16 t16 t16m 0

* Tail masters and amplifier bias diodes
xl16 t16m t16m 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
xl5 t5 t5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2.25 nf=1 ad=0.65 as=0.65 pd=5.08 ps=5.08
xl2 t2 t2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
xl1 t1 t1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.2 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
xlamp amp amp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcm cm cm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Fold references of the slices
xc16 c16 c16 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5 c5 c5 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Summing nodes held by the summing amplifier, gate loads
vsump sumps 0 0.9
vsumn sumns 0 0.9
vmsp sumps sump 0
vmsn sumns sumn 0
cncasc ncasc 0 200f
cvcmref vcmref 0 50f

* Bench switches that hold a block dead until 5 us: the core gates at VSS, the bandgap mirror gates at VDD
.model holdsw sw vt=0.9 vh=0.05 ron=10 roff=1e12
vholdcore hc 0 pwl(0 {1.8*hold} 5u {1.8*hold} 5.01u 0)
scoreg cli 0 hc 0 holdsw
vholdbg hb 0 pwl(0 {1.8*holdbg} 5u {1.8*holdbg} 5.01u 0)
sbgg bli vdd hb 0 holdsw

.control
set num_threads=1

* Settling of IBG, the core, the sink and VCMREF after a 1 us ramp, a 100 us ramp, and a release of each block
set tests = ( ramp1us ramp100us core bandgap )
set ramps = ( 1u 100u 0.1u 0.1u )
set holds = ( 0 0 1 0 )
set holdbgs = ( 0 0 0 1 )
set starts = ( 1u 100u 5.01u 5.01u )
set stops = ( 20u 120u 20u 20u )
foreach k 1 2 3 4
  set test = $tests[$k]
  set start = $starts[$k]
  set stop = $stops[$k]
  alterparam ramp = $ramps[$k]
  alterparam hold = $holds[$k]
  alterparam holdbg = $holdbgs[$k]
  reset
  tran 10n $stop
  let ib = i(vibg)
  let ic = i(vm16)
  let is = i(vmsn)
  let vr = v(vcmref)
  let tend = $stop - 0.1e-6
  meas tran ibg_final find ib at=tend
  meas tran core_final find ic at=tend
  meas tran sink_final find is at=tend
  meas tran vcm_final find vr at=tend
  let eb = abs(ib/ibg_final - 1)
  let ec = abs(ic/core_final - 1)
  let es = abs(is/sink_final - 1)
  let ev = abs(vr - vcm_final)
  meas tran tb when eb=0.01 cross=last
  meas tran tc when ec=0.01 cross=last
  meas tran ts when es=0.01 cross=last
  meas tran tv when ev=5m cross=last
  let settle_ibg_us = (tb - $start)*1e6
  let settle_core_us = (tc - $start)*1e6
  let settle_sink_us = (ts - $start)*1e6
  let settle_vcmref_us = (tv - $start)*1e6
  echo "$test: ibg, core, sink, vcmref settle after the ramp or release (us)"
  print settle_ibg_us settle_core_us settle_sink_us settle_vcmref_us
end
.endc
.end
