klocompander bandwidth
* Small-signal response from the shaper source to the loaded outputs, at 0.1 GeV and at half
* the first break of each curve (5.3 GeV on curve B, 12.5 GeV on curve A).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8 level=0
Vdd VDD 0 {vdd}
Vsig SIG 0 dc {level} ac 1

.control
set num_threads=1
save v(outp) v(outn)
let bw_mhz = 1e12
set cases = ( b_low b_half a_low a_half )
set ranges = ( 0 0 1 1 )
set levels = ( 0.000333 0.01767 0.000333 0.04167 )
foreach which 1 2 3 4
  set case = $cases[$which]
  alterparam range=$ranges[$which]
  alterparam level=$levels[$which]
  reset
  ac dec 40 10k 2g
  let gain = db(v(outp) - v(outn))
  let flat = gain - gain[0]
  meas ac f3 when flat=-3 fall=1
  let f3_mhz = f3 / 1e6
  let peak = vecmax(flat)
  let low = gain[0]
  echo "ac: $case, low-frequency gain $&low dB, peaking $&peak dB, bandwidth $&f3_mhz MHz"
  if f3_mhz < const.bw_mhz
    let const.bw_mhz = f3_mhz
  end
end
echo "bw_mhz = $&const.bw_mhz"
.endc
.end
