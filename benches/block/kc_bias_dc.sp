* kc_bias and kc_bandgap DC operating point
* Run from the repository root with set ngbehavior=hsa in .spiceinit. For another corner, change
* the .lib section, .temp and vdd. The log names the method that solved the operating point:
* Newton (no note) or gmin stepping are expected, never source stepping or a transient op.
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
let curve = 0
while curve < 2
  alterparam rng = $&curve
  reset
  op
  if curve eq 0
    set tag = b
  else
    set tag = a
  end

  * Reference and core
  let ibg_cur = i(vibg)
  let ru = -1/i(vru)
  let id1 = @m.xb.xmn1.msky130_fd_pr__nfet_03v3_nvt[id]
  let gm1 = @m.xb.xmn1.msky130_fd_pr__nfet_03v3_nvt[gm]
  let icore2 = @m.xb.xmn2a.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xb.xmn2b.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xb.xmn2c.msky130_fd_pr__nfet_03v3_nvt[id] + @m.xb.xmn2d.msky130_fd_pr__nfet_03v3_nvt[id]
  let rcore = (v(xb.vx) - v(xb.vs))/icore2
  let ibg_ua = ibg_cur*1e6
  let ibg_ru_v = ibg_cur*ru
  let core_ua = id1*1e6
  let gmr = gm1*rcore
  let vs_v = v(xb.vs)
  let vds_m2_v = v(xb.d2) - v(xb.vx)
  let vds_m1_v = v(xb.d1m) - v(xb.vs)
  let offset_bg_mv = (v(xbg.b) - v(xbg.a))*1000
  let start_bg_na = @m.xbg.xmnst.msky130_fd_pr__nfet_01v8[id]*1e9
  let start_core_na = @m.xb.xmst.msky130_fd_pr__nfet_01v8[id]*1e9
  echo "ibg_ua_$tag = $&ibg_ua"
  echo "ibg_ru_v_$tag = $&ibg_ru_v"
  echo "core_ua_$tag = $&core_ua"
  echo "gmr_$tag = $&gmr"
  echo "vs_v_$tag = $&vs_v"
  echo "vds_m1_v_$tag = $&vds_m1_v"
  echo "vds_m2_v_$tag = $&vds_m2_v"
  echo "offset_bg_mv_$tag = $&offset_bg_mv"
  echo "start_bg_na_$tag = $&start_bg_na"
  echo "start_core_na_$tag = $&start_core_na"

  * Outputs
  let itail16_ua = i(vt16)*1e6
  let itail5_ua = i(vt5)*1e6
  let itail2_ua = i(vt2)*1e6
  let itail1_ua = i(vt1)*1e6
  let iamp_ua = i(vamp)*1e6
  let icmfb_ua = i(vcm)*1e6
  let ic16_ua = i(vc16)*1e6
  let ic5_ua = i(vc5)*1e6
  let ic2_ua = i(vc2)*1e6
  let ic1_ua = i(vc1)*1e6
  let sump_ua = -i(vsump)*1e6
  let sumn_ua = -i(vsumn)*1e6
  let sum_ic = ic16_ua + ic5_ua + ic2_ua + ic1_ua
  let sink_cm_err_pct = ((sump_ua + sumn_ua)/2/(8*sum_ic/0.947) - 1)*100
  let pedestal_ua = sumn_ua - sump_ua
  let ncasc_v = v(ncasc)
  let vcmref_v = v(vcmref)
  echo "itail16_ua_$tag = $&itail16_ua"
  echo "itail5_ua_$tag = $&itail5_ua"
  echo "itail2_ua_$tag = $&itail2_ua"
  echo "itail1_ua_$tag = $&itail1_ua"
  echo "iamp_ua_$tag = $&iamp_ua"
  echo "icmfb_ua_$tag = $&icmfb_ua"
  echo "ic16_ua_$tag = $&ic16_ua"
  echo "ic5_ua_$tag = $&ic5_ua"
  echo "ic2_ua_$tag = $&ic2_ua"
  echo "ic1_ua_$tag = $&ic1_ua"
  echo "sump_ua_$tag = $&sump_ua"
  echo "sumn_ua_$tag = $&sumn_ua"
  echo "sink_cm_err_pct_$tag = $&sink_cm_err_pct"
  echo "pedestal_ua_$tag = $&pedestal_ua"
  echo "ncasc_v_$tag = $&ncasc_v"
  echo "vcmref_v_$tag = $&vcmref_v"

  * Power of both blocks, without the output currents they source
  let out_ua = itail16_ua + itail5_ua + itail2_ua + itail1_ua + iamp_ua + icmfb_ua
  let supply_ua = -i(vdd)*1e6
  let own_ua = supply_ua - out_ua
  echo "supply_ua_$tag = $&supply_ua"
  echo "own_ua_$tag = $&own_ua"

  * Headroom: each output over its node range
  set r16 = $&itail16_ua
  set rc16 = $&ic16_ua
  set rsp = $&sump_ua
  set rsn = $&sumn_ua
  alter vt16 dc = 0.5
  alter vc16 dc = 0.9
  alter vsump dc = 0.8
  alter vsumn dc = 0.8
  op
  let lo_tail_pct = (i(vt16)*1e6/$r16 - 1)*100
  let lo_ic_pct = (i(vc16)*1e6/$rc16 - 1)*100
  let lo_sump_pct = (-i(vsump)*1e6/$rsp - 1)*100
  let lo_sumn_pct = (-i(vsumn)*1e6/$rsn - 1)*100
  set lt = $&lo_tail_pct
  set lc = $&lo_ic_pct
  set lp = $&lo_sump_pct
  set ln = $&lo_sumn_pct
  alter vt16 dc = 0.7
  alter vc16 dc = 0.5
  alter vsump dc = 1.0
  alter vsumn dc = 1.0
  op
  let hi_tail_pct = (i(vt16)*1e6/$r16 - 1)*100
  let hi_ic_pct = (i(vc16)*1e6/$rc16 - 1)*100
  let hi_sump_pct = (-i(vsump)*1e6/$rsp - 1)*100
  let hi_sumn_pct = (-i(vsumn)*1e6/$rsn - 1)*100
  echo "lo_tail_pct_$tag = $lt"
  echo "hi_tail_pct_$tag = $&hi_tail_pct"
  echo "lo_ic_pct_$tag = $lc"
  echo "hi_ic_pct_$tag = $&hi_ic_pct"
  echo "lo_sump_pct_$tag = $lp"
  echo "hi_sump_pct_$tag = $&hi_sump_pct"
  echo "lo_sumn_pct_$tag = $ln"
  echo "hi_sumn_pct_$tag = $&hi_sumn_pct"
  alter vt16 dc = 0.6
  alter vc16 dc = 0.7
  alter vsump dc = 0.9
  alter vsumn dc = 0.9
  let curve = curve + 1
end

* Pedestal trim: sink difference at codes 0 and 15, curve B
alterparam rng = 0
alterparam ptrim = 0
reset
op
let ped_lo = (i(vsump) - i(vsumn))*1e6
set lowest = $&ped_lo
alterparam ptrim = 15
reset
op
let ped_hi = (i(vsump) - i(vsumn))*1e6
let ptrim_step_ua = ($lowest - ped_hi)/15/2
echo "ptrim_lo_ua = $lowest"
echo "ptrim_hi_ua = $&ped_hi"
echo "ptrim_step_ua = $&ptrim_step_ua"
.endc
.end
