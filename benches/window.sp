klocompander ADC window over mismatch
* Output span and distance to the ADC's +-0.8 V range on both curves with the held trim codes,
* for one mismatch sample, from a coarse slow ramp of the input.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include chain.spice
.param vdd=1.8
Vdd VDD 0 {vdd}
Vsig SIG 0 dc 0 pwl(0 0 10u 0 60u 1.0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set curves = ( b a )
set ranges = ( 0 1 )
foreach which 1 2
  set curve = $curves[$which]
  alterparam range=$ranges[$which]
  reset
  save v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
  tran 1u 60u 0 1u
  wrdata transfer_{$curve}_cm90.txt v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
  echo "window: curve $curve done"
end
.endc
.end
