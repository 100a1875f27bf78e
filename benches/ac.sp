klocompander bandwidth
* Small-signal response from the shaper source to the loaded outputs, at 0.1 GeV and at half
* the first break of each curve (5.3 GeV on curve B, 12.5 GeV on curve A), and near the top of
* the first segment (9 GeV on curve B, 21 GeV on curve A), where slice 16's falling side
* carries a small share of its clip current.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8 level=0
Vdd VDD 0 {vdd}
Vsig SIG 0 dc {level} ac 1

.control
set num_threads=1
save v(outp) v(outn)
let bw_mhz = 1e12
let bw_top_mhz = 1e12
set cases = ( b_low b_half a_low a_half b_top a_top )
set ranges = ( 0 0 1 1 0 1 )
set levels = ( 0.000333 0.01767 0.000333 0.04167 0.03 0.07 )
foreach which 1 2 3 4 5 6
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

  * Near the top of the segment
  if $which > 4
    if f3_mhz < const.bw_top_mhz
      let const.bw_top_mhz = f3_mhz
    end
  else
    if f3_mhz < const.bw_mhz
      let const.bw_mhz = f3_mhz
    end
  end
end
echo "bw_mhz = $&const.bw_mhz"
echo "bw_top_mhz = $&const.bw_top_mhz"
.endc
.end
