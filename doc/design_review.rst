Design review
=============

The plan was reviewed twice: once before the first cut (R1 to R7 and the minor findings) and once by reading the plan against the specification (cases 1 to 4). The table keeps each fault that held for the plan, with the case that shows it, its severity, the fix, and the bench that now covers it with its present result. Results are from the schematic, run by ``signoff run signoff/klocompander.toml`` in the clean-clone ``.ci/run`` of 2026-12-21 with the searched trim codes held, at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 12 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - R1
     - A clipped slice keeps a slope: past its break, one input device falls into triode and the clip level follows four devices' output resistance, so segment 4 reads +17 to +57 % and the fold node collapses, holding the slice clipped 10 to 15 ns after a pulse.
     - Serious
     - Anti-parallel LVT PMOS catch devices between the fold nodes (a native catch conducted at balance), cascoded tails in slices 16 and 5, native cascodes on the input drains.
     - transfer (gain_seg2 to gain_seg4, span, adc_window), slices (slice_residual), pulse (pulse_settle)
     - Open. slice_residual 0.58 % at tt and 0.84 % at ff_hot (slice 2 of curve B), pulse_settle +20.7 LSB at tt and +31.3 LSB at ss_hot; gain_seg2 to gain_seg4 met at five corners (worst -2.07 %, segment 3 at ss_hot), span 1.496 V at tt, window at least 46.1 mV. The catch now has gain (F1, V1).
   * - R2
     - The break point is i_c plus the tail copy's error; with I_T/i_c up to 14.5, a 1 to 3 % short fold copy moves the knee 16 to 44 % early, which gain trim can't correct.
     - Serious
     - I_T/i_c at most 9; the fold copy taken from the tail's own master through cascoded mirrors, with a copy width per slice set at tt.
     - transfer (three knee energies per curve), slices (knee and clip current per slice), span, adc_window
     - Knees at tt: 10.7, 53.0, 205.2 GeV (B) and 24.8, 46.3, 110.4 GeV (A); the highest knee of curve A moves to 113.2 GeV at ff_hot. Span met at tt; adc_window met at all five corners. The knee tolerance over corners is not yet held to a row.
   * - R3
     - The native constant-gm core has no proper operating point when hot: a diode-connected core device sits in triode at ff and tt 85 C, and a start-up circuit can't tell a dead core from a live one.
     - Serious
     - Core devices at the slices' V_sb with both drains held by an amplifier (D1 regulated to D2 and to at least VS + 0.3 V), a re-arming core start-up detector; ff_hot is a locked corner.
     - gain rows and startup at five corners, stability_ref (loop bench), kc_bias block benches
     - startup at most 13.7 us (ss_cold); stability_ref at least 59.6 deg (ss_hot); gain rows met at all five corners. gm R is printed only by the block bench benches/block/kc_bias_dc.sp, not by a chain bench.
   * - R4
     - The summing amplifier's differential loop had 38 degrees at tt and 35 at ff_cold with its real load.
     - Serious
     - A 150 uA tail, a 0.7 pF Miller capacitor with a 2 kOhm nulling resistor built of separate resistor units, output stages sized for the second pole.
     - loop (stability_dm, with the slices, wires and 2 pF loads in place)
     - Met with the class-AB amplifier: 65.5 deg at tt, 57.5 deg at ff_hot.
   * - R5
     - Nothing held the summing nodes at 0.9 V: one-sided sinks put them at 0.525 V, and trim codes moved them by about 50 mV.
     - Serious
     - Sinks of sum(i_c) / 0.947 plus and minus half the pedestal from kc_bias; trim by cross-steered cascode segments; an LVT NMOS input pair.
     - transfer (summing_cm, at trim codes 0, 8 and 15)
     - Met: 0.908 V at tt, 0.895 to 0.936 V over the five corners.
   * - R6
     - Low INN and overrange put the tails out of compliance: at 2x full scale every INN-side device cuts off and the amplifier and CMFB saturate, with no bounded recovery.
     - Serious
     - Wide tails for 0.15 V of headroom at INN = 0.35 V; NMOS pull-downs that keep the output stage alive when the input pair is cut off (the amplifier had a latched state with both outputs low).
     - transfer (input common mode 0.85, 0.9, 0.95 V), pulse (pulse_recover after a 1.5 times full-scale pulse)
     - Open. The gain rows use the worst of the three input common modes. pulse_recover 35.0 ns at tt and 58.9 ns at ss_hot against 50 ns.
   * - R7
     - The noise budget left out the current sources; they alone gave about 0.9 mV.
     - Serious
     - R_f = 10 kOhm with every slice, sink and pedestal current doubled.
     - noise (stretch row)
     - Missed: 1528 uV at tt, 1696 uV at ff_hot against the 800 uV stretch goal (F5, V5).
   * - Minor 1
     - The break-point formula carried a stray factor of one half.
     - Minor
     - v_g = i_c (R_deg + 2/gm), used in sizing; the degeneration was then set by simulation.
     - slices (knee per slice)
     - Knees as in R2.
   * - Minor 2
     - The fold-node pole is 70 to 170 MHz at half the first break, not above 300 MHz.
     - Minor
     - Budgeted at 120 MHz; the ac bench measures at 0.1 GeV and at half the first break.
     - ac (bandwidth)
     - Met: 43.5 MHz at tt, 31.7 MHz at ss_hot; near the first break 25.7 MHz at ss_hot (bandwidth_top).
   * - Minor 3
     - The clamp currents add up to the same total on both curves, so the sinks need no RANGE switch.
     - Minor
     - Sinks without RANGE switching.
     - transfer, summing_cm
     - As R5.
   * - Minor 4
     - A 0.18 V supply step moves an uncascoded fold copy by 7 % of a knee.
     - Minor
     - Cascoded fold copies (R2).
     - transfer at five corners (1.71 and 1.89 V)
     - As R2.
   * - Case 1
     - Fast silicon at 85 C on the lowest supply, 1.71 V, leaves the fold nodes too little headroom, and the locked ff corners run only at 1.89 V.
     - Serious
     - The input cascode gate follows the input common mode (F2), and slice 1 takes its input through an attenuator (V2). Project rows hold the four gain rows, the headroom figures and the bandwidth at ff_hot and 1.71 V.
     - transfer and ac at ff_hot, vdd 1.71 (gain_seg1..4_ff_hot_1v71, bandwidth_ff_hot_1v71)
     - Held for the plan. Segments 1 to 4 met (-1.55, -1.77, -2.90, +2.69 %); headroom of slices 16, 5 and 2 open (-0.073, -0.044, -0.054 V); bandwidth met at 54.3 MHz.
   * - Case 2
     - The ADC window leaves no room for mismatch: the pedestal's sigma shifts the whole curve, so a 3 sigma part clips below 300 GeV while every row passes.
     - Serious
     - Pedestal-trim pins PTRIM3 to PTRIM0 steer current between the two sinks, 4.7 mV of output a step, and the trim search sets them at tt to centre the output. A regression over 30 mismatch samples of the chain at tt, run outside CI, put the span's spread mostly on the slices' clip currents, the small difference of two large mirrored currents, so the slices' tails and the fold sources of slices 16 and 5 were lengthened. A project row holds the window in each of 30 mismatch samples at tt, ss_cold and ff_hot, codes held.
     - window (adc_window_mismatch), trim (trim_codes)
     - Held for the plan, and fixed: the least distance to the ADC's range over the 30 samples is 25.6 mV at tt, 24.8 mV at ss_cold and 26.5 mV at ff_hot (was -15.3 mV at tt before the pedestal trim).
   * - Case 3
     - A start-up measurement that takes the transient's own final value passes a chip whose core never starts.
     - Serious
     - The start-up bench takes its reference from the working operating point and fails unless the pedestal, the output common mode, VCMREF and the gate voltages of the IBG and slice-16 tail mirrors all reach it; the constant-gm core has its own start-up.
     - startup (1 us and 100 us ramps)
     - Fixed: at most 13.7 us (ss_cold), every corner reaching the working point.
   * - Case 4
     - No run measures gain and bandwidth on the chain with both extracted blocks, so layout capacitance or trim codes found on the schematic could miss the requirement with every row met.
     - Serious
     - Not built yet: nothing is drawn. The extracted slices and summing amplifier must go back into the chain for the trim search, transfer, ac and resolution benches.
     - none yet (listed as pending)
     - Not built yet.

Review of the first cut
-----------------------

The landed first cut was read as netlists and run at single corners, and the revised plan was read once more against the specification (V1 to V5). Each finding is kept below with its failing case, severity, fix and the bench that covers it. Present results are from the schematic, by ``signoff run signoff/klocompander.toml`` in the clean-clone ``.ci/run`` of 2026-12-21 with the searched trim codes held, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 12 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - F1
     - The diode-connected LVT catch leaks at hot and fast corners: at ff_hot segment 1 read -12.9 %, and slice 2 of curve B kept 0.95 of a unit above its knee (segment 4 +41 %).
     - Serious
     - A small native catch per fold node, driven from below its threshold to well above it by a comparator against a tap of a replica of the output cascode, so that it turns on just after the cascode cuts off.
     - transfer (gain rows), slices (slice_residual, catch current), pulse (fold_drop)
     - Segment 1 met at five corners (-0.82 % at ff_hot), segment 4 -1.36 % at ss_hot and +2.69 % at ff_hot on 1.71 V. The catch now has gain: a comparator per fold node against a tap of the replica string drives a small native catch, which carries 7e-6 % of the signal current at 0.1 GeV at ff_hot. slice_residual open at 0.84 % (slice 2, ff_hot); fold_drop open at 0.344 to 0.359 V (missed at ss_cold and ff_hot).
   * - F2
     - The input cascode gate follows VDD: at ff, 85 C, 1.71 V and input common mode 0.95 V slice 16's input devices sit in triode and segment 1 read -27 %.
     - Serious
     - The gate follows the input common mode, sensed by unit-resistor strings from INP and INN, through a native follower and a matched native diode.
     - transfer at ff_hot and 1.71 V (gain_seg1..4_ff_hot_1v71), headroom
     - Segment 1 at ff_hot and 1.71 V reads -1.55 % (was -27 %). headroom_16 open: -0.032 V at ss_hot, -0.073 V at ff_hot and 1.71 V.
   * - F3
     - The summing amplifier slews on a 300 GeV pulse: the pair switches fully for about 10 ns and the output slews at 95 mV/ns per side, then rings.
     - Serious
     - A class-AB output stage and a degenerated LVT pair with about 0.3 V of overdrive, which stays linear on a full-scale 1 ns step.
     - pulse (pulse_settle, pulse_recover), loop (stability_dm), benches/block/kc_sumamp_tran.sp
     - The pair stays linear on a full-scale 1 ns step at every corner in the block bench and does not slew in the chain (its degeneration node moves at most 0.105 V of the 0.42 V that would switch it, in the pulse bench at ss_hot run outside CI before the slices' mirrors were lengthened); stability_dm at least 57.5 deg. pulse_settle and pulse_recover open (+31.3 LSB and 58.9 ns at ss_hot), set by the slices' recovery.
   * - F4
     - Clipped fold nodes recover on i_c alone, 23 mV/ns, and the cascode-gate line with a 20 to 25 ns time constant.
     - Serious
     - Three times the current in the cascode-gate diode; a restore path for the fold nodes is not built yet.
     - pulse (pulse_settle, pulse_recover)
     - Open: the catch with gain holds a clipped fold node 0.2 V down instead of 0.35 V, but it still recharges on i_c; pulse_settle +20.7 LSB at tt, +31.3 LSB at ss_hot.
   * - F5
     - Noise is mostly the current sources: 1452 uV at tt, 80 % from tails, fold sources and sinks.
     - Stretch
     - None yet: the slices and sinks are not degenerated.
     - noise (stretch row)
     - Missed: 1528 uV at tt, 1696 uV at ff_hot.
   * - F6
     - Duplicate instance names in kc_slice (input devices and trim inverters).
     - Minor
     - The trim inverters are renamed MBN0..3 and MBP0..3.
     - netlist of kc_slice; LVS once drawn
     - Fixed.
   * - F7
     - kc_bias devices at the saturation edge: IBG copies 0.06 to 0.2 V in triode at every corner, core cascodes at V_DSAT at ff_hot.
     - Minor
     - The 0.42/16 um IBG copies take their cascode gate from a second line 0.4 V below the supply, and the cascodes of the 0.42/4 um copies are three times wider. The LVT core is unchanged.
     - an operating-point audit of every kc_bias device at ff_hot and ss_cold, run outside CI with signoff sim
     - IBG copies at least 0.048 V and 0.42/4 um copies at least 0.042 V above V_DSAT at ff_hot. The core and its tail, IAMP and ICMFB copies stay 0.000 to +0.026 V from V_DSAT at ff_hot, in weak inversion; open, with three attempts in doc/failures.md.
   * - F8
     - The slices bench judged G in siemens, which hides the resistor drift (R_f 10.5 % low at ff_hot).
     - Minor
     - The slices bench measures the unit resistor at each corner and judges G times R_unit.
     - slices
     - Fixed. With the held codes every slice is within 1.5 % of its nominal G times R_unit at five corners except slice 2 at ff_cold (+2.09 %, curve B); the unit reads 4472 Ohm at ff_hot against 5000 Ohm at tt.
   * - F9
     - The summing-node common mode runs open loop, so a common-mode step of the slices converts to a few LSB of output.
     - Minor
     - The amplifier's own common-mode loop was found reversed (return ratio -31.7 at 1 kHz): the tails' output conductance outran the replica load. The replica now tracks the tails, and the CMFB loop gain is 40.4 to 45.5 dB, positive at every corner.
     - loop (stability_cm), pulse (pulse_recover)
     - Fixed in the loop; pulse_recover 35.4 ns at tt, 58.8 ns at ss_hot, set by the slices.
   * - F10
     - The schematics are grids of devices joined by net labels, and kc_bias and kc_bandgap are written by scripts.
     - Minor
     - Not done yet: the wired redraw comes with the layout of the slices and the amplifier, and with the model for kc_bias and kc_bandgap.
     - reading
     - Open, listed as pending.
   * - F11
     - pulse_settle was read at the input's peak, where the output still rises steeply, so a sub-nanosecond shift read as 100 LSB.
     - Minor
     - Both records are read where the lone 1 GeV pulse's output peaks.
     - pulse (pulse_settle)
     - Fixed in the measurement; pulse_settle reads +20.8 LSB at tt and stays open.
   * - V1
     - A catch driven from its own terminals cannot be both quiet (3.4 nA at balance at ff_hot) and stiff (79 uA): it needs at least 0.31 V of fold-node drop.
     - Serious
     - A catch with gain: a comparator per fold node drives a small native catch.
     - pulse (fold_drop), slices (catch current at balance)
     - A catch with gain is built: a comparator per fold node drives a small native catch once the node falls below a tap 0.2 V under the replica level. fold_drop 0.344 to 0.359 V, open at ss_cold and ff_hot; the catch carries 7e-6 % of the signal current at 0.1 GeV at ff_hot.
   * - V2
     - Slices 2 and 1 run out of stack at full scale at ss_hot, 1.71 V and input common mode 0.95 V.
     - Serious
     - Slices 2 and 1 have no native cascode and no fold cascode; slice 1 takes its input through an attenuator of unit resistors (half the swing, 0.8 of the common mode) with its degeneration halved.
     - headroom (headroom_2, headroom_1 and their ff_hot 1.71 V rows), gain_seg3 and gain_seg4 at ss_hot and ff_hot 1.71 V
     - headroom_1 met at five corners (0.056 V at ss_cold) and at ff_hot and 1.71 V (0.079 V); headroom_2 open (-0.010 V at ss_hot, -0.054 V at ff_hot and 1.71 V). gain_seg3 and gain_seg4 met at five corners and at ff_hot and 1.71 V (-2.90 and +2.69 %).
   * - V3
     - The ADC window budget overflowed: 69.5 mV against 50 mV.
     - Serious
     - One window sum with gain and knee drift at 1.5 % each after the tt trim, pedestal 10 mV after its trim; the pedestal trim centres the output at tt.
     - transfer (adc_window), window (adc_window_mismatch)
     - adc_window met at five corners (46.1 mV at ff_hot) and adc_window_mismatch in 30 samples at tt, ss_cold and ff_hot (24.8 mV at ss_cold); the segment error over corners reaches 2.1 % (segment 3, ss_hot), over the 1.5 % aimed at.
   * - V4
     - A class-AB output stage alone does not stop the slewing: a Miller first stage at gm/I of 11 slews at 0.14 V/ns at ss_cold.
     - Serious
     - A degenerated first stage with about 0.3 V of overdrive on split tails.
     - benches/block/kc_sumamp_tran.sp at five corners, pulse
     - In the block bench, outside CI: stage-1 rate on an overrange edge 0.26 to 0.30 V/ns at tt and ff; at ss_cold and ss_hot 0.250 V/ns rising but 0.221 to 0.236 V/ns falling, where the loads take tail current; open, with three attempts in doc/failures.md. In the chain the first stage does not slew.
   * - V5
     - Degeneration alone cannot reach the noise budget: 1.12 mV remains with the sinks and the tails of slices 16 and 5 noiseless.
     - Stretch
     - Smaller tails in slices 2 and 1 and a fold-source stack with room for a resistor; not built yet.
     - noise (stretch row)
     - Missed: 1528 uV at tt.
   * - Pulse peak
     - A 300 GeV pulse peaked at +1.03 V at tt: until a clipped fold node fell 0.35 V, its catch stayed off.
     - Serious
     - A comparator per fold node drives the catch.
     - pulse (pulse_peak_room)
     - Open: -77 mV at tt, -167 mV at ff_cold.
   * - Segment 1 top
     - Slice 16's starved cascode near its break gave 22.9 MHz at ss_hot.
     - Serious
     - Lighter fold node in slice 16: two-finger fold cascodes, paired output cascode sources, 3 x 80 um input cascodes.
     - ac (bandwidth_top)
     - Met: 25.7 MHz at ss_hot.
