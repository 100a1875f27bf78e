* kc_sumamp loop gains
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8 ibias=20u
.param d=0 csum=0.4p

.include build/xschem/kc_sumamp.spice
.include build/xschem/kc_cmfb.spice

* supplies and bias currents
vdd vdd 0 {vsup}
vss vss 0 0
iamp vdd iamp {ibias}
icmfb vdd icmfb {ibias/2}
vcmref vcmref 0 0.9

* slices and summing-node sinks
* d is the differential slice current: 0 at zero energy, 75 uA at full scale.
isp vdd sump {80.9u-d}
isn vdd sumn {80.9u+d}
ikp sump 0 43.4u
ikn sumn 0 118.4u
csp sump 0 {csum}
csn sumn 0 {csum}
rsp sump 0 5meg
rsn sumn 0 5meg

* differential loop probes at FBP/SUMP and FBN/SUMN
vpp sump fbp dc 0 ac 0
vpn sumn fbn dc 0 ac 0
ipp 0 sump dc 0 ac 0
ipn 0 sumn dc 0 ac 0

* common-mode loop probe at CMC
vpc cmca cmcc dc 0 ac 0
ipc 0 cmca dc 0 ac 0

xamp sump sumn fbp fbn outp outn cmca iamp vdd vss kc_sumamp
xcmfb outp outn vcmref cmcc icmfb vdd vss kc_cmfb
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
setplot new
set p_res = $curplot
let worst_dm = 180
let worst_cm = 180
let worst_gain = 200
foreach dval 0 37.5u 75u
  foreach cval 0.3p 0.4p 0.8p
    alterparam d=$dval
    alterparam csum=$cval
    reset
    op
    let vocm = (v(outp)+v(outn))/2
    let vod = v(outp)-v(outn)
    set s_vocm = "$&vocm"
    set s_vod = "$&vod"

    * voltage injection, differential
    alter vpp acmag=1
    alter vpn acmag=-1
    alter ipp acmag=0
    alter ipn acmag=0
    alter vpc acmag=0
    alter ipc acmag=0
    ac dec 20 1k 2g
    set p_vdm = $curplot

    * current injection, differential
    alter vpp acmag=0
    alter vpn acmag=0
    alter ipp acmag=1
    alter ipn acmag=-1
    ac dec 20 1k 2g
    set p_idm = $curplot

    * voltage injection, common mode
    alter ipp acmag=0
    alter ipn acmag=0
    alter vpc acmag=1
    ac dec 20 1k 2g
    set p_vcm = $curplot

    * current injection, common mode
    alter vpc acmag=0
    alter ipc acmag=1
    ac dec 20 1k 2g
    set p_icm = $curplot

    * combine the two injections (Tian)
    let tv = -({$p_vdm}.v(fbp)-{$p_vdm}.v(fbn))/({$p_vdm}.v(sump)-{$p_vdm}.v(sumn))
    let ii = ({$p_idm}.i(vpp)-{$p_idm}.i(vpn))/2
    let ti = ii/(1-ii)
    let tdm = (tv*ti-1)/(tv+ti+2)
    let tvc = -{$p_vcm}.v(cmcc)/{$p_vcm}.v(cmca)
    let iic = {$p_icm}.i(vpc)
    let tic = iic/(1-iic)
    let tcm = (tvc*tic-1)/(tvc+tic+2)
    let mdm = db(tdm)
    let pdm = 180/pi*cph(tdm)
    let mcm = db(tcm)
    let pcm = 180/pi*cph(tcm)
    meas ac dc_dm find mdm at=1k
    meas ac fc_dm when mdm=0
    meas ac ph_dm find pdm when mdm=0
    meas ac dc_cm find mcm at=1k

    * A negative re_cm means that the inner common-mode loop (output to the summing nodes through
    * R_f, then the tails' output conductance) exceeds unity and the CMFB return ratio has flipped.
    let rcm = real(tcm)
    meas ac re_cm find rcm at=1k
    meas ac fc_cm when mcm=0
    meas ac ph_cm find pcm when mcm=0
    let pm_dm = 180+ph_dm
    let pm_cm = 180+ph_cm

    * fold a phase that has wrapped once back into the margin
    if pm_dm > 360
      let pm_dm = pm_dm-360
    end
    if pm_cm > 360
      let pm_cm = pm_cm-360
    end
    echo "case d=$dval csum=$cval vod=$s_vod vocm=$s_vocm dm: T0=$&dc_dm dB fc=$&fc_dm pm=$&pm_dm cm: T0=$&dc_cm dB re=$&re_cm fc=$&fc_cm pm=$&pm_cm"
    set p_case = $curplot
    setplot $p_res
    let y_dm = {$p_case}.pm_dm
    let y_cm = {$p_case}.pm_cm
    let y_gain = {$p_case}.dc_dm
    if y_dm < worst_dm
      let worst_dm = y_dm
    end
    if y_cm < worst_cm
      let worst_cm = y_cm
    end
    if y_gain < worst_gain
      let worst_gain = y_gain
    end
  end
end
setplot $p_res
echo "worst pm_dm_deg=$&worst_dm pm_cm_deg=$&worst_cm loop_gain_db=$&worst_gain"
.endc
.end
