Design review
=============

The plan was reviewed three times by working concrete cases through it by hand: first as
written, then after the first cut had run, and last after the corners and the drawn array were
signed off, when the slow-hot point, the power margin and the time step were added (findings 19
to 27, some of them traced from the project's own runs). Findings 28 and 29 come from the first
runs of the wake bench through the sequencer and of the model bench. No circuit was simulated for the review
itself. Each finding below holds for the plan as it then stood; the
last column names the run or test that now covers it. Figures in that column come from the
runs named in the README's table of results, with the drawn sampler_array extracted; the
layout's own findings are in doc/design_notes.md.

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
   * - 10
     - No pulse at ss_cold: the first generator formed a 250 ps pulse in its first gate and passed
       it through six more stages, and it died in the first select gate.
     - high
     - Pulses formed only in the last gate from two full-width phases; windows from rings clocked
       by each antenna's own ending phase.
     - ``lo`` at every corner (rows ``lo_peak``, ``lo_window_margin``, ``lo_slots``). At the last
       runs ss_cold still gives slot errors and no window margin, so these rows are pending there.
   * - 11
     - Wake-up set by the output common mode, which went to the rail at release and needed about
       150 ns to return.
     - high
     - Outputs and CMFB plates preset in reset; the wake measure refuses a final window whose two
       halves differ by more than 0.1 dB.
     - ``wake`` at every corner; the test "a still-rising tone fails the final window" in
       tests/test_post.tcl.
   * - 12
     - Resample taps hung extra loads on two of the four phase buffers, moving their edges by about
       13 ps at ss_cold.
     - high
     - Every phase buffer drives four rotator inputs, one selected and one idle input of the
       resample copy, and one late-tap inverter whatever the codes, and no flop clock.
     - ``lo`` rows ``lo_edge_spread`` and ``lo_code_shift``; ``timing`` at codes 0 to 3.
   * - 13
     - The antenna pulses passed a multiplexer and the resample pulse did not, so at code 12 the
       resample started inside antenna B's negative pulse.
     - medium
     - The resample phases pass a copy of the rotator path with its select tied, at twice the
       width for twice the load.
     - ``lo`` row ``lo_resample_guard``; ``combine`` at code 12. The guard is still negative at the
       last runs, so the row is pending.
   * - 14
     - A transient that starts with the counter released finds identical flops in identical states.
     - high
     - Every transient starts with cnt_rst_n low and releases it at 3 ns.
     - Every slice bench; ``lo`` slot errors. A sign-off run found decks at ss_cold that started
       with the release flops set, which cut the amplifier's reset to 2.8 ns; the switch drivers'
       and amplifier's resets are now forced while cnt_rst_n is low and released through the
       flops (timing deck at ss_cold, code 3, by ``signoff sim``).
   * - 15
     - Handing the release from I to Q leaves 250 ps for a flop at ss_cold.
     - medium
     - The release passes a first flop on /Q, is synchronised on /I and handed on I half a cycle
       later. Rings on Q or /I take it from the I flop, the resample ring from the /I flop, and
       rings on I or /Q from a fourth flop on Q, each flop changing a third of a cycle or more
       from the rings' (delayed) clock edges. (Handed on Q, the q = 2 ring started a cycle late at
       ss_cold and, at code 2, at tt. Taken from the /I flop behind its select, the q = 0 ring had
       200 ps at ss_cold and started a cycle late in one mismatch sample; from the Q flop it has
       555 ps in that sample.)
     - ``lo`` slot errors at every corner over the code pairs (0, 12), (5, 10) and (11, 15),
       which cover q = 0 to 3; ``whole_cycle_delay`` at codes 0 to 3 and 12; their mismatch
       rows.
   * - 16
     - A generator with every function of the plan needs about 700 transistors.
     - medium
     - Fewer transistors than the first cut's 760 as the target.
     - Transistor count in doc/design_notes.md; the rebuilt generator has 966, so the target is
       still open (listed in signoff/pending).
   * - 17
     - Under mismatch the first cut lost its output in two of five samples at tt, from a runt
       resample pulse.
     - high
     - No node depends on a race or on the operating point; the lo bench runs with mismatch.
     - ``lo`` rows ``lo_slots_mismatch``, ``lo_peak_mismatch`` and ``lo_window_margin_mismatch``
       (five samples at tt and ss_cold) and the three mismatch rows of the specification.
   * - 18
     - The load on a quarter pulse depended on the codes, so antenna A lost 1.8 dB when B shared
       its quarter.
     - medium
     - Rotators made of gates, whose inputs load every phase equally in every select state.
     - ``lo`` rows ``lo_edge_spread`` and ``lo_code_shift`` at the code pairs (0, 12) and (6, 11).
   * - 19
     - The locked corners missed slow process at 1.62 V and 85 C. There the extracted slice had a
       bandwidth of 46.8 MHz, a mixer time constant of 165.6 ps and a resampler of 62.6 ohm, and
       the output pole fell to 84 MHz.
     - high
     - A fourth locked corner, ss_hot. The sampler's time-constant and resampler rows keep their
       limits at the other corners and get rows of their own at ss_hot from its loss table.
     - Every row at ss_hot in the sign-off run; ``sampler`` rows ``sampler_mixer_tau_hot`` and
       ``sampler_resample_ron_hot``; ``amp`` at ss_hot.
   * - 20
     - No power margin: 12.93 mW at tt against 13 mW, the generator 9.35 mW of it.
     - high
     - Less switched capacitance in the generator, measured group by group.
     - ``power`` at tt; the generator's own ``lo.power_mw`` at tt (row ``lo_gen_power``); the
       margin column of the results table.
   * - 21
     - The drawn array coupled each hold node to its res node by about 3 fF across the open
       resample switch, which raised the whole-cycle error at code 12 from about 11 ps to 156 ps.
     - medium
     - Each hold node is coupled by an equal wiring capacitance to the opposite side's res node,
       so res_p and res_n take the same charge from any hold change. In the extracted netlist a
       hold node couples to its own side's res node by 3.10 fF (antenna A) or 2.72 fF (antenna
       B) and to the opposite one by 3.11 to 3.12 fF or 2.68 fF, so the uncancelled difference
       is -0.02 to -0.01 fF for A and +0.04 fF for B. The whole-cycle error at code 12 fell from
       156 ps to 8.5 ps (timing deck at ss_cold, 25 ps step).
     - ``whole_cycle_delay`` and its mismatch row on the extracted array, at every corner.
   * - 22
     - The resample pulse overlaps its neighbours at 0.8 V at three of the four corners.
     - medium
     - Not fixed. The rebuilt resample phases (plain gates on four equal phase taps) moved the
       guard from -16.2, -13.2, +27.4 and -23.9 ps to -9.3, +22.8, +30.0 and -22.6 ps at tt,
       ss_cold, ss_hot and ff_hot. The interlock of finding 24 was tried as the sixth attempt
       and not kept, so the row stays pending with its figures.
     - ``lo_resample_guard`` at every corner and in the mismatch samples (pending).
   * - 23
     - The first revised generator budget (7.0 mW) could not be met, and wider switches would
       have taken the slice to about 13.5 mW.
     - high
     - The budget is set from the switched capacitance of each group. Bandwidth at ss_hot was won
       from the output pole and the layout, with no switch widened.
     - ``power`` at tt; the table of power by group in doc/design_notes.md.
   * - 24
     - An interlock built as a separate sensing path would move the resample start by about five
       stages, and at ff_hot the overlap is at the resample's end.
     - high
     - Built as the sixth guard attempt, in the resample driver's last stage: two PMOS in series
       with the pull-up and two NMOS to vss, gated by branch k's negative-pulse switch-gate nets,
       with equal dummy loads on the positive ones. It held the start (+56 ps at tt) but three
       PMOS in series starved the resample pulse (59 % of vdd at ss_hot with 48 um devices), and
       the end half could not be fed from the 1.1 um pulse gates without a fourth stage. Not
       kept; doc/design_notes.md gives its table.
     - ``lo_resample_guard`` (pending); ``lo_peak`` at every corner.
   * - 25
     - The CI budget was based on a run alone; loaded, four corners, the model and the faults
       bring CI to 68 to 77 minutes on 8 cores.
     - medium
     - Budget in loaded job-minutes. The slice decks run at 15 ps, which removed the 25 ps
       step's integration bumps at no extra cost, so combine, steer and timing run 70 ns and
       alias and bw 90 ns instead of 120; the generator has 756 transistors instead of 966. CI
       took 90.0 minutes (672 job-minutes) against 112.5 minutes (867) before, still over
       the plan's 60.
     - CI time and job-minutes per bench in the README; known-answer tests of the fit windows.
   * - 26
     - Restoring the named items does not bring ss_hot to 50 MHz; about 0.48 dB at 50 MHz was not
       assigned to any block.
     - high
     - The loss at 50 MHz was measured stage by stage at ss_hot. The unassigned part is mixer
       memory (0.89 dB against the 0.4 dB budget, set by the drivers' edges more than by the
       switch) and the amplifier stage in the slice (0.56 dB where its AC bandwidth predicts
       0.24 dB). The 0.1 pF behind the output resistor was dropped and the resistor shortened.
     - ``bw`` at every corner; ``amp`` and ``stability`` at ss_hot and ff_hot.
   * - 27
     - The slice decks' 25 ps step is not converged for absolute amplitudes.
     - medium
     - A convergence table at 25, 10 and 5 ps showed single integration bumps of the 25 ps step.
       The slice decks now run at 15 ps, which costs the same as 25 ps, and agreed with 5 ps
       within 0.11 ps in both timing figures and 2 % in amplitude (timing deck, tt, code 12).
     - The time-step tables in doc/design_notes.md.
   * - 28
     - Waking from power-down through the sequencer at tt, the output common mode stands at about
       1.62 V while cnt_rst_n is low, which cuts off the NMOS out_en clamp, so the difference
       reached -24 mV between the release and out_en.
     - medium
     - A PMOS beside the clamp's NMOS (-8 mV there now). The common-mode excursion itself is not
       fixed yet.
     - ``wake`` at every corner through d_cosim; pending key ``output_cm_in_reset``.
   * - 29
     - The model's absolute conversion gain of A+B differs from the transistors' by +1.19 dB at
       tt, +1.09 dB at ss_cold, +0.93 dB at ss_hot and +1.46 dB at ff_hot (CI run at commit
       13a4715, transistor deck at 15 ps; -0.22 to +0.99 dB at the former 25 ps step), while the
       two combining gains agree within 0.021 dB.
     - low
     - Not traced. The model leaves out charge injection, resample settling and the switches'
       resistance during the pulse edges (doc/model.md). Row model_agreement judges the combining
       gain, as it is written, and the bench prints both conversion gains beside it.
     - ``model`` at every corner.

What the layout changed
-----------------------

The drawn sampler_array was checked against the same rows. The schematic figures come from the CI
run at commit 3e6c5c3 and the extracted ones from the CI run at commit ed34b0c, whose netlists
also differ by the release flop of finding 15 and the source followers cut to 36 uA. The last
column says which of those changes moved the figure, as far as it was traced in
doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Row (worst corner)
     - Schematic
     - Extracted
     - Traced to
   * - combining_gain
     - 5.981 dB
     - 5.824 dB
     - extracted wiring (5.84 and 5.92 dB at tt and ss_cold before the follower change)
   * - whole_cycle_delay
     - 59.6 ps
     - 155.6 ps
     - about 3 fF of wiring across each open resample switch
   * - bandwidth
     - 57.7 MHz
     - 52.4 MHz
     - coupling and grounded wiring of the hold and gate nets, spread over several parts
   * - alias_rejection
     - 37.2 dB
     - 39.3 dB
     - not traced
   * - sampler_mixer_tau
     - 136.4 ps
     - 145.8 ps
     - hold-node wiring of 50 to 69 fF against the 20 fF estimate
   * - active_power
     - 12.96 mW
     - 12.925 mW
     - gate wiring added about 0.09 mW, the follower cut removed about 0.13 mW
   * - amp_bandwidth
     - 229.8 MHz
     - 208.6 MHz
     - the follower cut (the amplifier is not drawn)
