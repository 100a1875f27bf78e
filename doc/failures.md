# Design failures

Each failure met while the circuits were designed, with its cause and the fix now in the schematics. Figures come from schematic simulations at the corner named, made with the block benches in benches/block while each block was designed; they describe the circuit before its fix and were not run again since, except where a sign-off run is named.

## Kit and tools

**Parallel resistors simulated as one unit.** A res_high_po_0p69 instance with m or mult simulated as a single unit in ngspice 45, so a nulling resistor was 5 kOhm instead of 625 Ohm and the compensation did nothing. The multiplier is lost in the kit's nested subcircuit; mult only scales the mismatch term there. Fix: parallel units are separate instances (xschem bus names such as RZP[1:0]) or the generic res_high_po with W = 0.69 um, which honours mult.

**Trim segments of the wrong size.** The first trim segments of the output cascodes were wrong by up to 9 times, because the pfet_01v8 model picks its threshold by total width (0.80 V for a 3.36 um device against 0.98 V for 104 um). Fix: every cascode, trim segment and replica is built from one 0.42/0.5 um unit.

**Model parameter errors.** BSIM parameter checking stopped the run ("u0 not positive") at 27 C for an nfet_01v8 of W/L = 5/0.5 um and for pfet_01v8 devices of 16 and 12 fingers of 0.42 um at L = 0.5 um. Those geometries are not used.

**Mismatch runs that did not repeat.** A braced seed expression gave a time-seeded first sample. Fix: the seed is computed into a vector first and then passed to setseed.

## kc_slice

**Catch device conducting at balance.** A native NMOS catch (L = 0.5 um, V_th about -0.1 V at V_sb = 1.2 V) conducted with both fold nodes equal and took most of the signal. Fix: anti-parallel diode-connected LVT PMOS devices, off at V_sg = 0.

**Gain depending on the curve.** The native pair's drain conductance (V_A about 1 V) loaded the fold node, whose impedance depends on i_c, so the gain differed by 8% between curves. Fix: a native cascode on each input drain.

**Clip level moving with the fold node.** The fold sources' output resistance shifted the clip level as the fold node fell past the break. Fix: fold cascodes in slices 16 and 5.

**Gain collapse when hot.** At ss 85 C the input devices left saturation at zero input and G fell by 20 to 70%. Fix: fold nodes raised to about VDD - 0.45 V, the input cascode gate driven from its own replica, and the fold cascode of slices 2 and 1 made a closed switch.

**Tail copy error.** V_ds differences between tails, tail master and tail copy gave -2.8% of common-mode current in slices 2 and 1. Fix: a per-slice copy width set at tt.

**Pair density.** The plan's share of 2/gm in slice 16 (up to 35%) is not reached. The native pair's gm/I is 17 to 21 at these densities, and its body effect raises the effective R_deg by about 1.2, so R_deg was set by simulation.

## kc_sumamp and kc_cmfb

**Latch with both outputs low.** The amplifier had a stable state with both outputs at 0 V: the summing nodes follow the output common mode through R_f, so low outputs cut off the input pair, the first stage rose and the output devices stayed off. Fix: NMOS pull-downs that keep the output PMOS conducting when the pair is off.

**Positive inner common-mode loop.** With every first-stage load driven by the CMFB, the common-mode return ratio read -35 (-180 degrees at DC): the output common mode came back through R_f to the input pair and through the tail's finite impedance into a high-impedance first-stage common mode. Fix: a low-impedance first-stage common mode (a replica load on a resistive sense) and a tail of L = 1 um.

**CMC pole too low.** A 6:1 load-to-diode ratio at L = 1 um put the CMC pole near 50 MHz and the common-mode phase margin at 34 degrees. Fix: a 2.48:1 ratio with more CMFB current and L = 0.7 um.

**CMFB load in triode at ff 85 C.** Its V_sd equals the output PMOS's V_sg, about 0.4 V, which cut the loop gain to 45 dB. Fix: a wider device with V_dsat of 0.27 V.

**Slewing.** With a 100 uA tail and a 0.8 pF Miller capacitor, settling took 37 ns and overrange recovery 55 ns. Fix: a 150 uA tail, 0.7 pF and a 2 kOhm nulling resistor.

**Offset.** The output offset sigma was 2.4 mV with a 24/0.5 um pair. Fix: a 48/1 um pair and pull-downs at L = 2 um, for 1.85 mV.

## kc_bias and kc_bandgap

**Bandgap start-up left on when hot.** The detector on the bandgap's V_A node (W/L 1) tripped at 0.63 to 0.70 V, above V_A at 85 C, so the start-up kept injecting and IBG read up to 50% high at ff 85 C. Fix: a W/L 4 detector, tripping at 0.55 to 0.62 V, squared by two inverters.

**Slow start through the IBG gate bus.** The IBG mirror's gate bus (60 pF, later 120 pF) charged from 10 uA alone, so kc_bias settled 6 to 8 us after IBG. Fix: a threshold-sensed charger on the bus that also opens the PMOS cascodes and keeps the core's start-up armed meanwhile.

**Bias deadlock through the cascoded turnaround.** The turnaround needed its own cascode bias, which came from the turnaround, and start-up took about 20 us. Fix: an uncascoded turnaround for that bias, and plain diode units in the IBG reference.

**Core start-up released too early.** A latching start-up let go while the core's amplifier was still unbiased; the core collapsed and took 15 us to recover at ss -20 C. Fix: a re-arming detector of one 56 nA unit.

**gm R moving over corners.** With only M1's drain regulated, the native devices' drain-induced barrier lowering moved the constant-gm law with M2's V_DS, and gm R varied by +-20% over corners. Fix: D1 regulated to D2 through a matched drain resistor; gm R now stays within +-1.5%.

**Second state of the core.** With D1 regulated to D2, a fast power-up at ss -20 C found a state with M1 in triode, the amplifier at its rail and three times the current. Fix: the regulation target is the larger of D2 and VS + 0.3 V, with an LVT clamp on the gates.

**Oscillating two-amplifier core.** A version with a second amplifier on the PMOS gates had a positive-feedback path through the drain resistor and a relaxation oscillation during start-up at ss 85 C. It was abandoned.

**Cascode diodes in triode at ff 85 C.** The LVT V_SG of 0.32 V fell below the cascode bias drop plus V_DSAT, which put VCMREF 2.4% high. Fix: a 0.2 V cascode bias drop, wide cascodes and longer turnaround mirrors.

**Bandgap mismatch.** IBG had 2.8% sigma with small devices. Fix: native input devices of 4 x 60/0.9 um, a 56/16 um mirror and 14/16 um loads, for 0.87%.

**Model limits.** pfet_01v8 at L = 20 um stops the run at ss (Pclm negative), and a native device of W = 240 um has no model bin, so wide native devices are built from separate units.

## Benches

**Operating points found by the transient fallback.** In the chain, Newton, gmin stepping and source stepping all failed under the kit's ngspice compatibility mode (hsa), and ngspice's transient fallback landed one mismatch sample at a -1.75 V pedestal; a power-up transient of the same sample reached -0.761 V. A DC sweep of the chain alternated between the working state and a state with the IBG node 47 mV low. The transfer, slices and window benches therefore ramp the input slowly in a transient instead of sweeping it. The later kc_bias and kc_bandgap solve by gmin stepping: all 30 mismatch samples of the pedestal bench at tt land in the working state, -0.764 to -0.727 V (signoff run of 2026-12-20).

**Start-up reference taken at zero supply.** The start-up bench's working point first came from the supply source's transient value at time zero, because ngspice's transient fallback uses it, and read a dead chain. The source now starts at the full supply while the working point is solved.
