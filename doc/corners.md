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

Schematic netlists with slice 16's lighter fold node and wider comparator tail, and the held codes 8 9 9 8 (pedestal 6), run on 2026-12-21 by the command above on 8 cores, in 27 minutes. The run also repeats the project's rows at 1.71 V at every crossed corner; the table gives the corners themselves.

| row | limit | worst crossed corner | status |
|---|---|---|---|
| gain_seg1 | +-4 % | -1.55 % ff_hot_1v71 | met |
| gain_seg2 | +-4 % | -1.77 % ff_hot_1v71 | met |
| gain_seg3 | +-4 % | -2.90 % ff_hot_1v71, -2.81 % ss_hot_rclow | met |
| gain_seg4 | +-4 % | +2.69 % ff_hot_1v71, -2.31 % ss_hot_rclow | met |
| span | 1.47 to 1.53 V | 1.481 to 1.518 V | met |
| adc_window | at least 0 mV | 35.5 mV ff_hot_rchigh | met |
| output_cm | 0.85 to 0.95 V | 0.929 V ff_hot_rchigh | met |
| summing_cm | 0.8 to 1.0 V | 0.940 V ff_hot_rchigh | met |
| bandwidth | at least 25 MHz | 31.8 MHz ff_hot_rchigh | met |
| bandwidth_top | at least 25 MHz | 26.0 MHz ss_hot_1v89 | met |
| stability_dm | at least 45 deg | 46.8 deg ss_cold_rclow | met |
| stability_cm | at least 45 deg | 52.1 deg ss_cold_rclow | met |
| stability_ref | at least 45 deg | 55.3 deg ff_cold_rchigh | met |
| startup | at most 20 us | 12.9 us ss_cold_1v89 | met |
| slice_residual | +-0.3 % | 1.04 % ff_hot_1v71, 0.92 % ss_hot_rclow | missed, as at the sign-off corners |
| headroom_16, headroom_5 | at least 0.05 V | -0.073, -0.044 V ff_hot_1v71 (-0.059, -0.024 V ss_hot_rclow) | missed, as at the sign-off corners |
| headroom_2 | at least 0.05 V | -0.054 V ff_hot_1v71, -0.021 V ss_hot_rclow, 0.040 V ss_cold_rclow | missed |
| headroom_1 | at least 0.05 V | 0.041 V ss_cold_rclow, 0.048 V ss_hot_rclow | missed at these two only |
| catch_leakage | at most 0.1 % | 1.8e-5 % ff_hot_rchigh | met |

No block stops working at a crossed corner: every loop keeps at least 46.8 degrees, the chain starts within 12.9 us, and the output common mode and window hold. Every gain row now holds at the crossings, because the catch with gain holds a clipped fold node at a fixed depth and slice 2's clipped residual stays near 1 %. The headroom of slices 2 and 1 still runs short with low resistors on slow silicon (the fold sources at input common mode 0.85 V at -20 C, and at 85 C slice 2's input device at 0.95 V and slice 1's fold source, as the headroom bench's log names them), and that case stands in signoff/pending as crossed_headroom, with crossed_residual for the residual. A project row can set a sign-off corner's supply or temperature, but not its resistor corner apart from its transistors, so the crossings of transistors against passives are listed rather than kept as rows.

The ss_cold_rclow and ss_hot_rclow corners give the thinnest differential margin of the summing amplifier (46.8 and 51.6 degrees), with low resistors on slow transistors; the cause was not isolated. In the same two runs the common-mode loop's phase dips to about 150 degrees below its crossover frequency while the gain is still above 1, and recovers to 52 and 55 degrees of margin at the crossover.
