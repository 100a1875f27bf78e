* kc_sumamp offset under mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vsup=1.8 ibias=20u
.param d=37.5u csum=0.4p

.include build/xschem/kc_sumamp.spice
.include build/xschem/kc_cmfb.spice

* supplies and bias currents
vdd vdd 0 {vsup}
vss vss 0 0
iamp vdd iamp {ibias}
icmfb vdd icmfb {ibias/2}
vcmref vcmref 0 0.9

* slices at mid scale, so no current flows in R_f and the output shows the amplifier's offset
isp vdd sump {80.9u-d}
isn vdd sumn {80.9u+d}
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
setplot new
set p_res = $curplot
let vod_all = vector(30)
let vocm_all = vector(30)
let iq_all = vector(30)
let run = 0
while run < 30
  let seed = run+1
  setseed $&seed
  mc_source
  op
  let vod = v(outp)-v(outn)
  let vocm = (v(outp)+v(outn))/2
  let iq = (@m.xamp.xm2n.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xamp.xm2p.msky130_fd_pr__pfet_01v8_lvt[id])/2
  set p_case = $curplot
  setplot $p_res
  let y_vod = {$p_case}.vod
  let y_vocm = {$p_case}.vocm
  let y_iq = {$p_case}.iq
  let iq_all[run] = y_iq
  let vod_all[run] = y_vod
  let vocm_all[run] = y_vocm
  echo "sample $&run vod=$&y_vod vocm=$&y_vocm iq=$&y_iq"
  let run = run+1
end
let vod_mean = mean(vod_all)
let vod_sigma = sqrt(mean((vod_all-vod_mean)^2))
let vocm_mean = mean(vocm_all)
let vocm_sigma = sqrt(mean((vocm_all-vocm_mean)^2))
* output stage idle current over the samples
let iq_min = vecmin(iq_all)
let iq_max = vecmax(iq_all)
echo "output stage quiescent iq_min=$&iq_min iq_max=$&iq_max"
echo "offset vod_mean=$&vod_mean vod_sigma=$&vod_sigma vocm_mean=$&vocm_mean vocm_sigma=$&vocm_sigma"
.endc
.end
