* kc_sumamp start-up and latch check
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.param csum=0.4p

.include build/xschem/kc_sumamp.spice
.include build/xschem/kc_cmfb.spice

* supply and every bench current ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vsup})
vss vss 0 0
vramp ramp 0 pwl(0 0 1u 1)
biamp vdd iamp i = 20u*v(ramp)
bicmfb vdd icmfb i = 10u*v(ramp)
bvcmref vcmref 0 v = 0.9*v(ramp)
bsp vdd sump i = 80.9u*v(ramp)
bsn vdd sumn i = 80.9u*v(ramp)
bkp sump 0 i = 43.4u*v(ramp)
bkn sumn 0 i = 118.4u*v(ramp)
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
tran 1n 3u uic
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
meas tran vod_end find vod at=2.95u
meas tran vocm_end find vocm at=2.95u
let err = abs(vod-vod_end)
meas tran t_settle when err=1.5625m fall=last from=1u to=2.95u
echo "ramp vod=$&vod_end vocm=$&vocm_end settled_at_s=$&t_settle"
.endc
.end
