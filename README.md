# klocompander

klocompander is an analog block on SKY130 for a calorimeter readout. It folds a shaped pulse of 0.1 to 300 GeV into a 1.5 V differential span for a 10-bit ADC, along a piecewise-linear curve of four slopes (24, 8, 3 and 1 units). Four resistor-degenerated transconductance slices of gain 16, 5, 2 and 1 clip one after another; their currents add at the summing nodes of a fully differential transimpedance amplifier. RANGE selects one of two curves (A and B) by the slices' clip currents, sixteen TRIM pins set each slice's gain in sixteen steps, and four PTRIM pins centre the output in the ADC's range.

The whole chain is in transistors at schematic level, with the trim codes found by a search at tt and held at every corner. Nothing is drawn yet.

```
                  RANGE        TRIM16..TRIM1 (4 bits each)
                    |               |
        +-----------v---------------v-------------+
INP --->| kc_slices: kc_slice x16, x5, x2, x1     |
INN --->|  native pairs, R_deg, fold and catch,   |
        |  input CM sense, slice 1 attenuator     |
        +--------------+---------------+----------+
                       | SUMP          | SUMN
                       v               v
        +-----------------------------------------+      +---------+
        | kc_sumamp: two-stage, class AB, R_f 10 k|----->| OUTP    |
        |            summing-node sinks           |----->| OUTN    |
        +-------------------^---------------------+      +---------+
                            | CMC                       2 pF each
                     +------+------+
                     |   kc_cmfb   |<-- OUTP, OUTN, VCMREF
                     +-------------+
   +------------+  IBG  +----------------------------------------------+
   | kc_bandgap |------>| kc_bias: constant-gm core, tails, i_c (RANGE), |
   | + start-up |       | sinks, IAMP, ICMFB, VCMREF, core start-up      |
   +------------+       +----------------------------------------------+
```

## Results

Every figure below comes from the schematic netlists (no layout yet), run by the clean-clone `.ci/run` of 2026-12-21 (`signoff run signoff/klocompander.toml`), with the trim codes that the search found at tt (16: 8, 5: 9, 2: 9, 1: 8, pedestal: 6) held at every corner. "Worst" is the worst corner of tt, ss_cold, ss_hot, ff_cold and ff_hot, or of the 30 mismatch samples. Rows marked open stand in signoff/pending.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| gain_seg1 (24 units) | +-4 % | +0.18 % | -0.82 % ff_hot | met |
| gain_seg2 (8 units) | +-4 % | -0.37 % | -1.04 % ss_hot | met |
| gain_seg3 (3 units) | +-4 % | +0.36 % | -2.07 % ss_hot | met |
| gain_seg4 (1 unit) | +-4 % | +0.42 % | -1.36 % ss_hot | met |
| span | 1.47 to 1.53 V, tt | 1.496 V | | met |
| adc_window (read from slow ramps) | at least 0 mV | 47.7 mV | 46.1 mV ff_hot | met on slow ramps; on a shaped 300 GeV pulse the output's peak passes +0.8 V at tt, ff_cold and ff_hot, failing (pulse_peak_room) |
| output_cm | 0.85 to 0.95 V | 0.901 V | 0.924 V ff_hot | met |
| bandwidth (read at 0.1 GeV and at half the first break) | at least 25 MHz | 43.5 MHz | 31.7 MHz ss_hot | met; near the first break see bandwidth_top |
| pedestal, 30 samples, before trim | -0.80 to -0.70 V, tt | | -0.766 to -0.723 V | met |
| power | at most 6 mW, tt | 4.28 mW | | met |
| stability_dm | at least 45 deg | 65.5 deg | 57.5 deg ff_hot | met |
| stability_cm | at least 45 deg | 67.5 deg | 61.7 deg ff_cold | met |
| stability_ref | at least 45 deg | 60.9 deg | 59.6 deg ss_hot | met |
| startup | at most 20 us | 10.8 us | 13.7 us ss_cold | met |
| resolution_a, resolution_b, model_agreement | | | | open: no model yet |
| noise (stretch) | at most 800 uV | 1528 uV | 1696 uV ff_hot | missed, stretch |

A segment's gain is the slope of a straight line fitted over the middle 60 % of the segment, between its nominal knees. Segment 4 of curve B carries slice 2's soft clip for tens of GeV past its knee, so a chord from the knee to 300 GeV reads a higher gain than the fit; use the same window to repeat the figure.

Rows of the project's own:

| row | limit | tt | worst | status |
|---|---|---|---|---|
| trim_codes (held codes that differ from the search, of five) | 0 | 0 | | met |
| adc_window_mismatch (30 samples at tt, ss_cold, ff_hot) | at least 0 mV | 25.6 mV | 24.8 mV ss_cold (26.5 ff_hot) | met |
| catch_leakage (catch current at 0.1 GeV, share of the signal current) | at most 0.1 % | 4e-9 % | 7e-6 % ff_hot | met |
| summing_cm | 0.8 to 1.0 V | 0.908 V | 0.936 V ff_hot | met |
| bandwidth_top (9 GeV on curve B, 21 GeV on curve A) | at least 25 MHz | 36.2 MHz | 25.7 MHz ss_hot | met |
| headroom_16, headroom_5, headroom_2 (V_DS - V_DSAT up to the knee) | at least 0.05 V | -0.017, 0.008, 0.067 V | -0.032, -0.006, -0.010 V ss_hot | open |
| headroom_1 (to 300 GeV) | at least 0.05 V | 0.069 V | 0.056 V ss_cold | met |
| fold_drop (fold node on a 300 GeV pulse) | at most 0.35 V | 0.349 V | 0.359 V ss_cold | open |
| pulse_settle | +-1 LSB | +20.7 LSB | +31.3 LSB ss_hot | open |
| pulse_recover | at most 50 ns | 35.0 ns | 58.9 ns ss_hot | open |
| pulse_peak_room (+0.8 V less the output's peak on a 300 GeV pulse) | at least 0 mV | -77 mV | -167 mV ff_cold | open |
| slice_residual | +-0.3 % | 0.58 % | 0.84 % ff_hot | open |
| gain_seg1..4 at ff, 85 C, 1.71 V | +-4 % | | -1.55, -1.77, -2.90, +2.69 % | met |
| headroom_16, _5, _2, _1 at ff, 85 C, 1.71 V | at least 0.05 V | | -0.073, -0.044, -0.054, 0.079 V | open but slice 1 |
| bandwidth at ff, 85 C, 1.71 V | at least 25 MHz | | 54.3 MHz | met |

The pulse rows use one sin^2 pulse over 20 ns, peaking 10 ns after it starts; pulse_settle follows it with a 1 GeV pulse 25 ns later. A 300 GeV pulse peaks at +0.877 V on curve A and +0.763 V on curve B at tt, against +0.756 and +0.745 V on a slow ramp, because a slice that the pulse takes past its break clips only once its fold node has fallen to its catch's threshold. On a 30 GeV pulse the peak reads 21 LSB over the slow-ramp transfer on curve B at tt.

doc/corners.md gives each block's shortest bench at the crossed corners (slow silicon on 1.89 V, fast silicon on 1.71 V, transistors against the opposite passives), run outside CI by `make crossed`.

The same run's knees at tt lie at 10.7, 53.0 and 205.2 GeV on curve B and at 24.8, 46.3 and 110.4 GeV on curve A.

![Transfer curves at tt](doc/transfer.png)

The plot is written by `make sim` (the transfer bench at tt on the schematic, curves at input common mode 0.9 V).

## Ports

The product is the subcircuit `klocompander` in spice/klocompander.spice.

| port | dir | description |
|---|---|---|
| INP, INN | in | shaper output, 0.35 to 1.45 V per pin, input common mode 0.85 to 0.95 V |
| OUTP, OUTN | out | to the ADC, 0.9 V common mode, 2 pF per side |
| RANGE | in | 0 selects curve B, 1 curve A (CMOS level) |
| TRIM16_3 .. TRIM1_0 | in | gain trim code of each slice, 4 bits, 8 nominal (CMOS levels) |
| PTRIM3 .. PTRIM0 | in | pedestal trim code, 4 bits, 8 in the middle, about 4.7 mV of output a step (CMOS levels) |
| VDD, VSS | supply | 1.71 to 1.89 V |

doc/blocks.md gives each block's ports and bias currents.

## Set up and test

You need ngspice, xschem, python3 with venv, make, the SKY130 kit under PDK_ROOT (default /opt/pdk), and the `signoff` command. Then:

```
make all     # netlists every schematic and sets up the Python environment in build/venv
make test    # unit tests of the measurement scripts
```

`make sim` runs the transfer bench at tt, prints each curve's slopes and knees, and writes doc/transfer.png. `make signoff` runs `signoff run` on each configuration in signoff/. `make crossed` runs the slices, headroom, loop, startup, ac and transfer benches at the crossed corners of benches/crossed.toml, outside CI.

The held trim codes in benches/trim.spice come from the trim search. It simulates the chain at tt with every slice at codes 4, 8 and 12, fits each slice's gain against its code, and picks the codes, slice 1 first, that minimise the larger of the two curves' errors on each segment. It then measures the pedestal trim's step and picks the pedestal code that leaves the output farthest from both ends of the ADC's range on both curves. After any change to the slices, the summing amplifier or the bias, run `build/venv/bin/python scripts/trim.py --write` to write the file again; the sign-off row trim_codes fails while the file and the search disagree.

## Sign-off

`signoff` is a required tool: it judges every row of the specification at every corner, from the benches in benches/. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its measured figure and the reason; .ci/run prints that list.

## Files

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: kc_slice, kc_slices, kc_sumamp, kc_cmfb, kc_bias, kc_bandgap |
| xschem/draw/ | scripts that draw kc_bias and kc_bandgap |
| benches/trim.spice | the held gain and pedestal trim codes, written by scripts/trim.py |
| benches/crossed.toml | the crossed corners, for `make crossed` |
| spice/klocompander.spice | the top level |
| benches/ | ngspice decks: one per bench, the chain with its shaper and loads, the held trim codes, and block benches in benches/block |
| scripts/ | measurements that read the benches' data |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their cases and the planted fault |
| doc/ | blocks, design review, design failures, the crossed corners, and the transfer plot written by `make sim` |
