klocompander power
* Supply power from a transient: idle, then a 40 MHz train of full-scale pulses on curve B.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chain.spice
.param vdd=1.8
Vdd VDD 0 {vdd}
* Pulses of 1.0 V with 5 ns edges and a 5 ns top, every 25 ns from 300 ns
Vsig SIG 0 dc 0 pulse(0 1.0 300n 5n 5n 5n 25n)

.control
set num_threads=1
save i(vdd) v(vdd)
tran 0.2n 700n
let supply_mw = -i(vdd) * v(vdd) * 1000
meas tran idle_mw avg supply_mw from=200n to=300n
meas tran train_mw avg supply_mw from=400n to=700n
if idle_mw > train_mw
  let total_mw = idle_mw
else
  let total_mw = train_mw
end
print total_mw
.endc
.end
