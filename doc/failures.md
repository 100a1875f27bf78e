# Design failures

Each failure met while the circuits were designed, with its cause and the fix now in the schematics. Figures come from schematic simulations at the corner named, made with the block benches in benches/block, with short decks of one block, or with the chain benches through signoff sim while each block was designed; they describe the circuit before its fix and were not run again since, except where a sign-off run is named.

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

**Catch leaking at hot and fast corners.** The anti-parallel LVT catch had a threshold of 0.35 V at tt and 0.12 V at ff 85 C, while the output cascode's cut-off rides on the pfet_01v8 threshold, which falls only 0.13 V. At ff_hot it shunted about 9 uS between the fold nodes: segment 1 read -12.9 %, and slice 2 of curve B kept 0.95 of a unit above its knee. Fix: a native NMOS catch from the falling fold node to the other one, its gate one native V_GS above a replica of the output cascode at the balance density less a drop on unit resistors, so its turn-on follows the cascode's own threshold.

**Level-shift diode in its linear region.** A diode-connected native device at about 1 uA per 2 um showed 2 mV of V_GS at a V_SB near 1 V, so the catch gate sat at the fold-node level and the catch carried half of the 0.1 GeV signal. Fix: the catch gate is taken 0.45 to 0.6 V below the replica through unit resistors, and the native diode is W/L 2/0.5 um, because a 0.42/0.9 um native device reads 0.36 V of V_GS from its narrow-width effect.

**Catch and cascode gates kicked by the edge.** On a 300 GeV edge the gate capacitance of the catch and of the input cascodes moved their bias lines by 0.18 V, the fold node fell 0.52 V instead of 0.39 V and took 100 ns to settle. Fix: 1.8 pF of MIM on the catch gate and 1.25 pF on the input cascode gate.

**Input cascode bias from the supply.** The native cascodes' gate was made from VDD, so the supply's tolerance came out of the input devices' V_DS: at ff, 85 C, 1.71 V and input common mode 0.95 V, slice 16's input devices were in triode and segment 1 read -27 %. Fix: the gate follows the input common mode, sensed by two strings of unit resistors from INP and INN (0.06 % of gain), through a native follower and a matched native diode whose V_GS cancel.

**No room for slices 2 and 1 at full scale.** At 300 GeV with input common mode 0.95 V and 1.71 V, INP is 1.45 V and an input device and a native cascode under the fold node share about 0.1 V. Fix: slices 2 and 1 have no native cascode and no fold cascode, and their fold source sits near VDD.

**Cascoded tails in slices 2 and 1.** A tail cascode on NCASC (0.9 V) leaves slice 1's linear range once INN falls below about 0.5 V, which cost 3 % of its gain, so slice 1's tails are not cascoded. In slice 2 the cascode raised the common-mode current 1.7 %, moved the knee 4 % and cut the gain 2 %; its copy width and degeneration were set again.

**Fold-node height is a trade.** At ff_hot, 1.71 V and input common mode 0.95 V only 0.23 V lay between slice 16's input source and its fold node, for an input device and native cascode that need 0.08 and 0.16 V. Raising the fold nodes of slices 16 and 5 by about 0.15 V gave that room and left the fold source and fold cascode 0.03 to 0.07 V above V_DSAT at tt.

**Slow cascode-gate line.** The diode of the output cascodes' gate line ran at 2.7 uA, so the line recovered from a clipped pulse with a 20 to 25 ns time constant. Fix: three times the current in a wider, shorter diode; the line now moves 59 mV on a 300 GeV pulse instead of 140 mV.

**Native model bins.** nfet_03v3_nvt at W = 150 um with 16 fingers stops with "could not find a valid modelname". Wide native devices use m at W of 100 um or less.

**Slice 1 losing gain at full scale.** With no native cascode, slice 1's INP-side device still reached V_DS below V_DSAT at 300 GeV and input common mode 0.95 V, and its gain read -3.1 % at ss_hot. Halving the swing alone did not help: the native device's drain conductance (gm/gds about 10) costs the same share of gain at any attenuation, so only more V_DS does. Fix: slice 1 takes its input through an attenuator of unit resistors (12 from each pin, 32 across, 48 to VSS), which halves the differential swing and sets the common mode at 0.8 of the pins'; its degeneration is halved to keep G, set at 3.78 units to centre the doubled 2/gm spread over corners, and its tail copy width corrects the +1.1 % of common-mode current that the lower common mode gave.

**Attenuating slice 2.** Taking slice 2's input from the common-mode strings cut its clipped residual at ff_hot, 1.71 V from 12.5 to 3.9 %, but doubled its 2/gm share, so its gain fell 0.5 to 1 % when hot and segment 3 read -4.3 % at ff_hot and 1.71 V. Reverted.

**Clip current spread from the reference mirrors.** i_c is the small difference of the fold current and half the tail current, so the single-unit fold reference and tail copy, with ratio sigmas of 0.55 and 0.53 %, gave slice 16 a clip-current sigma of 1.50 uA of 22.3 uA, and the output at 300 GeV spread with a sigma of 25 mV over 30 mismatch samples at tt. Fix: the tails of every slice (72/12 and 36/12 um in slices 16 and 5, 62/20 and 57/20 um in slices 2 and 1) and the cascoded fold sources of slices 16 and 5 (128/8 and 80/10 um) lengthened with W in step, which keeps their V_DSAT. The clip-current sigmas are now 0.72 and 0.45 uA, and the output at 300 GeV spreads with 15.9 mV.

**Fold-source width against bandwidth.** Fold sources three times wider and longer in every slice cut the bandwidth to 23.3 MHz at ss_hot, against 28.7 MHz. Fix: their width is at most doubled.

**Uncascoded fold sources slowed recovery.** Slice 2's fold sources at 138/12 um cut its clip-current sigma from 1.20 to 0.63 uA, but recovery from a 1.5 times full-scale pulse took 74.8 ns at tt, against 46.9 ns: slice 2 has no fold cascode, so its fold-source drains swing with the fold node and kick the large gate line of its fold reference. Fix: slices 2 and 1 keep fold sources of L = 4 um, and slice 2's clip current keeps a sigma of 1.10 uA.

**Catch too slow on a pulse.** A catch driven from its own terminals needs the clipped fold node to fall 0.33 to 0.39 V before it carries the excess, and on a 300 GeV pulse that charge comes out of the other side's cascode: the output peaked at +0.92 V (curve B) and +1.03 V (curve A) at tt, against a static +0.755 V. Fix: a catch with gain. Each fold node has a comparator (an LVT pair against VRT, a tap 5 units down the RK string, about 0.2 V under the replica level VRR, with an LVT PMOS mirror and a tail from ITAIL) that drives its own small native catch. The catch gate rests 0.7 to 0.9 V under the fold node, so the catch leaks far less than before, and the native level-shift diode, its current source and the 1.8 pF MIM are gone. The clipped output cascode still carries about 1 % of i_c at VRT, so every clip level and knee moved 0.6 to 1.8 % lower at tt and ff_hot. This catch replaces the fixes of three notes above: the native catch with its level-shift diode and the 1.8 pF on its gate are gone, while the input cascode gate keeps its 1.25 pF.

**Catch gate clamped too near the fold node.** A native follower from a tap 12 units down RK held each catch gate about 0.45 V under its fold node at rest, which shortened the gate's swing and took the curve A peak from 0.888 to 0.864 V (scratch deck at tt). The clamp holds the gate at a fixed level, though, so as the fold node fell the 0.2 V to VRT the catch crossed its threshold on its own: at ff_hot the catch carried 0.15 % of slice 5's signal at 0.1 GeV, and slice 2's clipped residual read 13.3 % (slices bench). Fix: no clamp. The pair's common source follows the fold node, so the resting gate does too.

**Start-up slower with the longer slice mirrors.** After the tails and fold sources of slices 16 and 5 were lengthened, the start-up row reads 10.7 us at tt and 13.7 us at ss_cold (sign-off), against 4.0 and 5.1 us before, still inside 20 us. The larger gate capacitance on the ITAIL and IC lines, charged from the bias currents, is the likely cause; it was not isolated.

**Bandwidth falling near the first break.** At 9 GeV on curve B, just below slice 16's break, the falling side's output cascode carries 1.5 uA (about 23 uS), and with the fold node's capacitance (about 370 fF, the sum of its devices' capacitances at ss_hot) it makes the slowest pole: the chain read 22.9 MHz at ss_hot against 31.3 MHz at 0.1 GeV. The ac bench at 0.1 GeV and at half the break did not see it; bandwidth_top reads it at 9 GeV on curve B and 21 GeV on curve A. A change for this row that makes a listed row's figure more than a tenth worse is not kept.
1. Slice 16's fold cascodes in two fingers that share their drain (23.5 MHz alone) and its input cascodes narrowed from 3 x 100 to 2 x 80 um: 26.2 MHz at ss_hot (ac bench and clean-clone .ci/run of 2026-12-21). It made pulse_peak_room worse at every corner and turned ss_cold from met to missed, so it was taken out. The pulse bench, same chain with codes 9 9 9 8 and pedestal 6, with only slice 16 changed:

| Corner | pulse_peak_room with the change | slice 16 as before |
|---|---|---|
| tt | -111.0 mV | -95.4 mV |
| ss_cold | -17.0 mV | +0.5 mV |
| ss_hot | -24.7 mV | -14.5 mV |
| ff_cold | -190.1 mV | -169.3 mV |
| ff_hot | -127.1 mV | -96.4 mV |

With slice 16 as before and the trim search run again (codes 8 9 9 8, pedestal 7), bandwidth_top read 23.6 MHz at ss_hot.

Scratch decks of the ac and pulse benches at those codes then took the two parts apart. 60 fF of ideal capacitance taken off each of slice 16's fold nodes raised the bandwidth to 24.8 MHz and the peak room at every corner (tt from -94.6 to -74.7 mV, ss_hot from -13.7 to -0.5 mV), and the two-finger fold cascodes alone did the same (24.3 MHz, -84.3 mV at tt). Narrower input cascodes alone lowered the room: 2 x 100 um read -108.0 mV at tt and -12.6 mV at ss_cold, 3 x 80 um -100.4 and -5.4 mV. A lighter fold node helps the peak; the narrower input cascodes cost it through a large-signal effect that was not isolated.
2. Kept: slice 16's fold cascodes in two fingers sharing their drain, its output cascode units drawn in pairs that share a source strip on the fold node (kshare 0.5, half of each unit's source junction), and its input cascodes at 3 x 80 um. bandwidth_top read 25.7 MHz at ss_hot (ac bench at five corners), 24.9 MHz without the narrower input cascodes, and pulse_peak_room -81.3 mV at tt, +4.4 at ss_cold, -2.1 at ss_hot, -168.7 at ff_cold and -94.4 at ff_hot (pulse bench). The lighter node fell further on a 300 GeV pulse, though: fold_drop of slice 16 read 0.355 V at tt and 0.354 V at ff_cold against 0.343 and 0.341 V, losing that row at two corners where it held. Slice 16's comparator tail was therefore widened from 24 to 31 um (about 20 uA at tt): 0.349 and 0.345 V. In scratch decks of the pulse bench at pedestal 7, a tail of 36 um gave 0.346 and 0.341 V but took the peak room at ss_cold to -1.6 mV, and 28 um left 0.352 V at tt. Output cascodes of L = 0.35 um in place of the narrower input cascodes gave 25.1 MHz, and sharing the drain strips as well as the sources lowered the bandwidth to 24.7 MHz for a reason not isolated; neither was kept.

The clean-clone .ci/run of 2026-12-21 with all of it (trim codes 8 9 9 8, pedestal 6) reads bandwidth_top 25.7 MHz at ss_hot and 36.2 MHz at tt, and pulse_peak_room -76.6 mV at tt, +5.4 at ss_cold, +3.3 at ss_hot, -166.9 at ff_cold and -90.5 at ff_hot, each above its figure with slice 16 as before (about 5 mV of that is the pedestal code, which the trim search moved from 7 to 6). headroom_16 moved from -0.030 to -0.032 V at ss_hot, where the input cascode limits, and from -0.075 to -0.073 V at ff_hot on 1.71 V; fold_drop reads 0.349 V at tt and 0.345 V at ff_cold, and 0.359 V (slice 5, ss_cold) and 0.357 V (slice 16, ff_hot) where it was already missed.

## kc_sumamp and kc_cmfb

**Latch with both outputs low.** The amplifier had a stable state with both outputs at 0 V: the summing nodes follow the output common mode through R_f, so low outputs cut off the input pair, the first stage rose and the output devices stayed off. Fix: NMOS pull-downs that keep the output PMOS conducting when the pair is off.

**Positive inner common-mode loop.** With every first-stage load driven by the CMFB, the common-mode return ratio read -35 (-180 degrees at DC): the output common mode came back through R_f to the input pair and through the tail's finite impedance into a high-impedance first-stage common mode. Fix: a low-impedance first-stage common mode (a replica load on a resistive sense) and a tail of L = 1 um.

**CMC pole too low.** A 6:1 load-to-diode ratio at L = 1 um put the CMC pole near 50 MHz and the common-mode phase margin at 34 degrees. Fix: a 2.48:1 ratio with more CMFB current and L = 0.7 um.

**CMFB load in triode at ff 85 C.** Its V_sd equals the output PMOS's V_sg, about 0.4 V, which cut the loop gain to 45 dB. Fix: a wider device with V_dsat of 0.27 V.

**Slewing.** With a 100 uA tail and a 0.8 pF Miller capacitor, settling took 37 ns and overrange recovery 55 ns. Fix: a 150 uA tail, 0.7 pF and a 2 kOhm nulling resistor.

**Offset.** The output offset sigma was 2.4 mV with a 24/0.5 um pair. Fix: a 48/1 um pair and pull-downs at L = 2 um, for 1.85 mV.

**Slewing on a full-scale edge.** On a 300 GeV pulse the input pair switched fully for about 10 ns on each edge and the output slewed at 95 mV/ns per side on its fixed 0.5 mA sink, then overshot and rang. Fix: a class-AB output stage whose floating control is set by replica stacks of single fingers of the output devices, and a degenerated LVT input pair with 0.3 V of overdrive on two tails, which stays linear on a full-scale 1 ns step.

**Fixed load latched both outputs low.** A fixed PMOS load larger than the pull-down held both outputs at 0 V with the pair off. Fix: the load follows a replica of the input pair, which turns off with the summing nodes.

**Slow load release after overrange.** With the replica load at L = 2 um, a 1.5 times full-scale pulse on curve A held both outputs low for 40 ns while the tails were starved by the falling summing nodes. Fix: L = 1 um and a 40 uA replica.

**Lag network in the CMFB sense.** A 1 pF capacitor on the sense node left both outputs low for 80 ns after overrange. Fix: removed, and the CMFB pair degenerated instead.

**Idle current collapsed at ss -20 C.** Two stacked LVT PMOS diodes and a sink do not fit in 1.71 V, and narrow replicas did not match the output fingers, so the idle current fell to 51 to 68 uA. Fix: replicas of one output finger and 16 um floating devices.

**Output common mode swinging on a curve-A pulse.** The summing nodes dipped to 0.55 V with the slices' common-mode current and starved the tails, so the output common mode swung from 0.57 to 1.18 V. Fix: input pair L from 1 to 0.5 um, which keeps 0.29 V on the tails.

**Output common mode 0.957 V at ff_hot.** Replica-load fingers of other widths than the load, at their saturation edge, shifted the common mode and cut the differential loop gain to 40 to 44 dB. Fix: matched fingers at W = 30 um.

**A larger CMFB mirror collapsed pm_cm.** Longer CMFB load and diode devices (L = 1.4 um) cut the amplifier's offset from 3.8 to 3.1 mV, but the CMC pole moved down about four times and pm_cm fell to 18 to 34 degrees. Fix: those devices stay at L = 0.7 um; the offset was cut instead with longer stage-1 loads and replica diode (60/2 and 20/2 um), from 4.7 to 3.8 mV sigma.

**Mirror length mismatch in the class-AB bias.** Bias mirrors at L = 2 um copied from the L = 1 um IAMP diode gave a ratio error that moved the output common mode to 0.99 V and cut the idle current about 20 %. Fix: every NMOS mirror of the amplifier is at L = 1 um.

**Common-mode loop reversed by the tails.** The common-mode return ratio of the chain read -31.7 at 1 kHz at tt, so its 29 to 31 dB of "loop gain" was a reversed loop. The output common mode came back through R_f to the summing nodes, and the tails' output conductance (29 uS a side) turned it into first-stage current faster than the replica load (21 uS) took it away, an inner positive loop of about 6. Fix: a replica tail of 53 uA in place of 40 uA, so that the load tracks the tails (net -0.6 uS at tt), CMFB loads of 15.5 um in place of 28 um, and the CMFB degeneration cut from 5 to 1.7 kOhm. The chain's return ratio is now +108 to +188 at 1 kHz, 40.4 to 45.5 dB over the five corners.

**Long tails made the common mode ring.** Tails and every NMOS mirror of the amplifier at L = 2 um (to cut offset and raise the slew rate) put a pair of right-half-plane poles in the amplifier's own common mode: the return ratio's phase rose through +180 degrees near 2.5 MHz, and at ss_hot both outputs fell to about 0 V and then jumped to 1.7 V after a 1.5 times full-scale pulse. The mechanism was not isolated further. Fix: the tails stay at L = 1 um.

**Output common mode hanging on one finger.** With the inner common-mode loop at about 0.99 of unity at ff_hot, one finger more or less on the replica tail moved the output common mode from 0.920 to 0.944 V. Fix: the replica sits just past cancellation (inner loop slightly negative), not at it.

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

**Reference mirrors in triode.** The 0.42/16 um PMOS units that copy IBG into VCMREF, NCASC and the sink bus run at 0.26 to 0.40 V of V_DSAT, but their cascodes held them at 0.2 V, so they sat 0.06 to 0.2 V in triode at every corner. Fix: their cascodes take their gate from a second line, VCQ, 0.4 V below the supply; they now keep at least 0.048 V above V_DSAT at ff_hot. The LVT units of the core and of the IBG copies at L = 2 and 4 um stay within 0.03 V of V_DSAT at ff_hot with V_DS of 0.18 to 0.2 V, about 6 kT/q in weak inversion: a low-voltage cascode of LVT devices has no more room there.

**No model bin for a long half unit.** A half unit of the pedestal trim drawn as one nfet_01v8 of L = 32 um stopped ngspice ("could not find a valid modelname"), because the model has no bin above L = 20 um. Fix: two 0.42/16 um units in series make each half unit.

**Sinks on the IBG diode started slowly.** Taking the summing-node sinks straight from the IBG diode through one unit resistor cut their spread from 0.28 to 0.19 % of IBG in the block mismatch bench, but added about 110 pF to the IBG bus, and start-up at ss_cold took 11.8 us (9.2 us without the bus follower) against 5.1 us. The sinks' spread in the chain did not move, because it follows IBG from the bandgap (0.77 % sigma). Reverted: the sinks keep their own bus.

**Uncascoded core diodes shifted the tails.** Removing the diode-side cascodes of the LVT core family gave every core device at least 0.049 V above V_DSAT at ff_hot, but the tails moved by -3.1 % (ff_hot) to -5.5 % (ss_cold), because in weak inversion the diode and its copies no longer had the same V_SD. Rejected; only the cascodes of the 0.42/4 um family were widened, which lifts those copies from -0.011 to at least +0.042 V of margin at ff_hot.

## Benches

**Operating points found by the transient fallback.** In the chain, Newton, gmin stepping and source stepping all failed under the kit's ngspice compatibility mode (hsa), and ngspice's transient fallback landed one mismatch sample at a -1.75 V pedestal; a power-up transient of the same sample reached -0.761 V. A DC sweep of the chain alternated between the working state and a state with the IBG node 47 mV low. The transfer, slices and window benches therefore ramp the input slowly in a transient instead of sweeping it. The later kc_bias and kc_bandgap solve by gmin stepping: all 30 mismatch samples of the pedestal bench at tt land in the working state, -0.764 to -0.727 V (signoff run of 2026-12-20).

**Start-up reference taken at zero supply.** The start-up bench's working point first came from the supply source's transient value at time zero, because ngspice's transient fallback uses it, and read a dead chain. The source now starts at the full supply while the working point is solved.

**Recovery measured from a moving reference.** The pulse bench took the output's level before an overrange pulse as the mean up to the instant when the input reached 0.5 % of its peak; by then the output had moved tens of millivolts, because the first segment has a gain of 9.4. Fix: the level is taken before the input leaves a millionth of its peak.

**Settling read on a rising edge.** pulse_settle was read at the instant of the input's peak, where the output, about 6 ns behind, still rises steeply, so a fraction of a nanosecond of delay read as about 100 LSB. Fix: both records are read where the lone 1 GeV pulse's output peaks, as an ADC samples.

**Operating-point vectors frozen by reset.** Device vectors such as @m...[vds] saved before `reset` keep their old values, because reset rebuilds the devices. The headroom bench saves them after each reset.

**Slices bench loading one shaper with four copies.** The four copies of the slice array each carry the input common-mode strings, and they hung on one 100 Ohm source, so every slice's gain read about 0.43 % low. Fix: one shaper for each copy.

**Saves dropped by reset.** A `save` list given before `reset` is dropped, so the benches kept every node (8401 vectors in the slices bench) and the catch currents read as constants. Fix: each bench gives its saves after each reset.

**Catch current read as a difference.** The slices bench first took the catch current as id of one catch device less id of its anti-parallel twin, but ngspice reports each device's id in its own conducting direction, so the two cancel and the figure read about 1e-11 %. Fix: the bench adds their magnitudes. The catch now reads 0.060 % of slice 16's signal current at 0.1 GeV at ff_hot.

**Phase margin past 360 degrees.** The loop script read the margin only at each unity-gain crossing, so a common-mode loop whose phase rose through +180 degrees with gain above 1 printed 414.9 degrees and passed. Fix: a phase beyond +-180 degrees anywhere the gain exceeds 1 counts as a negative margin.

## Rows still missed, and the attempts on them

Each row below is missed on the schematic and listed in signoff/pending. The attempts are given in order with the figure that each gave and what limited it. Figures named "sign-off" come from `signoff run signoff/klocompander.toml` on 2026-12-20; the others from `signoff sim signoff/klocompander.toml BENCH --corner C` on a working copy with the change in place.

**pulse_settle and pulse_recover** (limits +-1 LSB and 50 ns).
1. Class-AB summing amplifier with a degenerated LVT first stage, read at the lone pulse's output peak (previous landing, sign-off): +20.4 LSB at tt and +49.1 LSB at ss_hot, recovery 48.8 and 61.2 ns. The amplifier no longer slews; the clipped slices' fold nodes recover on i_c alone.
2. Common-mode loop of the amplifier closed with 40 dB (pulse bench at five corners): +21.1 LSB at tt and +49.1 LSB at ss_hot, 48.9 and 61.5 ns. Splitting the records into the summing-node difference and the rest gave the amplifier +2.7 and +3.1 LSB and the slices +10.4 and +38.5 LSB (tt and ss_hot, curve B); the amplifier's share tracks the slices' slow tail.
3. Tails and fold sources of slices 16 and 5 lengthened (sign-off): +17.3 LSB at tt and +42.3 LSB at ss_hot, 47.5 and 58.9 ns. Larger fold sources in slice 2 as well (138/12 um) made recovery 74.8 ns at tt and were dropped. What remains is the fold nodes' recovery on i_c after the output cascodes cut off.
4. Cascode-gate line VCP with twice the current (scratch deck of the chain at tt, curve B): VCP's overshoot after the pulse fell from +21 to +2 mV, but pulse_settle moved only from +14.2 to +13.4 LSB, and VCP's level fell 11 mV, which costs headroom; dropped. The slow tail is the clipped fold node recharging on i_c, not VCP.
5. Narrower fold-cascode switch in slice 2 (23 to 9 um), whose triode channel put about 0.8 pF on the fold node (pulse bench): curve A at ss_hot +27.5 LSB and 46.5 ns, curve B +28.2 LSB and 58.9 ns, against +41.2 LSB before; at tt a 6 um switch took curve A from +17.4 to -4.4 LSB. It raised slice_residual to 3.76 % (6 um: 3.83 %) at ff_hot, over today's 3.71 %, so it was not kept.
6. Catch with gain, a comparator per fold node against VRT (pulse bench): +20.0 LSB at tt and +32.7 LSB at ss_hot, recovery 35.3 and 58.9 ns; with slice 16's lighter fold node, +20.8 LSB at tt and +31.0 LSB at ss_hot, recovery 35.4 and 58.8 ns (clean-clone .ci/run of 2026-12-21). Curve B settles better at tt (-3.5 against +12.6 LSB) but curve A a little worse (+20.0 against +17.3 LSB). Slice 2 still falls 0.18 V and recharges on i_c through its 0.8 pF switch channel.

**fold_drop** (limit 0.35 V).
1. Native catch with its gate one native V_GS above a replica of the output cascode (previous landing, sign-off): 0.41 to 0.45 V.
2. Tails and fold sources of slices 16 and 5 lengthened (sign-off): 0.402 V at ff_hot to 0.446 V at ss_cold.
3. Catch gate VK raised by 0.14 V in slices 16 and 5 (pulse bench): fold_drop 0.321 V at tt and 0.322 V at ss_hot, and curve B settles at tt (-1.8 LSB), but at ff_hot the catch conducts inside the linear range and slice 16's gain on curve B fell 8.3 % (slices bench). A raise of 0.074 V already leaks 0.67 % of the signal at ff_hot. The catch's threshold and the output cascode's cut-off drift apart over corners, so a catch driven from its own terminals cannot be both quiet and stiff.
4. Catch with gain (pulse bench): 0.343 V at tt and 0.344 V at ss_hot (slice 5); in the clean-clone .ci/run of 2026-12-21, 0.344 to 0.347 V at tt, ss_hot and ff_cold but 0.359 V at ss_cold (slice 5) and ff_hot (slice 16), so the row stays open. The fold node holds at VRT, and the rest is the comparator's delay of about 1 ns on the edge. Slice 16's lighter fold node fell further, and its comparator tail was widened to about 20 uA to keep the row at tt and ff_cold; the note on the bandwidth near the first break (attempt 2) gives the figures.

**headroom_16 and headroom_5** (limit 0.05 V, also at ff_hot on 1.71 V).
1. Native input cascodes' gate referred to the input common mode (previous landing, sign-off): -0.027 V (slice 16, ss_hot) and 0.004 V (slice 5, ss_cold); -0.068 and -0.032 V at ff_hot on 1.71 V.
2. Fold sources of every slice three times wider and longer, for less V_DSAT per unit of mismatch: the bandwidth fell to 23.3 MHz at ss_hot (ac bench), so it was dropped.
3. Tails and fold sources lengthened with W in step, V_DSAT unchanged (sign-off): -0.030 and -0.006 V at ss_hot, -0.062 and -0.024 V at ff_hot on 1.71 V. At a slice's knee the unclipped side's fold source and fold cascode share 25 mV (ss_cold) to 47 mV (ff_hot, 1.71 V) of margin where both need 100 mV, so moving the fold cascode's gate helps one at the other's cost; at ff_hot on 1.71 V with input common mode 0.95 V the clipped side's input cascode limits (V_DS 0.05 V).

**headroom_2** (limit 0.05 V, also at ff_hot on 1.71 V). Today -0.008 V at ss_hot and -0.051 V at ff_hot on 1.71 V, both limited by the clipped side's input device (XMIP1) at curve B's knee with input common mode 0.95 V: its drain sits at VCP plus the cut-off output cascode's V_SG and its source one native V_GS below INP, 1.30 V there. Each attempt changed slice 2 alone and was run with the headroom bench at ss_hot and at ff_hot on 1.71 V.
1. Catch gate raised about 0.05 V: -0.001 and -0.044 V. The fold node's fall at the knee is the output cascode's own cut-off, so the catch gains only 6 mV; raised further (with the attempts below) it took gain_seg4 at ff_hot to +10.2 %.
2. Fold-node level raised by wider fold sources and VCP diode, with the input-cascode bias device widened to match: 0.017 and -0.030 V; pushed further (fold sources 92 um, VCP diode 52 um): 0.041 and -0.010 V, but ss_cold fell to 0.045 V, where the unclipped side's fold source (XMFN) limits.
3. Pair overdrive raised (pair 75 to 38 um, degeneration unchanged) on top of 2: 0.049 V at ss_hot, 0.006 V at ff_hot on 1.71 V, 0.045 V at ss_cold; the input device's V_GS rose 35 mV but its V_DSAT 18 mV. Gains held (segment 4 at ff_hot on 1.71 V even fell from +12.75 to +4.7 %), bandwidth 28.4 MHz at ss_hot, but the row is still missed and ss_cold turned from met to missed, so slice 2 was left as it is.
The native V_GS is smallest at ff_hot and the PMOS V_SG largest at ss_cold, so no fixed fold-node level serves ss_cold, ss_hot and ff_hot on 1.71 V; the stack of slice 2 itself must change (an attenuated input as in slice 1, a smaller tail and fold current, or a fold-node level that tracks the native V_GS).

**slice_residual and gain_seg4_ff_hot_1v71** (limits +-0.3 % and +-4 %).
1. Native catch whose turn-on follows the output cascode's threshold (previous landing, sign-off): 3.67 % at ff_hot, +12.8 % at ff_hot on 1.71 V, both from slice 2 of curve B.
2. Slice 2's fold sources lengthened to 184/16 um: 1.29 % at tt, against 1.07 %. The residual slope is 3.2 % of a unit at 0.80 V of input, 1.06 % at 0.90 V and 0.65 % at 1.0 V, so the soft cut-off of the clipped side's output cascode dominates, not the fold source's conductance.
3. Slice 2's catch gate lowered (level shift 0.875 to 0.89 and 0.92 of its unit): 3.15 % at ff_hot, but knee 3 moved later and gain_seg4 at ss_hot reached +3.97 and +4.00 %; dropped. Sign-off now: 3.71 % and +12.75 %.
4. Catch with gain (slices bench): the clipped fold node is held at VRT, so 0.84 % at ff_hot, 0.59 % at ss_hot and 0.58 % at tt, all from slice 2 of curve B. Slices 16 and 5 leave under 0.08 %. The same catch took gain_seg4 at ff_hot on 1.71 V from +12.75 to +2.69 % (clean-clone .ci/run of 2026-12-21), so that row is met; headroom_5 at ff_hot on 1.71 V moved from -0.024 to -0.044 V in the same run, and the cause was not isolated.

**pulse_peak_room** (limit 0 mV). With the native catch driven from its own terminals the pulse bench read -232 mV at tt (peaks of 0.922 V on curve B and 1.032 V on curve A), -235 mV at ss_hot and -303 mV at ff_cold.
1. Fold-cascode switch of slices 2 and 1 narrowed from 23 and 21 um to 6 um (pulse bench). The peak rose on every corner, although settling and recovery improved:

| Corner | peak_room_mv before | after | over_300_a_lsb before | after | settle_lsb before | after | recover_ns before | after |
|---|---|---|---|---|---|---|---|---|
| tt | -232 | -327 | 177 | 240 | +17.3 | +13.0 | 47.5 | 41.8 |
| ss_hot | -235 | -317 | 183 | 238 | +42.3 | +25.3 | 58.9 | 58.6 |
| ff_cold | -303 | -386 | 222 | 277 | +11.8 | -9.2 | 37.6 | 38.1 |

2. Further cuts in a scratch deck of the pulse bench at tt (300 GeV pulse alone) went the same way. A switch of 2/0.15 um units in slices 2 and 1 gave peaks of 1.037 V (curve B) and 1.156 V (curve A). Slice 2 alone with that switch at 1 um, an input-cascode switch of 10 um and fold sources of 23/2 um gave 0.993 and 1.122 V, and its fold node still reached the catch only after the output had peaked.

The slices' output currents in that deck show why. Below its break a slice's falling side turns down only as fast as its fold node discharges, so slices 2 and 1 lag the static transfer on the rising edge. At tt on curve A, 4 ns into the pulse (103 GeV), slice 2 delivers 5.7 uA against 26.5 uA static, and at the input's peak slice 1 delivers 20.3 uA against 39.0 uA. Past the peak the clipped slices over-deliver: 2 ns after it, slice 16 gives +5 uA, slice 5 gives +20 uA and slice 2 gives +20 uA over their clip levels of 52.0, 30.1 and 29.3 uA, and by the output's peak slice 2's fold node has fallen only 0.17 V of the 0.33 V that its catch needs. Because the output cascodes alone hold 133 fF, a smaller fold node removes the lag sooner than it brings in the catch, and the lag had been hiding part of the over-delivery. The fold sources of slices 2 and 1 move by less than 1 uA over the pulse, so they are no lever either. The switches were left at 23 and 21 um. The peak has to come down through the over-delivery of the clipped slices, which a faster catch would cut. Once the catch engages sooner, a smaller fold node in slice 2 is worth trying again.
3. Catch with gain, VRT 4 units down RK, comparator tails of about 8 uA (scratch deck of the chain at tt): curve B +0.707 V, curve A +0.844 V, but the static output at 300 GeV fell from 0.755 to 0.72 V, because the clipped cascode still carries a few percent of i_c at VRT. With VRT 5 and 6 units down, curve A peaked at 0.900 and 0.945 V.
4. VRT 5 units down with tails twice as large: curve A 0.888 V. A pair of 0.5/2 um or 1/1 um, which slows the comparator, gave 0.944 and 0.909 V. Slice 2's VRT moved up to about 0.14 V (kks 0.6) lowered the curve A peak by only 7 mV and the static output at 300 GeV by 40 mV, so it was dropped.
5. Kept (pulse bench): -88 mV at tt (curve A +0.888 V, 93 LSB over the static transfer; curve B +0.759 V, 12 LSB over it) and -8 mV at ss_hot. A change to slice 16 for its bandwidth (bandwidth near the first break, above, attempt 1) took the peak room to -111 mV at tt, through its narrower input cascodes; with it taken out, the pulse bench read -94.6 mV at tt (curve A +0.895 V); slice 16's lighter fold node then raised the room at every corner, and the note on the bandwidth near the first break (attempt 2) gives the figures. On curve A, slice 2 breaks halfway up the edge, and its deficit of about 25 uA discharges 1.1 pF of fold node by 0.18 V before its catch conducts, so a narrower fold switch in slice 2 (attempt 1), which failed alone, is the next step with this catch.

**First-stage slew of the summing amplifier** (0.25 V/ns per side aimed at, block bench benches/block/kc_sumamp_tran.sp with the corner's models).
1. Slew catches 2/1 to 20/1 um: -0.222/+0.250 V/ns at ss_cold and -0.218/+0.253 V/ns at ss_hot (falling/rising); the pair's off side keeps 5 % of the tail.
2. Catches 40/1 um: -0.214/+0.256 V/ns at ss_cold, no better.
3. Tails 168 to 200 uA with the NMOS mirrors at L = 2 um: -0.231/+0.251 and -0.196/+0.251 V/ns, about 4 % better, because the replica load grows with the tail; it also made the common mode ring (above) and was dropped. Kept: the 20/1 um catches, -0.236/+0.250 V/ns at ss_cold and -0.221/+0.251 V/ns at ss_hot. What limits the falling edge is the replica and CMFB loads, which take 16 and 49 uA of the tail current as the summing-node common mode rises.

**Saturation margin of the kc_bias core at ff_hot** (0.05 V aimed at).
1. A deeper cascode line for the 0.42/16 um IBG copies (previous landing): those copies at least 0.048 V above V_DSAT.
2. Cascodes of the 0.42/4 um family three times wider: those copies from -0.011 to at least +0.042 V; kept.
3. Diode-side cascodes of the LVT core removed: every core device at least 0.049 V, but the tails moved by -3.1 to -5.5 % over corners (above); dropped. The core, its tails and the IAMP and ICMFB copies stay 0.000 to +0.026 V above V_DSAT, because the diode's V_SG of 0.35 V is only twice V_DSAT there and the core amplifier's input range ends at 1.0 V at ss_cold.
