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
echo "step v_full=$&v_full v_zero=$&v_zero settle_up_s=$&settle_up settle_down_s=$&settle_down"
echo "step vocm from $&cm_min to $&cm_max"
echo "overrange recover_s=$&recover vocm from $&cm_ov_min to $&cm_ov_max"
.endc
.end
