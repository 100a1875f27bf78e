* kc_sumamp closed-loop transimpedance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 ibias=20u
.param d=0 csum=0.4p icm=0

.include build/xschem/kc_sumamp.spice
.include build/xschem/kc_cmfb.spice

* supplies, one per block for power
vdd vdd 0 {vsup}
vdd_amp vdd vdd_amp 0
vdd_cmfb vdd vdd_cmfb 0
vss vss 0 0
iamp vdd iamp {ibias}
icmfb vdd icmfb {ibias/2}
vcmref vcmref 0 0.9

* slices and summing-node sinks
* d is the differential slice current, icm an extra common-mode sink that moves the summing nodes.
isp vdd sump dc {80.9u-d} ac 0.5
isn vdd sumn dc {80.9u+d} ac -0.5
ikp sump 0 {43.4u+icm}
ikn sumn 0 {118.4u+icm}
csp sump 0 {csum}
csn sumn 0 {csum}
rsp sump 0 5meg
rsn sumn 0 5meg
* extra differential current for the swing sweep
idiff sump sumn dc 0

xamp sump sumn sump sumn outp outn cmc iamp vdd_amp vss kc_sumamp
xcmfb outp outn vcmref cmc icmfb vdd_cmfb vss kc_cmfb
cload_p outp 0 2p
cload_n outn 0 2p

* feedback resistor replica, two units
vrf rfa 0 1
xrf1 rfa rfb 0 sky130_fd_pr__res_high_po_0p69 l=9.5 mult=1
xrf2 rfb 0 0 sky130_fd_pr__res_high_po_0p69 l=9.5 mult=1

.control
set num_threads=1
op
let rf = -1/i(vrf)
let i_amp = i(vdd_amp)
let i_cmfb = i(vdd_cmfb)
set s_rf = "$&rf"
echo "power i_sumamp=$&i_amp A i_cmfb=$&i_cmfb A rf=$&rf"

* transimpedance over the output range and summing-node common mode
setplot new
set p_res = $curplot
let worst_err = 0
let worst_bw = 1e12
let worst_cm = 0
foreach cmval 0 -10u 10u
  foreach dval 0 37.5u 75u
    alterparam d=$dval
    alterparam icm=$cmval
    reset
    op
    let vocm = (v(outp)+v(outn))/2
    let vsum = (v(sump)+v(sumn))/2
    let vod = v(outp)-v(outn)
    set s_vocm = "$&vocm"
    set s_vsum = "$&vsum"
    set s_vod = "$&vod"
    let cmdev = abs(vocm-0.9)
    set p_op = $curplot
    ac dec 40 1k 1g
    let z = v(outn)-v(outp)
    let zdb = db(z)
    let zmag = mag(z)
    meas ac z0 find zmag at=1k
    meas ac zpk max zdb
    let zl = db(z0)-3
    meas ac bw when zdb=zl
    let zerr = 100*(z0/$s_rf - 1)
    let peak = zpk-db(z0)
    echo "case d=$dval icm=$cmval vod=$s_vod vocm=$s_vocm vsum=$s_vsum z0=$&z0 err_pct=$&zerr bw=$&bw peak_db=$&peak"
    let abs_err = abs(zerr)
    set p_case = $curplot
    setplot $p_res
    let y_err = {$p_case}.abs_err
    let y_bw = {$p_case}.bw
    let y_cm = {$p_op}.cmdev
    if y_err > worst_err
      let worst_err = y_err
    end
    if y_bw < worst_bw
      let worst_bw = y_bw
    end
    if y_cm > worst_cm
      let worst_cm = y_cm
    end
  end
end
setplot $p_res
echo "worst z_err_pct=$&worst_err bw_hz=$&worst_bw vocm_dev_v=$&worst_cm"

* output noise of amplifier and feedback resistors at zero energy
alterparam d=0
alterparam icm=0
reset
op
noise v(outp,outn) isp dec 20 1k 100meg
echo "noise out_rms_v=$&onoise_total (1 kHz to 100 MHz, differential)"

* linear output range: slope within 1% of its mid-scale value
dc idiff -70u 145u 0.5u
let vod = v(outp)-v(outn)
let vop = v(outp)
let von = v(outn)
let slope = deriv(vod)
meas dc slope_mid find slope at=37.5u
let slope_norm = slope/slope_mid
meas dc i_lo when slope_norm=0.99 rise=1
meas dc i_hi when slope_norm=0.99 fall=last
meas dc vod_lo find vod at=i_lo
meas dc vod_hi find vod at=i_hi
meas dc vop_lo find vop at=i_lo
meas dc von_lo find von at=i_lo
meas dc vop_hi find vop at=i_hi
meas dc von_hi find von at=i_hi
echo "swing vod from $&vod_lo to $&vod_hi V (outp $&vop_lo to $&vop_hi, outn $&von_lo to $&von_hi)"
.endc
.end
