klocompander output noise
* Differential output noise in the 24-unit segment (0.1 GeV) on both curves, 1 kHz to 100 MHz.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8
Vdd VDD 0 {vdd}
Vsig SIG 0 dc 0.000333 ac 1

.control
set num_threads=1
let out_uv = 0
foreach curve 0 1
  alterparam range=$curve
  reset
  noise v(outp, outn) Vsig dec 20 1k 100meg
  setplot noise2
  let total_uv = onoise_total * 1e6
  echo "noise: RANGE $curve, $&total_uv uV rms"
  if total_uv > const.out_uv
    let const.out_uv = total_uv
  end
end
echo "out_uv = $&const.out_uv"
.endc
.end
