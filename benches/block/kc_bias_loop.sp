* kc_bias and kc_bandgap loop gains
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param rng=0
.include build/xschem/kc_bandgap.spice
.include build/xschem/kc_bias.spice

* Pedestal trim pins
.param ptrim=8
.func bit(code, place) {floor(code / pow(2, place)) - 2 * floor(code / pow(2, place + 1))}
vpt3 pt3 0 {bit(ptrim, 3) * vdd}
vpt2 pt2 0 {bit(ptrim, 2) * vdd}
vpt1 pt1 0 {bit(ptrim, 1) * vdd}
vpt0 pt0 0 {bit(ptrim, 0) * vdd}

* Both blocks with a Tian probe in each loop
vdd vdd 0 {vdd}
vrange range 0 {rng*vdd}
xbg ibg blo bli vdd 0 kc_bandgap
vbgprobe bli blo dc 0 ac 0
ibgprobe 0 bli dc 0 ac 0
xb ibg range pt3 pt2 pt1 pt0 t16 t5 t2 t1 c16 c5 c2 c1 sump sumn ncasc amp cm vcmref clo cli vdd 0 kc_bias
vcoreprobe cli clo dc 0 ac 0
icoreprobe 0 cli dc 0 ac 0

* Tail masters and amplifier bias diodes
xl16 t16 t16 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58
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
vsump sump 0 0.9
vsumn sumn 0 0.9
cncasc ncasc 0 200f
cvcmref vcmref 0 50f

.option reltol=1e-5

.control
set num_threads=1
op

* Bandgap loop: voltage then current injection
alter vbgprobe acmag = 1
ac dec 20 1 1g
alter vbgprobe acmag = 0
alter ibgprobe acmag = 1
ac dec 20 1 1g
alter ibgprobe acmag = 0

* Core loop: voltage then current injection
alter vcoreprobe acmag = 1
ac dec 20 1 1g
alter vcoreprobe acmag = 0
alter icoreprobe acmag = 1
ac dec 20 1 1g

* Return ratio from the two injections
let kbg = -ac2.i(vbgprobe)*ac1.v(bli)/(ac1.i(vbgprobe)*ac2.v(bli))
let xbg = 1/(ac1.v(bli)*(kbg + 1))
let tbg = (kbg*xbg - 1)/(1 + xbg)
let kcore = -ac4.i(vcoreprobe)*ac3.v(cli)/(ac3.i(vcoreprobe)*ac4.v(cli))
let xcore = 1/(ac3.v(cli)*(kcore + 1))
let tcore = (kcore*xcore - 1)/(1 + xcore)
let tbg_db = db(tbg)
let tbg_ph = 180/pi*cph(tbg)
let tcore_db = db(tcore)
let tcore_ph = 180/pi*cph(tcore)

* Margins
meas ac gain_bg_db find tbg_db at=1
meas ac ugf_bg when tbg_db=0 fall=1
meas ac ph_bg find tbg_ph at=ugf_bg
meas ac gain_core_db find tcore_db at=1
meas ac ugf_core when tcore_db=0 fall=1
meas ac ph_core find tcore_ph at=ugf_core
let pm_bg_deg = 180 + ph_bg
let pm_core_deg = 180 + ph_core
let pm_ref_deg = min(pm_bg_deg, pm_core_deg)
let ugf_bg_mhz = ugf_bg/1e6
let ugf_core_mhz = ugf_core/1e6
print pm_bg_deg ugf_bg_mhz pm_core_deg ugf_core_mhz pm_ref_deg
.endc
.end
