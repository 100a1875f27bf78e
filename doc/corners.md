# Crossed corners

The sign-off corners are tt and the four extremes of signoff/corners.toml, where slow silicon runs on 1.71 V and fast silicon on 1.89 V, each with its own resistor and capacitor corner. The specification's ranges also allow the crossings: slow silicon on the highest supply, fast silicon on the lowest, and transistors against the opposite passives. This page gives each block's shortest bench, the bandwidth and the transfer at those eight crossings. They are run outside CI.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v89 | ss | 1.89 V | -20 C | high |
| ss_hot_1v89 | ss | 1.89 V | 85 C | high |
| ff_hot_1v71 | ff | 1.71 V | 85 C | low |
| ff_cold_1v71 | ff | 1.71 V | -20 C | low |
| ss_cold_rclow | ss | 1.71 V | -20 C | low |
| ss_hot_rclow | ss | 1.71 V | 85 C | low |
| ff_cold_rchigh | ff | 1.89 V | -20 C | high |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |

You can repeat the run with `make crossed`, which calls

```
signoff sim benches/crossed.toml slices headroom loop startup ac transfer --corner ss_cold_1v89,ss_hot_1v89,ff_hot_1v71,ff_cold_1v71,ss_cold_rclow,ss_hot_rclow,ff_cold_rchigh,ff_hot_rchigh --out build/crossed
```

benches/crossed.toml includes the project's sign-off configuration and adds the eight corners, so every row is judged at each of them with the trim codes held from tt.

## Results

Schematic netlists, run on 2026-12-20 by the command above on 8 cores, in 16 minutes. These figures predate the catch with gain and the lighter fold node of slice 16; the crossed corners were not run again since. The catch figure comes from a second run of the slices bench alone at the same corners (`signoff sim benches/crossed.toml slices --corner` and the eight corners), after its reading of the catch current was corrected.

| row | limit | worst crossed corner | status |
|---|---|---|---|
| gain_seg1 | +-4 % | -1.87 % ff_hot_1v71 | met |
| gain_seg2 | +-4 % | +2.47 % ff_hot_rchigh | met |
| gain_seg3 | +-4 % | -2.89 % ss_hot_rclow | met |
| gain_seg4 | +-4 % | +12.75 % ff_hot_1v71, +9.32 % ff_hot_rchigh, +4.08 % ss_hot_rclow | missed |
| span | 1.47 to 1.53 V | 1.489 to 1.524 V | met |
| adc_window | at least 0 mV | 35.5 mV ff_hot_rchigh | met |
| output_cm | 0.85 to 0.95 V | 0.929 V ff_hot_rchigh | met |
| summing_cm | 0.8 to 1.0 V | 0.940 V ff_hot_rchigh | met |
| bandwidth | at least 25 MHz | 29.0 MHz ss_hot_1v89 | met |
| stability_dm | at least 45 deg | 46.9 deg ss_cold_rclow | met |
| stability_cm | at least 45 deg | 52.2 deg ss_cold_rclow | met |
| stability_ref | at least 45 deg | 55.3 deg ff_cold_rchigh | met |
| startup | at most 20 us | 12.9 us ss_cold_1v89 | met |
| slice_residual | +-0.3 % | 7.99 % ff_hot_1v71, 5.52 % ff_hot_rchigh, 3.21 % ss_hot_rclow | missed, as at the sign-off corners |
| headroom_16, headroom_5 | at least 0.05 V | -0.062, -0.024 V ff_hot_1v71 | missed, as at the sign-off corners |
| headroom_2 | at least 0.05 V | -0.051 V ff_hot_1v71, -0.020 V ss_hot_rclow, 0.040 V ss_cold_rclow | missed |
| headroom_1 | at least 0.05 V | 0.041 V ss_cold_rclow, 0.048 V ss_hot_rclow | missed at these two only |
| catch_leakage | at most 0.1 % | 0.175 % ff_hot_rchigh (slice 16, curve B), 0.073 % ff_hot_1v71 | missed at ff_hot_rchigh |

No block stops working at a crossed corner: every loop keeps at least 46.9 degrees, the chain starts within 12.9 us, and the output common mode and window hold. What fails is the clipped residual of slice 2 on fast silicon at 85 C, which reaches segment 4 when the resistors are high (ff_hot_rchigh) as well as on the lowest supply, and on slow silicon with low resistors at 85 C (ss_hot_rclow). The headroom of slices 2 and 1 runs short with low resistors on slow silicon: the fold sources (XMFP, XMFN) at input common mode 0.85 V limit at -20 C, and slice 2's INN-side tail (XMTN) at 0.85 V or its input device at 0.95 V at 85 C, as the headroom bench's log names them. The catch of slice 16 leaks 0.175 % of its signal current at 0.1 GeV on fast silicon at 85 C with high resistors (ff_hot_rchigh); the cause was not isolated. These cases stand in signoff/pending as crossed_gain_seg4, crossed_residual, crossed_headroom and crossed_catch. A project row can set a sign-off corner's supply or temperature, but not its resistor corner apart from its transistors, so the crossings of transistors against passives are listed rather than kept as rows; the case on 1.71 V at ff, 85 C is also a row (gain_seg4_ff_hot_1v71).

The ss_cold_rclow and ss_hot_rclow corners give the thinnest differential margin of the summing amplifier (46.9 and 50.9 degrees), with low resistors on slow transistors; the cause was not isolated. In the same two runs the common-mode loop's phase dips to about 150 degrees below its crossover frequency while the gain is still above 1, and recovers to 52 and 56 degrees of margin at the crossover.
