klocompander loop stability
* Return ratio of each loop by double injection at the pair of nets that the top level ties:
* FBP/SUMP and FBN/SUMN (differential), CMC between kc_cmfb and
* kc_sumamp, and LOOPO/LOOPI of kc_bandgap and kc_bias. Node a of each probe is driven by the
* loop's output and node b feeds its input. Loads are the product's own, with 2 pF per output.
* Common mode injected at FBP/FBN returns less than 0.03 through the input pair, so the output
* common mode has one loop, the one through CMC.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/klocompander.spice
.include shaper.spice
.include pins.spice
.include trim.spice
.param vdd=1.8 level=0
.param vp=0 vn=0 ip=0 in=0 vc=0 ic=0 vb=0 ib=0 vg=0 ig=0
Vdd VDD 0 {vdd}
Vsig SIG 0 dc {level}
xshaper SIG INP INN 0 kc_shaper vcm=0.9
xpins RANGE TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD 0
+ kc_pins range=0 code16={trim16} code5={trim5} code2={trim2} code1={trim1} ptrim={trimp}
xdut INP INN OUTP OUTN RANGE TRIM16_3 TRIM16_2 TRIM16_1 TRIM16_0 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 PTRIM3 PTRIM2 PTRIM1 PTRIM0 VDD 0
+ SUMP FBP SUMN FBN CMCI CMCO BGI BGO GMI GMO klocompander_loops
Cloadp OUTP 0 2p
Cloadn OUTN 0 2p

* Probes
Vfbp SUMP FBP dc 0 ac {vp}
Vfbn SUMN FBN dc 0 ac {vn}
Ifbp 0 FBP dc 0 ac {ip}
Ifbn 0 FBN dc 0 ac {in}
Vcmc CMCI CMCO dc 0 ac {vc}
Icmc 0 CMCO dc 0 ac {ic}
Vbg BGI BGO dc 0 ac {vb}
Ibg 0 BGO dc 0 ac {ib}
Vgm GMI GMO dc 0 ac {vg}
Igm 0 GMO dc 0 ac {ig}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Output loops at zero energy and at full scale
set points = ( zero full )
set levels = ( 0 1.0 )
foreach which 1 2
  set point = $points[$which]
  alterparam level=$levels[$which]

  * Differential loop
  alterparam vp=1
  alterparam vn=-1
  reset
  ac dec 40 1k 10g
  let va = v(fbp) - v(fbn)
  let vb = v(sump) - v(sumn)
  wrdata loop_dm_{$point}_v.txt va vb
  alterparam vp=0
  alterparam vn=0
  alterparam ip=1
  alterparam in=-1
  reset
  ac dec 40 1k 10g
  let ib = i(vfbn) - i(vfbp)
  let ia = 2 - ib
  wrdata loop_dm_{$point}_i.txt ia ib
  alterparam ip=0
  alterparam in=0

  * Output common-mode feedback
  alterparam vc=1
  reset
  ac dec 40 1k 10g
  let va = v(cmco)
  let vb = v(cmci)
  wrdata loop_cm_cmfb{$point}_v.txt va vb
  alterparam vc=0
  alterparam ic=1
  reset
  ac dec 40 1k 10g
  let ib = -i(vcmc)
  let ia = 1 - ib
  wrdata loop_cm_cmfb{$point}_i.txt ia ib
  alterparam ic=0
  echo "loop: output loops at $point done"
end
alterparam level=0

* Bandgap amplifier
alterparam vb=1
reset
ac dec 40 1 10g
let va = v(bgo)
let vb = v(bgi)
wrdata loop_ref_bandgap_v.txt va vb
alterparam vb=0
alterparam ib=1
reset
ac dec 40 1 10g
let ib = -i(vbg)
let ia = 1 - ib
wrdata loop_ref_bandgap_i.txt ia ib
alterparam ib=0

* Constant-gm core amplifier
alterparam vg=1
reset
ac dec 40 1 10g
let va = v(gmo)
let vb = v(gmi)
wrdata loop_ref_core_v.txt va vb
alterparam vg=0
alterparam ig=1
reset
ac dec 40 1 10g
let ib = -i(vgm)
let ia = 1 - ib
wrdata loop_ref_core_i.txt ia ib
echo "loop: reference loops done"
.endc
.end
