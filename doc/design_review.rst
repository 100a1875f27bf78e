Design review
=============

The plan was reviewed twice: once before the first cut (R1 to R7 and the minor findings) and once by reading the plan against the specification (cases 1 to 4). The table keeps each fault that held for the plan, with the case that shows it, its severity, the fix, and the bench that now covers it with its present result. Results are from the schematic, run by ``signoff run signoff/klocompander.toml`` on 2026-12-20 with trim code 8 held, at the corners named.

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
     - Open. Span 1.508 V at tt, window at least 35.1 mV. gain_seg4 +3.2 % at tt but +41.1 % at ff_hot; slice_residual 4.2 % at tt and 46.9 % at ff_hot, slice 2 of curve B; pulse_settle -110 LSB at tt, +119 LSB at ss_cold.
   * - R2
     - The break point is i_c plus the tail copy's error; with I_T/i_c up to 14.5, a 1 to 3 % short fold copy moves the knee 16 to 44 % early, which gain trim can't correct.
     - Serious
     - I_T/i_c at most 9; the fold copy taken from the tail's own master through cascoded mirrors, with a copy width per slice set at tt.
     - transfer (three knee energies per curve), slices (knee and clip current per slice), span, adc_window
     - Knees at tt: 10.7, 53.8, 210.6 GeV (B) and 24.8, 46.9, 114.1 GeV (A). Span met at tt; adc_window met at all five corners. The knee tolerance over corners is not yet held to a row.
   * - R3
     - The native constant-gm core has no proper operating point when hot: a diode-connected core device sits in triode at ff and tt 85 C, and a start-up circuit can't tell a dead core from a live one.
     - Serious
     - Core devices at the slices' V_sb with both drains held by an amplifier (D1 regulated to D2 and to at least VS + 0.3 V), a re-arming core start-up detector; ff_hot is a locked corner.
     - gain rows and startup at five corners, stability_ref (loop bench), kc_bias block benches
     - startup at most 4.65 us (ss_hot); stability_ref at least 61.1 deg (ss_hot). Gain rows still open at ss_hot and ff_hot. gm R is printed only by the block bench benches/block/kc_bias_dc.sp, not by a chain bench.
   * - R4
     - The summing amplifier's differential loop had 38 degrees at tt and 35 at ff_cold with its real load.
     - Serious
     - A 150 uA tail, a 0.7 pF Miller capacitor with a 2 kOhm nulling resistor built of separate resistor units, output stages sized for the second pole.
     - loop (stability_dm, with the slices, wires and 2 pF loads in place)
     - Met: 66.8 deg at tt, 55.2 deg at ff_hot.
   * - R5
     - Nothing held the summing nodes at 0.9 V: one-sided sinks put them at 0.525 V, and trim codes moved them by about 50 mV.
     - Serious
     - Sinks of sum(i_c) / 0.947 plus and minus half the pedestal from kc_bias; trim by cross-steered cascode segments; an LVT NMOS input pair.
     - transfer (summing_cm, at trim codes 0, 8 and 15)
     - Met: 0.892 V at tt, 0.874 to 0.924 V over the five corners.
   * - R6
     - Low INN and overrange put the tails out of compliance: at 2x full scale every INN-side device cuts off and the amplifier and CMFB saturate, with no bounded recovery.
     - Serious
     - Wide tails for 0.15 V of headroom at INN = 0.35 V; NMOS pull-downs that keep the output stage alive when the input pair is cut off (the amplifier had a latched state with both outputs low).
     - transfer (input common mode 0.85, 0.9, 0.95 V), pulse (pulse_recover after a 1.5 times full-scale pulse)
     - Open. The gain rows use the worst of the three input common modes. pulse_recover 53.7 ns at tt and 65.8 ns at ss_hot against 50 ns.
   * - R7
     - The noise budget left out the current sources; they alone gave about 0.9 mV.
     - Serious
     - R_f = 10 kOhm with every slice, sink and pedestal current doubled.
     - noise (stretch row)
     - Missed: 1452 uV at tt, 1595 uV at ff_hot against the 800 uV stretch goal; the sources are not yet broken down.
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
     - Met: 50.4 MHz at tt, 35.9 MHz at ss_hot.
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
     - Not fixed yet. Project rows hold the four gain rows and the bandwidth at ff_hot and 1.71 V.
     - transfer and ac at ff_hot, vdd 1.71 (gain_seg1..4_ff_hot_1v71, bandwidth_ff_hot_1v71)
     - Held for the plan. Open: -27.2, +25.2, -9.4 and +33.2 %; bandwidth met at 69.5 MHz.
   * - Case 2
     - The ADC window leaves no room for mismatch: the pedestal's sigma shifts the whole curve, so a 3 sigma part clips below 300 GeV while every row passes.
     - Serious
     - Not built yet: pedestal-trim pins steering current between the two sinks. A project row holds the window in each of 30 mismatch samples.
     - window (adc_window_mismatch, 30 samples at tt)
     - Held for the plan: 2.57 mV left in the worst of 30 samples at tt. Not yet run at the other corners; both are listed as pending.
   * - Case 3
     - A start-up measurement that takes the transient's own final value passes a chip whose core never starts.
     - Serious
     - The start-up bench takes its reference from the working operating point and fails unless the pedestal, the output common mode, VCMREF and the gate voltages of the IBG and slice-16 tail mirrors all reach it; the constant-gm core has its own start-up.
     - startup (1 us and 100 us ramps)
     - Fixed: at most 4.65 us (ss_hot), every corner reaching the working point.
   * - Case 4
     - No run measures gain and bandwidth on the chain with both extracted blocks, so layout capacitance or trim codes found on the schematic could miss the requirement with every row met.
     - Serious
     - Not built yet: nothing is drawn. The extracted slices and summing amplifier must go back into the chain for the trim search, transfer, ac and resolution benches.
     - none yet (listed as pending)
     - Not built yet.
