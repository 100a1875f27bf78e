klocompander slices one at a time
* Four copies of the slice array, each with one slice biased from the product's own kc_bias and
* kc_bandgap and the others unbiased, with the summing nodes of each copy held at 0.9 V. Records
* each slice's output currents up to 1.3 times full scale for its gain, knee and clipped residual,
* and the current of its catch near balance.
* Each copy has its own shaper, so that the input strings of the unbiased copies do not load the
* pins of the biased one.
* The input is a slow transient ramp, which keeps the references in their working state from
* point to point; a DC sweep restarts Newton at each point.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/klocompander.spice
.include shaper.spice
.include pins.spice
.include trim.spice
.param vdd=1.8 vcm=0.9 range=0
Vdd VDD 0 {vdd}
Vsig SIG 0 dc 0 pwl(0 0 30u 0 290u 1.3)
xshaper16 SIG INP16 INN16 0 kc_shaper vcm={vcm}
xshaper5 SIG INP5 INN5 0 kc_shaper vcm={vcm}
xshaper2 SIG INP2 INN2 0 kc_shaper vcm={vcm}
xshaper1 SIG INP1 INN1 0 kc_shaper vcm={vcm}
xpins RANGE TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD 0
+ kc_pins range={range} code16={trim16} code5={trim5} code2={trim2} code1={trim1} ptrim={trimp}

* References, with the summing-node sinks and amplifier biases on held nodes
xbias IBG RANGE PTRIM3 PTRIM2 PTRIM1 PTRIM0 ITAIL16 ITAIL5 ITAIL2 ITAIL1 IC16 IC5 IC2 IC1 SINKP SINKN NCASC
+ IAMP ICMFB VCMREF LOOP LOOP VDD 0 kc_bias
xbandgap IBG BGLOOP BGLOOP VDD 0 kc_bandgap
Vsinkp SINKP 0 0.9
Vsinkn SINKN 0 0.9
Vamp IAMP 0 0.6
Vcmfb ICMFB 0 0.6

* One biased slice in each copy
x16 INP16 INN16 SP16 SN16 ITAIL16 0 0 0 IC16 VDD VDD VDD NCASC
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VDD 0 kc_slices
x5 INP5 INN5 SP5 SN5 0 ITAIL5 0 0 VDD IC5 VDD VDD NCASC
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VDD 0 kc_slices
x2 INP2 INN2 SP2 SN2 0 0 ITAIL2 0 VDD VDD IC2 VDD NCASC
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VDD 0 kc_slices
x1 INP1 INN1 SP1 SN1 0 0 0 ITAIL1 VDD VDD VDD IC1 NCASC
+ TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VDD 0 kc_slices

* One unit resistor at the degeneration's potential, read for G x R_unit
Vru RB 0 0.8
Iru 0 RU dc 10u
XRU RU RB 0 sky130_fd_pr__res_high_po W=0.69 L=9.5 mult=1 m=1

* Held summing nodes
Vsp16 SP16 0 0.9
Vsn16 SN16 0 0.9
Vsp5 SP5 0 0.9
Vsn5 SN5 0 0.9
Vsp2 SP2 0 0.9
Vsn2 SN2 0 0.9
Vsp1 SP1 0 0.9
Vsn1 SN1 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set curves = ( b a )
set ranges = ( 0 1 )
foreach which 1 2
  set curve = $curves[$which]
  alterparam range=$ranges[$which]
  reset
  * Saves after reset, which drops them
  save v(sig) v(ru) i(vsp16) i(vsn16) i(vsp5) i(vsn5) i(vsp2) i(vsn2) i(vsp1) i(vsn1)
  * Catch devices, by name in the schematic
  save @m.x16.xslice16.xmkp.msky130_fd_pr__nfet_03v3_nvt[id] @m.x16.xslice16.xmkn.msky130_fd_pr__nfet_03v3_nvt[id] @m.x5.xslice5.xmkp.msky130_fd_pr__nfet_03v3_nvt[id] @m.x5.xslice5.xmkn.msky130_fd_pr__nfet_03v3_nvt[id] @m.x2.xslice2.xmkp.msky130_fd_pr__nfet_03v3_nvt[id] @m.x2.xslice2.xmkn.msky130_fd_pr__nfet_03v3_nvt[id] @m.x1.xslice1.xmkp.msky130_fd_pr__nfet_03v3_nvt[id] @m.x1.xslice1.xmkn.msky130_fd_pr__nfet_03v3_nvt[id]
  tran 0.2u 290u 0 0.2u
  * Catch current of both devices
  * Each device's id reads as its channel current in its own conducting direction, so the pair
  * carries the sum of their magnitudes.
  let catch16 = abs(@m.x16.xslice16.xmkp.msky130_fd_pr__nfet_03v3_nvt[id]) + abs(@m.x16.xslice16.xmkn.msky130_fd_pr__nfet_03v3_nvt[id])
  let catch5 = abs(@m.x5.xslice5.xmkp.msky130_fd_pr__nfet_03v3_nvt[id]) + abs(@m.x5.xslice5.xmkn.msky130_fd_pr__nfet_03v3_nvt[id])
  let catch2 = abs(@m.x2.xslice2.xmkp.msky130_fd_pr__nfet_03v3_nvt[id]) + abs(@m.x2.xslice2.xmkn.msky130_fd_pr__nfet_03v3_nvt[id])
  let catch1 = abs(@m.x1.xslice1.xmkp.msky130_fd_pr__nfet_03v3_nvt[id]) + abs(@m.x1.xslice1.xmkn.msky130_fd_pr__nfet_03v3_nvt[id])
  wrdata slices_{$curve}.txt v(sig) i(vsp16) i(vsn16) i(vsp5) i(vsn5) i(vsp2) i(vsn2) i(vsp1) i(vsn1) v(ru) catch16 catch5 catch2 catch1
  echo "slices: curve $curve done"
end
.endc
.end
