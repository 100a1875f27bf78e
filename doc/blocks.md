# Blocks and their interfaces

klocompander is built from five leaf schematics and one array, wired together by the hand-written top level in spice/klocompander.spice. Every block takes its bias as a current from kc_bias and makes its own bias voltages from it, so a block can be simulated alone with one ideal current source per bias port.

## Conventions

All resistors are the kit's res_high_po_0p69 in unit segments of one length, combined in series and parallel, so that gains, break points, the pedestal and the output common mode are ratios of one resistor. Capacitors are the kit's MIM capacitors. Estimated wire loads on long nets are capacitors named Cwire, each with a comment giving the length assumed. Every MOS device carries its junction areas and perimeters (ad, as, pd, ps).

Digital inputs (RANGE and the trim pins) are static CMOS levels between VSS and VDD. Any inverter or switch they drive is drawn in transistors inside the block that uses it.

## Ports

In the tables, "in" for a bias current means that the block receives it; "sourced" means that the current flows into the named port from the block that drives it, and "sunk" means it flows out of the port into the driving block.

### kc_slice

One resistor-degenerated transconductance slice, with parameters for its gain (16, 5, 2 or 1).

| port | dir | description |
|---|---|---|
| INP, INN | in | differential input, 0.35 to 1.45 V per pin |
| VCM | in | input common mode from the sense strings of kc_slices; the native input cascodes' gate is referred to it |
| SUMP, SUMN | out | output currents into the summing nodes, i_c - i_r into SUMP and i_c + i_r into SUMN for a positive input |
| ITAIL | in | I_T/8, sourced by kc_bias into the slice's tail master |
| IC | in | i_c/8, sunk by kc_bias from the slice's fold reference |
| NCASC | in | gate of the tail cascodes; kc_slices ties it to the cascode bias in slices 16 and 5 |
| TRIM3 .. TRIM0 | in | gain trim code, 8 nominal, higher codes give more gain |
| VDD, VSS | supply | |

### kc_slices

The four-slice array: four kc_slice instances sharing INP, INN, SUMP and SUMN, and the input common-mode sense, two strings of 32 unit resistors from INP and INN to VCM. Its ports are those of the slices, with the bias and trim ports named after their slice (ITAIL16, IC16, TRIM16_3 and so on).

### kc_sumamp

Fully differential two-stage transimpedance amplifier with R_f = 10 kOhm and C_f from each output to its feedback port. The first stage is a degenerated LVT pair on two tails, and the output stage is class AB, with its quiescent current set by replica stacks of single output fingers.

| port | dir | description |
|---|---|---|
| SUMP, SUMN | in | amplifier inputs, the summing nodes; a rise of SUMP lowers OUTP |
| FBP, FBN | in | far ends of the feedback networks from OUTP and OUTN; the top level ties FBP to SUMP and FBN to SUMN |
| OUTP, OUTN | out | outputs, 0.525 to 1.275 V each, 2 pF load per side |
| CMC | in | common-mode control from kc_cmfb |
| IAMP | in | 20 uA, sourced by kc_bias |
| VDD, VSS | supply | |

### kc_cmfb

Continuous-time common-mode feedback amplifier.

| port | dir | description |
|---|---|---|
| OUTP, OUTN | in | sensed outputs |
| VCMREF | in | 0.9 V reference from kc_bias |
| CMC | out | common-mode control to kc_sumamp |
| ICMFB | in | 10 uA, sourced by kc_bias |
| VDD, VSS | supply | |

### kc_bias

Constant-gm core for the tails and amplifier biases, mirrors of IBG for the clamp currents and the summing-node sinks, the pedestal trim, and VCMREF.

| port | dir | description |
|---|---|---|
| IBG | in | 10 uA, sourced by kc_bandgap |
| RANGE | in | 0 selects curve B, 1 curve A |
| PTRIM3 .. PTRIM0 | in | pedestal trim code, 8 in the middle; each step moves 0.235 uA from the SUMN sink to the SUMP sink at tt (benches/block/kc_bias_dc.sp), which raises the differential output by 4.70 mV (the trim search at tt, schematic) |
| ITAIL16, ITAIL5, ITAIL2, ITAIL1 | out | I_T/8 of each slice (11.25, 5.625, 8.75, 8.0 uA at the core's nominal), sourced into the slices |
| IC16, IC5, IC2, IC1 | out | i_c/8 of each slice for the selected curve, sunk from the slices |
| SUMP, SUMN | out | summing-node sinks: sum(i_c) / 0.947 - 37.5 uA on SUMP, sum(i_c) / 0.947 + 37.5 uA on SUMN (47.76 and 122.24 uA at tt in benches/block/kc_bias_dc.sp), the common-mode current of the slices at trim code 8 plus or minus half the pedestal, at pedestal trim code 8 |
| NCASC | out | tail cascode gate for slices 16 and 5 |
| IAMP, ICMFB | out | 20 uA and 10 uA from the core, sourced into kc_sumamp and kc_cmfb |
| VCMREF | out | 0.9 V, IBG through a resistor of the unit |
| LOOPO, LOOPI | inout | output of the core's amplifier and the node that it drives; the top level ties them |
| VDD, VSS | supply | |

### kc_bandgap

Current-mode bandgap with the kit's PNP devices, its amplifier and start-up.

| port | dir | description |
|---|---|---|
| IBG | out | 10 uA, IBG times the unit resistor constant over temperature, sourced into kc_bias |
| LOOPO, LOOPI | inout | output of the amplifier and the node that it drives; the top level ties them |
| VDD, VSS | supply | |

## Loop access

Each feedback loop passes through a pair of ports that the top level ties together: FBP/SUMP and FBN/SUMN for the summing amplifier's differential loop, CMC between kc_cmfb and kc_sumamp for the output common-mode loop, and LOOPO/LOOPI in kc_bias and kc_bandgap. The subcircuit klocompander_loops in spice/klocompander.spice brings these pairs out, and klocompander ties them. The loop bench breaks each pair with a zero-volt probe source and measures the return ratio by the method of Tian et al. (Striving for small-signal stability, IEEE Circuits and Devices Magazine, 2001).
