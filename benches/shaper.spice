* Shaper model
* SIG carries the differential signal in volts, 1.0 V at 300 GeV. The shaper's 100 Ohm per side
* is its output impedance; its own noise is the shaper's, so the resistors are noiseless here.
.subckt kc_shaper SIG INP INN VSS vcm=0.9
Bp sourcep VSS V = {vcm} + 0.5 * V(SIG, VSS)
Bn sourcen VSS V = {vcm} - 0.5 * V(SIG, VSS)
Rp sourcep INP 100 noisy=0
Rn sourcen INN 100 noisy=0
.ends kc_shaper
