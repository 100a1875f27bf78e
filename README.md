# klocompander

klocompander is an analog block on SKY130 for a calorimeter readout. It folds a shaped pulse of 0.1 to 300 GeV into a 1.5 V differential span for a 10-bit ADC, along a piecewise-linear curve of four slopes (24, 8, 3 and 1 units). Four resistor-degenerated transconductance slices of gain 16, 5, 2 and 1 clip one after another; their currents add at the summing nodes of a fully differential transimpedance amplifier. RANGE selects one of two curves (A and B) by the slices' clip currents, and sixteen TRIM pins set each slice's gain in sixteen steps.

This first cut is complete in transistors at schematic level. Nothing is drawn yet.

```
                  RANGE        TRIM16..TRIM1 (4 bits each)
                    |               |
        +-----------v---------------v-------------+
INP --->| kc_slices: kc_slice x16, x5, x2, x1     |
INN --->|  native pairs, R_deg, fold and catch    |
        +--------------+---------------+----------+
                       | SUMP          | SUMN
                       v               v
        +-----------------------------------------+      +---------+
        | kc_sumamp: two-stage, R_f 10 k, C_f     |----->| OUTP    |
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

Every figure below comes from the schematic netlists (no layout yet), run by `signoff run signoff/klocompander.toml` on 2026-12-20, with trim code 8 held in every slice. "Worst" is the worst corner of tt, ss_cold, ss_hot, ff_cold and ff_hot, or of the 30 mismatch samples at tt. Rows marked open stand in signoff/pending.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| gain_seg1 (24 units) | +-4 % | +0.57 % | -13.0 % ff_hot | open |
| gain_seg2 (8 units) | +-4 % | -1.65 % | -9.83 % ff_hot | open |
| gain_seg3 (3 units) | +-4 % | -1.94 % | -9.14 % ff_hot | open |
| gain_seg4 (1 unit) | +-4 % | +3.20 % | +41.1 % ff_hot | open |
| span | 1.47 to 1.53 V, tt | 1.508 V | | met |
| adc_window | at least 0 mV | 38.8 mV | 35.1 mV ff_cold | met |
| output_cm | 0.85 to 0.95 V | 0.893 V | 0.883 V ss_cold | met |
| bandwidth | at least 25 MHz | 50.4 MHz | 35.9 MHz ss_hot | met |
| pedestal, 30 samples | -0.80 to -0.70 V, tt | | -0.764 to -0.727 V | met |
| power | at most 6 mW, tt | 4.00 mW | | met |
| stability_dm | at least 45 deg | 66.8 deg | 55.2 deg ff_hot | met |
| stability_cm | at least 45 deg | 57.3 deg | 49.7 deg ff_hot | met |
| stability_ref | at least 45 deg | 62.2 deg | 61.1 deg ss_hot | met |
| startup | at most 20 us | 3.24 us | 4.65 us ss_hot | met |
| resolution_a, resolution_b, model_agreement | | | | open: no model yet |
| noise (stretch) | at most 800 uV | 1452 uV | 1595 uV ff_hot | missed, stretch |

Rows of the project's own:

| row | limit | tt | worst | status |
|---|---|---|---|---|
| pulse_settle | +-1 LSB | -110 LSB | +119 LSB ss_cold | open |
| pulse_recover | at most 50 ns | 53.7 ns | 65.8 ns ss_hot | open |
| summing_cm | 0.8 to 1.0 V | 0.892 V | 0.874 V ss_cold | met |
| slice_residual | +-0.3 % | 4.20 % | 46.9 % ff_hot | open |
| adc_window_mismatch, 30 samples | at least 0 mV | | 2.57 mV | met |
| gain_seg1..4 at ff, 85 C, 1.71 V | +-4 % | | -27.2, +25.2, -9.4, +33.2 % | open |
| bandwidth at ff, 85 C, 1.71 V | at least 25 MHz | | 69.5 MHz | met |

The same run's knees at tt lie at 10.7, 53.8 and 210.6 GeV on curve B and at 24.8, 46.9 and 114.1 GeV on curve A.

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
| VDD, VSS | supply | 1.71 to 1.89 V |

doc/blocks.md gives each block's ports and bias currents.

## Set up and test

You need ngspice, xschem, python3 with venv, make, the SKY130 kit under PDK_ROOT (default /opt/pdk), and the `signoff` command. Then:

```
make all     # netlists every schematic and sets up the Python environment in build/venv
make test    # unit tests of the measurement scripts
```

`make sim` runs the transfer bench at tt, prints each curve's slopes and knees, and writes doc/transfer.png. `make signoff` runs `signoff run` on each configuration in signoff/.

## Sign-off

`signoff` is a required tool: it judges every row of the specification at every corner, from the benches in benches/. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, with its measured figure and the reason; .ci/run prints that list.

## Files

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: kc_slice, kc_slices, kc_sumamp, kc_cmfb, kc_bias, kc_bandgap |
| xschem/draw/ | scripts that draw kc_bias and kc_bandgap |
| spice/klocompander.spice | the top level |
| benches/ | ngspice decks: one per bench, the chain with its shaper and loads, the held trim codes, and block benches in benches/block |
| scripts/ | measurements that read the benches' data |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their cases and the planted fault |
| doc/ | blocks, design review, design failures, and the transfer plot written by `make sim` |
