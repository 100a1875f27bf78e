klocompander transfer curves
* Both curves at input common modes of 0.85, 0.90 and 0.95 V with the held trim codes,
* and at trim codes 0, 8 and 15 on every slice for the summing-node common mode.
* Each curve is a slow transient ramp rather than a DC sweep: the references hold their
* working state from point to point, where a DC sweep restarts Newton at every point and
* can fall onto their start-up states. The ramp takes 200 us, so the chain, at tens of MHz,
* lags it by microvolts.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8
Vdd VDD 0 {vdd}
Vsig SIG 0 dc 0 pwl(0 0 30u 0 230u 1.0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Held trim codes
set curves = ( b a )
set ranges = ( 0 1 )
foreach which 1 2
  set curve = $curves[$which]
  alterparam range=$ranges[$which]
  foreach level 85 90 95
    alterparam vcm=0.$level
    reset
    save v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
    tran 0.2u 230u 0 0.2u
    wrdata transfer_{$curve}_cm{$level}.txt v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
    echo "transfer: curve $curve, input common mode 0.$level V done"
  end
end

* Trim codes 0, 8 and 15
alterparam vcm=0.9
foreach which 1 2
  set curve = $curves[$which]
  alterparam range=$ranges[$which]
  foreach code 00 08 15
    alterparam code16=$code
    alterparam code5=$code
    alterparam code2=$code
    alterparam code1=$code
    reset
    save v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
    tran 0.4u 230u 0 0.4u
    wrdata transfer_{$curve}_trim{$code}.txt v(sig) v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
    echo "transfer: curve $curve, trim code $code done"
  end
end
.endc
.end
