klocompander pulse settling, peak and overrange recovery
* A 300 GeV pulse and a 1 GeV pulse 25 ns later, against the 1 GeV pulse alone, a 30 GeV pulse
* alone, and a pulse of 1.5 times full scale. Each shaped pulse is sin^2 over 20 ns, peaking
* 10 ns after it starts, so the first has ended before the second starts and the inputs at its
* peak are the same. The 300 GeV pulse's own peak is read from the pair's record before the
* 1 GeV pulse starts. A slow ramp holds the input at 30 and 300 GeV for the static transfer
* that each peak is compared with.
* The fold nodes of every slice are kept to show how far a clipped side falls on the edge.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8 first=1.0 second=0.003333 slow=0
Vdd VDD 0 {vdd}
.func hump(start) {pow(sin(3.14159265 * (time - start) / 20n), 2) * u(time - start) * u(start + 20n - time)}
.func steps() {0.1 * min(time / 2u, 1) + 0.9 * min(max((time - 4u) / 4u, 0), 1)}
Bsig SIG 0 V = {first} * hump(20n) + {second} * hump(45n) + {slow} * steps()

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set curves = ( b a )
set ranges = ( 0 1 )
set cases = ( pair single mid over )
set firsts = ( 1.0 0 0.1 1.5 )
set seconds = ( 0.003333 0.003333 0 0 )
foreach which 1 2
  set curve = $curves[$which]
  alterparam range=$ranges[$which]

  * Shaped pulses
  alterparam slow=0
  foreach kind 1 2 3 4
    set case = $cases[$kind]
    alterparam first=$firsts[$kind]
    alterparam second=$seconds[$kind]
    reset
    save v(outp) v(outn) v(sig)
+ v(xdut.xcore.xslices.xslice16.fp) v(xdut.xcore.xslices.xslice16.fn)
+ v(xdut.xcore.xslices.xslice5.fp) v(xdut.xcore.xslices.xslice5.fn)
+ v(xdut.xcore.xslices.xslice2.fp) v(xdut.xcore.xslices.xslice2.fn)
+ v(xdut.xcore.xslices.xslice1.fp) v(xdut.xcore.xslices.xslice1.fn)
    tran 0.05n 150n
    wrdata pulse_{$curve}_{$case}.txt v(sig) v(outp) v(outn)
+ v(xdut.xcore.xslices.xslice16.fp) v(xdut.xcore.xslices.xslice16.fn)
+ v(xdut.xcore.xslices.xslice5.fp) v(xdut.xcore.xslices.xslice5.fn)
+ v(xdut.xcore.xslices.xslice2.fp) v(xdut.xcore.xslices.xslice2.fn)
+ v(xdut.xcore.xslices.xslice1.fp) v(xdut.xcore.xslices.xslice1.fn)
    echo "pulse: curve $curve, $case done"
  end

  * Static transfer at 30 and 300 GeV
  alterparam first=0
  alterparam second=0
  alterparam slow=1
  reset
  save v(outp) v(outn) v(sig)
  tran 10n 10u 0 10n
  wrdata pulse_{$curve}_static.txt v(sig) v(outp) v(outn)
  echo "pulse: curve $curve, static levels done"
end
.endc
.end
