* kc_bandgap over temperature
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include build/xschem/kc_bandgap.spice

* Bandgap into a diode like the IBG input of kc_bias
vdd vdd 0 {vdd}
xbg ibgo blo bli vdd 0 kc_bandgap
vbgloop blo bli 0
vibg ibgo ibg 0
xload ibg ibg 0 0 sky130_fd_pr__nfet_01v8 L=16 W=7.56 nf=1 ad=2.19 as=2.19 pd=19.7 ps=19.7

* Unit resistor probe
vru ru 0 1
xru ru 0 0 sky130_fd_pr__res_high_po_0p69 L=9.5

.option reltol=1e-5

.control
set num_threads=1

* One operating point per temperature
setplot const
let temps = vector(8)*15 - 20
let r_vref = vector(8)
let r_ibg = vector(8)
let k = 0
while k < 8
  let tnow = const.temps[const.k]
  option temp = $&tnow
  op
  let const.r_ibg[const.k] = i(vibg)*1e6
  let const.r_vref[const.k] = -i(vibg)/i(vru)
  let s_ibg = i(vibg)*1e6
  echo "temp $&tnow ibg_ua $&s_ibg"
  let const.k = const.k + 1
end
setplot const
let ibg_ru_span_pct = (vecmax(r_vref) - vecmin(r_vref))/mean(r_vref)*100
let ibg_max_ua = vecmax(r_ibg)
let ibg_min_ua = vecmin(r_ibg)
let ibg_ru_mean_v = mean(r_vref)
print ibg_ru_span_pct ibg_ru_mean_v ibg_max_ua ibg_min_ua
.endc
.end
