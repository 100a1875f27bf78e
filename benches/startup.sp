klocompander start-up
* Supply ramps of 1 us and 100 us from 0 V, against the working operating point.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8 ramp=1u start=1
* The working point is solved with the ramp starting at the full supply, because ngspice's
* fallback for a hard operating point takes the sources' transient values at time zero.
Vdd VDD 0 dc {vdd} pwl(0 {start * vdd} {ramp} {vdd})
Vsig SIG 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(xdut.xcore.ibg) v(xdut.xcore.itail16) v(xdut.xcore.vcmref)

* Working point
alterparam start=1
reset
op
wrdata startup_op.txt v(vdd) v(outp) v(outn) v(xdut.xcore.ibg) v(xdut.xcore.itail16) v(xdut.xcore.vcmref)

* Ramps
alterparam start=0
foreach ramp 1 100
  alterparam ramp={$ramp}u
  reset
  let stop = ($ramp + 30) * 1e-6
  tran 10n $&stop
  wrdata startup_{$ramp}us.txt v(vdd) v(outp) v(outn) v(xdut.xcore.ibg) v(xdut.xcore.itail16) v(xdut.xcore.vcmref)
  echo "startup: $ramp us ramp done"
end
.endc
.end
