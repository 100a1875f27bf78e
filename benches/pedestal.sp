klocompander pedestal
* Differential output at zero energy, gain and pedestal trim codes 8, curve B.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include chain.spice
.param vdd=1.8
Vdd VDD 0 {vdd}
Vsig SIG 0 dc 0

.control
set num_threads=1
alterparam code16=8
alterparam code5=8
alterparam code2=8
alterparam code1=8
alterparam codep=8
reset
op
let out_v = v(outp) - v(outn)
let common_v = (v(outp) + v(outn)) / 2
echo "pedestal: output common mode $&common_v V"
print out_v
.endc
.end
