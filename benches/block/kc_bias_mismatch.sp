* kc_bias and kc_bandgap mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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

* Supply and references
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vrange range 0 {rng*vdd}
xbg ibgo blo bli vdd 0 kc_bandgap
vbgloop blo bli 0
vibg ibgo ibg 0
xb ibg range pt3 pt2 pt1 pt0 t16 t5 t2 t1 c16 c5 c2 c1 sump sumn ncasc amp cm vcmref clo cli vdd 0 kc_bias
vcoreloop clo cli 0

* Loads held at their nominal node voltages
vt16 t16 0 0.6
vt5 t5 0 0.6
vt2 t2 0 0.6
vt1 t1 0 0.6
vamp amp 0 0.6
vcm cm 0 0.6
vc16 vddl c16 0.7
vc5 vddl c5 0.7
vc2 vddl c2 0.7
vc1 vddl c1 0.7
vsump sump 0 0.9
vsumn sumn 0 0.9
cncasc ncasc 0 200f
cvcmref vcmref 0 50f

* Unit resistor probe
vru ru 0 1
xru ru 0 0 sky130_fd_pr__res_high_po_0p69 L=9.5

.option reltol=1e-5

.control
set num_threads=1

* Result vectors live in the const plot, so each new operating point keeps them
setplot const
let nsamp = 30
let r_sump = vector(30)
let r_sumn = vector(30)
let r_ped = vector(30)
let r_ic16 = vector(30)
let r_ic5 = vector(30)
let r_ic2 = vector(30)
let r_ic1 = vector(30)
let r_ibg = vector(30)
let r_vcm = vector(30)
let r_core = vector(30)
let r_gmr = vector(30)
let k = 0
while k < nsamp

  * Draw sample k with its own fixed seed k + 1
  let seednum = const.k + 1
  setseed $&seednum
  mc_source
  op
  let ibgc = i(vibg)
  let const.r_ibg[const.k] = ibgc*1e6
  let const.r_sump[const.k] = -i(vsump)/ibgc
  let const.r_sumn[const.k] = -i(vsumn)/ibgc
  let const.r_ped[const.k] = (i(vsump) - i(vsumn))/ibgc
  let const.r_ic16[const.k] = i(vc16)/ibgc
  let const.r_ic5[const.k] = i(vc5)/ibgc
  let const.r_ic2[const.k] = i(vc2)/ibgc
  let const.r_ic1[const.k] = i(vc1)/ibgc
  let const.r_vcm[const.k] = v(vcmref)
  let const.r_core[const.k] = @m.xb.xmn1.msky130_fd_pr__nfet_03v3_nvt[id]*1e6
  let icore2 = @m.xb.xmn2a.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xb.xmn2b.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xb.xmn2c.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xb.xmn2d.msky130_fd_pr__nfet_03v3_nvt[id]
  let const.r_gmr[const.k] = @m.xb.xmn1.msky130_fd_pr__nfet_03v3_nvt[gm]*(v(xb.vx) - v(xb.vs))/icore2
  let s_ibg = ibgc*1e6
  let s_sump = -i(vsump)/ibgc
  let s_vcm = v(vcmref)
  echo "sample $&const.k seed $&seednum ibg_ua $&s_ibg sump_over_ibg $&s_sump vcmref $&s_vcm"
  let const.k = const.k + 1
end
setplot const

* Spread of each output as a fraction of its mean; currents relative to IBG
let sd_sump_pct = sqrt(mean((r_sump - mean(r_sump))^2))/mean(r_sump)*100
let sd_sumn_pct = sqrt(mean((r_sumn - mean(r_sumn))^2))/mean(r_sumn)*100
let sd_ped_pct = sqrt(mean((r_ped - mean(r_ped))^2))/mean(r_ped)*100
let sd_ic16_pct = sqrt(mean((r_ic16 - mean(r_ic16))^2))/mean(r_ic16)*100
let sd_ic5_pct = sqrt(mean((r_ic5 - mean(r_ic5))^2))/mean(r_ic5)*100
let sd_ic2_pct = sqrt(mean((r_ic2 - mean(r_ic2))^2))/mean(r_ic2)*100
let sd_ic1_pct = sqrt(mean((r_ic1 - mean(r_ic1))^2))/mean(r_ic1)*100
let sd_ibg_pct = sqrt(mean((r_ibg - mean(r_ibg))^2))/mean(r_ibg)*100
let sd_vcmref_mv = sqrt(mean((r_vcm - mean(r_vcm))^2))*1000
let sd_core_pct = sqrt(mean((r_core - mean(r_core))^2))/mean(r_core)*100
let sd_gmr_pct = sqrt(mean((r_gmr - mean(r_gmr))^2))/mean(r_gmr)*100
let mean_gmr = mean(r_gmr)
let mean_sump_over_ibg = mean(r_sump)
let mean_vcmref_v = mean(r_vcm)
print sd_sump_pct sd_sumn_pct sd_ped_pct sd_ic16_pct sd_ic5_pct sd_ic2_pct sd_ic1_pct sd_ibg_pct sd_vcmref_mv sd_core_pct sd_gmr_pct mean_sump_over_ibg mean_vcmref_v mean_gmr
.endc
.end
