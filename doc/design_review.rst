Design review
=============

The plan was reviewed twice by working concrete cases through it by hand. No circuit was
simulated for the review itself. Each finding below holds for the plan as it then stood; the
last column names the run or test that now covers it. Figures in that column come from the
schematic runs named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The summing node is no virtual ground while a resampler is closed. At ss_cold a 150 MHz
       amplifier removes only 16 % of a step in a 190 ps window, so branch memory rises to 0.3 to
       0.5 and the loss at 50 MHz reaches 4 to 7 dB.
     - high
     - The summing node is never switched. Each branch holds its resampled voltage on C_R to vss,
       and a source follower drives a summing capacitor that stays on the summing node (see
       finding 9).
     - ``bw`` at every corner; ``sampler`` prints the branch memory (row ``sampler_memory``).
   * - 2
     - Counter windows retimed on the opposite clock edge leave 50 ps before P0 and P2 at ss_cold,
       and a half-cycle transfer slips a whole cycle at ss_cold but not at ff_hot.
     - high
     - Every flop on the rising edge of clk_i. Windows are latches after the decode: P0/P1
       windows transparent while clk_i is low, P2/P3 windows while it is high, fed from the
       P0/P1 windows.
     - ``lo`` prints the window margin at every corner (row ``lo_window_margin``, at least
       100 ps) and counts pulses out of their slots; ``timing`` at ss_cold.
   * - 3
     - Fitting A on 10/40 MHz and B on 20/30 MHz reads 6.6 ps on a perfect slice, because the
       shared high-pass and memory poles are not linear in phase.
     - high
     - A alone, then B alone, each with tones at fc + 10 and fc + 40 MHz over one window;
       high-pass corner at most 1 MHz.
     - ``timing`` rows; the test "timing error 7 ps and group error 300 ps" in tests/test_fit.tcl.
   * - 4
     - A wake bench with a tone at fc gives a DC baseband output, which the coupling and the DC
       feedback remove, so a correct slice reads about 480 ns.
     - medium
     - Tone at fc + 20 MHz; amplitude from a sliding one-period fit against the fit over the
       last 100 ns.
     - ``wake`` row; the envelope tests in tests/test_fit.tcl.
   * - 5
     - Nothing restores the sampling network after a long sleep, so the summing nodes wake about
       0.33 V off and only the slow DC feedback recovers them.
     - high
     - RF inputs DC-coupled at 0.45 V from the driver. While cnt_rst_n is low and the slice is
       enabled every mixer and resampler switch is closed, C_F is shorted and the CMFB is preset.
     - ``wake`` starts from the power-down operating point (bias off), so every floating node
       begins at its leakage level.
   * - 6
     - About 90 whole-slice runs of up to 500 ns and 800 transistors take 60 to 120 minutes in CI.
     - high
     - Transients of at most 250 ns from the operating point, outputs only, alias in one run.
     - CPU time of each bench at tt and ss_cold, recorded in the README.
   * - 7
     - A 2 pF hold capacitor needs 100 um switches, and four C_R on the summing node give a
       feedback factor of 0.18, so the slice reaches 13.5 to 14.3 mW.
     - medium
     - C_H about 1 pF; the summing capacitors are sized for the feedback factor.
     - ``power`` at tt.
   * - 8
     - The resample window conducts only about 60 ps at ss_cold once its guards scale with the
       corner, and mixer memory there costs 0.9 dB.
     - medium
     - Guard set at the switch-threshold crossings; resampler switches at most 55 ohm and mixer
       time constant at most 0.15 ns at ss_cold.
     - ``lo`` prints the guard (row ``lo_resample_guard``); ``sampler`` rows
       ``sampler_resample_ron`` and ``sampler_mixer_tau``; ``bw`` at ss_cold.
   * - 9
     - The resampled charge never reaches C_F. When a resampler opens, C_R's hold-side plate
       floats, so moving its other plate from V_CMI to the summing node moves no charge. With a
       switch returning that plate to V_CMI instead, each sample is added to C_F and never
       removed, so the amplifier integrates with a corner near 1 MHz.
     - high
     - C_R's second plate stays on vss. A PMOS source follower per branch and side reads C_R
       and drives a summing capacitor C_S that is permanently on the summing node, so the output
       is C_S/C_F times the sum of the last four held samples.
     - ``combine``, ``steer`` and ``bw``: a slice that did not sum would show no baseband tone.
