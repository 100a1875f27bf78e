* kc_sumamp full-scale step and overrange
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 ibias=20u
.param csum=0.4p tedge=1n

.include build/xschem/kc_sumamp.spice
.include build/xschem/kc_cmfb.spice

* supplies and bias currents
vdd vdd 0 {vsup}
vss vss 0 0
iamp vdd iamp {ibias}
icmfb vdd icmfb {ibias/2}
vcmref vcmref 0 0.9

* slice currents: zero energy, full scale at 20 ns, back at 120 ns, 1.5x overrange from 220 to 260 ns
* The overrange case cuts SUMP's current and adds 100 uA to SUMN.
isp vdd sump pwl(0 80.9u 20n 80.9u '20n+tedge' 5.9u 120n 5.9u '120n+tedge' 80.9u
+ 220n 80.9u '220n+tedge' 0 260n 0 '260n+tedge' 80.9u)
isn vdd sumn pwl(0 80.9u 20n 80.9u '20n+tedge' 155.9u 120n 155.9u '120n+tedge' 80.9u
+ 220n 80.9u '220n+tedge' 255.9u 260n 255.9u '260n+tedge' 80.9u)
ikp sump 0 43.4u
ikn sumn 0 118.4u
csp sump 0 {csum}
csn sumn 0 {csum}
rsp sump 0 5meg
rsn sumn 0 5meg

xamp sump sumn sump sumn outp outn cmc iamp vdd vss kc_sumamp
xcmfb outp outn vcmref cmc icmfb vdd vss kc_cmfb
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
save outp outn sump sumn xamp.zp xamp.zn xamp.d1p xamp.d1n
save @m.xamp.xm1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xamp.xm1n.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.05n 420n
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
meas tran v_full find vod at=115n
meas tran v_zero find vod at=215n
let err_full = abs(vod-v_full)
let err_zero = abs(vod-v_zero)
* settle to one fine code, 1.5625 mV
meas tran t_up when err_full=1.5625m fall=last from=20n to=115n
meas tran t_down when err_zero=1.5625m fall=last from=120n to=215n
meas tran t_back when err_zero=1.5625m fall=last from=260n to=415n
let settle_up = t_up-20n
let settle_down = t_down-120n
let recover = t_back-260n
meas tran cm_max max vocm from=20n to=215n
meas tran cm_min min vocm from=20n to=215n
meas tran cm_ov_max max vocm from=220n to=415n
meas tran cm_ov_min min vocm from=220n to=415n

* output slew per side on the full-scale steps
let dp = deriv(v(outp))
let dn = deriv(v(outn))
let dcp = deriv(v(xamp.zp)-v(outn))
let dcn = deriv(v(xamp.zn)-v(outp))
meas tran outp_rise max dp from=20n to=40n
meas tran outn_fall min dn from=20n to=40n
meas tran outp_fall min dp from=120n to=140n
meas tran outn_rise max dn from=120n to=140n

* rates on the overrange edges, where the pair is overdriven
meas tran ov_outp_fall min dp from=220n to=240n
meas tran ov_outn_rise max dn from=220n to=240n
meas tran ov_outp_rise max dp from=260n to=280n
meas tran ov_outn_fall min dn from=260n to=280n
meas tran ov_ccp_max max dcp from=220n to=280n
meas tran ov_ccp_min min dcp from=220n to=280n

* stage 1 slew as the rate across the Miller capacitors
meas tran ccp_max max dcp from=20n to=140n
meas tran ccp_min min dcp from=20n to=140n
meas tran ccn_max max dcn from=20n to=140n
meas tran ccn_min min dcn from=20n to=140n

* input pair: least share of the tail in either device, and the largest input difference
let i1p = @m.xamp.xm1p.msky130_fd_pr__nfet_01v8_lvt[id]
let i1n = @m.xamp.xm1n.msky130_fd_pr__nfet_01v8_lvt[id]
let share = (i1p+i1n-abs(i1p-i1n))/(2*(i1p+i1n))
let vdiff = abs(v(sump)-v(sumn))
meas tran share_step min share from=20n to=215n
meas tran share_over min share from=220n to=415n
meas tran vin_step max vdiff from=20n to=215n
meas tran vin_over max vdiff from=220n to=415n
echo "step v_full=$&v_full v_zero=$&v_zero settle_up_s=$&settle_up settle_down_s=$&settle_down"
echo "step vocm from $&cm_min to $&cm_max"
echo "overrange recover_s=$&recover vocm from $&cm_ov_min to $&cm_ov_max"
echo "slew_v_per_s outp_rise=$&outp_rise outp_fall=$&outp_fall outn_rise=$&outn_rise outn_fall=$&outn_fall"
echo "overrange_slew_v_per_s outp_rise=$&ov_outp_rise outp_fall=$&ov_outp_fall outn_rise=$&ov_outn_rise outn_fall=$&ov_outn_fall miller_min=$&ov_ccp_min miller_max=$&ov_ccp_max"
echo "miller_v_per_s ccp_min=$&ccp_min ccp_max=$&ccp_max ccn_min=$&ccn_min ccn_max=$&ccn_max"
echo "pair least_share step=$&share_step over=$&share_over vin_max step=$&vin_step over=$&vin_over"
.endc
.end
