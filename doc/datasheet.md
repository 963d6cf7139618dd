# JulDelaySampler datasheet

JulDelaySampler is the receive slice of a true-time-delay beamformer for a 1 GHz carrier in
SKY130. It samples two antennas with passive mixers, delays each antenna by 0 to 12 quarter
cycles of the carrier (0 to 3 ns at 1 GHz), adds the two at baseband and hands a differential
baseband signal to the next stage. The delay is made by choosing which carrier cycle and which
quarter each antenna's sampling pulse falls in, so it is a true time delay and the beam does not
squint with the baseband offset. Only the I path is built. Between bursts the slice sleeps and
wakes in under 200 ns under the control of its own sequencer. While it sleeps the analog supply
vdd draws under 2 uA, and the sequencer, which keeps running on its 125 MHz clock, draws another
70 to 94 uA from the digital supply vddd (see Supply domains).

## Block diagram

```
                  code_a, code_b (captured while cnt_rst_n is low)
                         │
 clk_i, clk_q ──► lo_gen: phase rotators, window rings, 16 antenna and 4 resample pulses
                         │ lo_ap/an0..3, lo_bp/bn0..3, rs0..3
                         ▼
 rfa_p/n ──► mixers A ──► C_H (A) ─┐    branch k = 0..3, one carrier cycle apart
                                   ├─► resampler ──► C_R ──► follower ──► C_S ─┐
 rfb_p/n ──► mixers B ──► C_H (B) ─┘                                          ▼
                                                     sum_amp: OTA, C_F, CMFB ──► out_p/n
 bias_gen: constant-gm reference, mirrors, output common-mode reference
 sequencer (vddd, clk_ctl): wake ──► bias_en, clk_en, cnt_rst_n, out_en, ready
```

Each antenna's mixer closes for a positive pulse and, half a cycle later, a negative pulse, each
a quarter of a cycle wide, once in every four carrier cycles. Branch k then shares both antennas'
hold capacitors with its resampling capacitor C_R in the last quarter of cycle k + 3, so C_R holds
the sum of the two antennas at their chosen delays. A source follower copies each C_R onto a
summing capacitor of the amplifier, and the output is the moving sum of the last four branch
samples. That moving sum has nulls at fc/4, fc/2 and 3fc/4, which removes the aliases of the
skipped pulses.

## Ports

| Port | Direction | Domain | Level | Description |
|---|---|---|---|---|
| vdd, vss | supply | analog | 1.62 V to 1.98 V | slice supply |
| rfa_p, rfa_n, rfb_p, rfb_n | input | analog | 0.45 V common mode | antenna inputs from 50 ohm sources, DC-coupled from the driver |
| clk_ip, clk_in, clk_qp, clk_qn | input | analog | rail to rail | quadrature clocks at fc through 50 ohm, edges of about 40 ps (10 to 90 %) |
| code_a0..3, code_b0..3 | input | analog | CMOS, vdd | delay of each antenna in quarter cycles, 0 to 12; 13 to 15 read as 12 |
| bias_en, clk_en, cnt_rst_n, out_en | input | from vddd | CMOS | wake-up controls from the sequencer |
| out_p, out_n | output | analog | common mode 0.55 vdd | baseband output, each loaded by 0.5 pF |
| clk_ctl | input | digital | CMOS, vddd | 125 MHz control clock of the sequencer |
| wake, rst_n | input | digital | CMOS, vddd | asynchronous wake request and reset of the sequencer |
| ready | output | digital | CMOS, vddd | high while the output is enabled |

## Supply domains

The analog blocks (sampler_array, lo_gen, sum_amp, bias_gen) run from vdd. The sequencer is
synthesised logic on sky130_fd_sc_hd in the digital domain vddd and drives the four controls at
vddd levels. With bias_en and clk_en low, the LO generator sits behind its hvt header and the
bias and the amplifier are off.

The sequencer does not sleep with the slice. Every one of its registers is clocked from clk_ctl
in every state, OFF included, because the wake synchroniser must keep sampling the request. vddd
therefore carries the clock power of the twelve registers and of the clock tree that the flow
built for them (a root clkbuf_8, two leaf clkbuf_8 and a fourth as a balancing load), and its
current hardly depends on the state.

| Supply current | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vdd, slice in power-down (row power_down_current) | not run | not run | not run | 0.36 uA |
| vddd, sequencer in OFF, clk_ctl running | 79.5 uA | 70.1 uA | 71.4 uA | 93.8 uA |
| vddd, sequencer in ON | 78.4 uA | 69.1 uA | 70.4 uA | 92.4 uA |
| vddd, sequencer in OFF, clk_ctl stopped | 4.4 nA | 3.7 nA | 5.5 nA | 15.7 nA |

The vdd figure is the pd bench of the CI run at commit 13a4715, at the one corner that the
specification names, with sampler_array extracted and the other blocks as schematics. That bench
holds bias_en, clk_en, cnt_rst_n and out_en low from sources and runs the carrier clocks into
their first gates. No sequencer is in it, so the specification's power-down row is judged on vdd
alone. The vddd figures come from `make -j4 seq_supply` at commit bc07926. It takes the routed
sequencer of `make seq_flow`, extracts it with Magic (devices and wiring capacitance, no
resistance) and simulates it at transistor level with clk_ctl at 125 MHz with 100 ps edges and
20 fF on each output. Each figure is the mean over twelve cycles (OFF), four cycles (ON) or 40 ns
(clock stopped).

The other benches tie vddd to vdd at every corner, and the wake bench runs the sequencer as RTL
through d_cosim, which draws no supply current. A chip that feeds vdd and vddd from one supply
therefore sees the sum of the vdd and vddd rows while the slice sleeps, about 94 uA at ff_hot
rather than 2 uA. Where the chip can stop clk_ctl between bursts, vddd falls to leakage, but a
wake request is then taken only once clk_ctl runs again. The wake-up time of the results table is
measured from the request with clk_ctl running, so it then counts from the clock's restart.

## Timing

**Clocks.** clk_qp rises a quarter cycle after clk_ip, and clk_in and clk_qn are the complements.
Quarter q of a carrier cycle is the overlap of phase q and phase q - 1 (I./Q, Q.I, /I.Q, /Q./I).
A code c = 4m + q fires an antenna's positive pulse in quarter q of cycle k + m of branch k's
frame. Antenna B at code 7 with its signal arriving 1.75 ns after antenna A's is therefore sampled
at the same signal phase as antenna A at code 0.

**Wake-up.** On a wake request the sequencer raises bias_en and clk_en with cnt_rst_n low, waits
N_BIAS = 5 cycles of clk_ctl (40 ns), releases cnt_rst_n, waits N_SETTLE = 3 cycles (24 ns), and
raises out_en and ready. The wake request passes a two-flop synchroniser first, so bias_en
rises two to three cycles (16 to 24 ns) after it.
Dropping wake or asserting rst_n steps back down in the reverse order, one output a cycle.

| Step | Signal | Time after bias_en rises |
|---|---|---|
| bias and clocks on, counter held | bias_en, clk_en high; cnt_rst_n low | 0 |
| counter released | cnt_rst_n high | 40 ns |
| output released | out_en, ready high | 64 ns |

**Codes against cnt_rst_n.** The LO generator takes the codes while cnt_rst_n is low and holds
them until the next reset. Set both codes before the wake request and keep them until the slice is
powered down again. A new code takes effect at the next wake. The generator resynchronises
cnt_rst_n to clk_i, so the counter always leaves reset in state 0 and branch k fires in cycle k of
each four-cycle frame. In the wake bench the sequencer's edges cross mid-supply a quarter past
whole nanoseconds, half a cycle of fc from clk_q falling, where the generator's first release flop
samples cnt_rst_n. The other benches release cnt_rst_n at 3 ns.

**Output.** While out_en is low, a switch of about 1 kohm (an NMOS and a PMOS) across out_p and
out_n holds the difference near zero. Behind the two 1.65 kohm output resistors it still passes
about a quarter of the signal between the release of cnt_rst_n and out_en (8 mV at tt in the wake
plot). The output common mode is 0.55 vdd (about 0.99 V at 1.8 V) once the slice runs. From
power-down it stands near 1.6 V while cnt_rst_n is low, although the CMFB plates are preset in
reset, and comes within 50 mV of its final level 7 ns (ff_hot) to 49 ns (ss_hot) after the
release (wake runs of the CI run at commit e4ba28b), then drifts by a few tens of millivolts over
the next 200 ns. This is an open item of the design; the wake-up time includes it. With 10 mV per side on antenna A alone at fc + 10 MHz the differential output
is about 14 mV at tt (the timing deck at code 12 with the extracted array, run at a 5 ps step for
the design notes, section Time step). The swing and linearity at larger inputs are not
characterised by any row.

## Results

The table is written by `make summary` from the last whole `signoff run`, like the one in the
README. Every slice figure comes from the slice with sampler_array extracted from its layout
(capacitance only) and the other blocks as schematics. The model row compares the real-number
model with that netlist, and the sequencer rows come from Icarus and from the routed sequencer.
The noise figure is an estimate from .noise through the static path of one branch, because
ngspice has no periodic noise analysis.

<!-- results: begin -->
<!-- Generated by `make summary` from build/signoff/delay_sampler; edit scripts/results_summary.tcl, not this table. -->

Commit 13a4715, run verdict: SIGNOFF OPEN delay_sampler (lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults pass)

| Row | Figure | Limit | Worst | Where | Margin | Unit | Status |
|---|---|---|---|---|---|---|---|
| combining_gain | combine.gain_db | at least 5 | 6.003 | ss_hot | 20.1 % | dB | met |
| function_typical | steer.gain_db | at least 5 | 6.013 | tt | 20.3 % | dB | met |
| function_corners | steer.gain_db | at least 5 | 6.008 | ss_cold | 20.2 % | dB | met |
| timing_error | timing.error_ps | at most 20 | 1.115 | ss_hot code=3 | 94.4 % | ps | met |
| timing_error_mismatch | timing.error_ps | at most 20 | 11.953 | ss_cold code=1 sample 3 | 40.2 % | ps | met |
| whole_cycle_delay | timing.group_error_ps | at most 250 | 16.623 | ss_hot code=2 | 93.4 % | ps | met |
| whole_cycle_delay_mismatch | timing.group_error_ps | at most 250 | 78.776 | ss_cold code=2 sample 2 | 68.5 % | ps | met |
| alias_rejection | alias.rejection_db | at least 26 | 34.723 | ff_hot | 33.5 % | dB | met |
| alias_rejection_mismatch | alias.rejection_db | at least 26 | 31.938 | ss_cold sample 4 | 22.8 % | dB | met |
| bandwidth | bw.bw_mhz | at least 50 | 51.67 | ss_hot | 3.3 % | MHz | met |
| wake_up | wake.wake_ns | at most 200 | 140 | ss_hot | 30.0 % | ns | met |
| power_down_current | pd.idd_ua | at most 2 | 0.36444 | ff_hot | 81.8 % | uA | met |
| active_power | power.power_mw | at most 13 | 10.762 | tt | 17.2 % | mW | met |
| noise_figure | noise.nf_db | at most 20 | 33.602 | ff_hot | -68.0 % | dB | missed (stretch) |
| amp_stability | stability.pm_deg | at least 60 | 100.93 | tt | 68.2 % | deg | met |
| cmfb_stability | stability.cm_pm_deg | at least 45 | 75.812 | ss_cold | 68.5 % | deg | met |
| bias_startup | startup.iref_ua | at least 5 | 13.695 | ss_cold | 173.9 % | uA | met |
| model_agreement | model.gain_error_db | at most 0.5 | 0.021 | ss_hot | 95.8 % | dB | met |
| sequencer_bench | seq_test.failures | at most 0 | 0 | tt | n/a, limit 0 |  | met |
| sequencer_reset | seq_test.unknown_outputs | at most 0 | 0 | tt | n/a, limit 0 |  | met |
| sequencer_setup_slack | seq_flow.setup_slack_ns | at least 0 | 1.778 | tt | n/a, limit 0 | ns | met |
| sequencer_hold_slack | seq_flow.hold_slack_ns | at least 0 | 0.156 | tt | n/a, limit 0 | ns | met |
| sequencer_route | seq_flow.violations | at most 0 | 0 | tt | n/a, limit 0 |  | met |
| lo_window_margin | lo.margin_ps | at least 100 | 231.43 | ss_cold | 131.4 % | ps | met |
| lo_window_order | lo.order_ps | at least 0 | 121.95 | ff_hot | n/a, limit 0 | ps | met |
| lo_peak | lo.peak_pct | at least 90 | 99.62 | ss_hot | 10.7 % | % | met |
| lo_edge_spread | lo.edge_spread_ps | at most 4 | 1.6 | tt | 60.0 % | ps | met |
| lo_code_shift | lo.code_shift_ps | at most 3 | 0.41 | ss_hot | 86.3 % | ps | met |
| lo_gen_power | lo.power_mw | at most 9.2 | 7.1951 | tt | 21.8 % | mW | met |
| lo_resample_guard | lo.guard_ps | at least 20 | -22.56 | ff_hot | -212.8 % | ps | pending: -9.3 ps at tt and -22.6 ps at ff_hot, +22.8 ps at ss_cold and +30.0 ps at ss_hot (lo bench, `signoff sim` with the 756-transistor generator, sampler_array extracted): at tt the resample pulse overlaps the end of a code-12 negative pulse at 0.8 V, at ff_hot the start of a code-0 positive pulse; six attempts recorded in doc/design_notes.md, the sixth the interlock of the plan, which held the start but starved the resample pulse (59 % of vdd at ss_hot) and was not kept |
| lo_slots | lo.slot_errors | at most 0 | 0 | tt | n/a, limit 0 |  | met |
| lo_slots_mismatch | lo.slot_errors | at most 0 | 0 | tt sample 1 | n/a, limit 0 |  | met |
| lo_peak_mismatch | lo.peak_pct | at least 90 | 97.12 | ss_cold sample 3 | 7.9 % | % | met |
| lo_window_margin_mismatch | lo.margin_ps | at least 100 | 214.27 | ss_cold sample 3 | 114.3 % | ps | met |
| sampler_memory | sampler.memory | at most 0.06 | 0.049427 | ss_hot | 17.6 % |  | met |
| sampler_mixer_tau | sampler.mixer_tau_ps | at most 150 | 148.35 | ss_cold | 1.1 % | ps | met |
| sampler_mixer_tau_hot | sampler.mixer_tau_ps | at most 175 | 168.47 | ss_hot | 3.7 % | ps | met |
| sampler_resample_ron | sampler.ron_rs_ohm | at most 55 | 48.466 | ss_cold | 11.9 % | Ohm | met |
| sampler_resample_ron_hot | sampler.ron_rs_ohm | at most 66 | 62.453 | ss_hot | 5.4 % | Ohm | met |
| amp_highpass | amp.hp_khz | at most 1000 | 706.38 | ff_hot | 29.4 % | kHz | met |
| amp_bandwidth | amp.bw_mhz | at least 200 | 211.88 | ss_cold | 5.9 % | MHz | met |
| moving_sum_output | steer.amp_a_mv | at least 5 | 13.377 | ff_hot | 167.5 % | mV | met |

These locked rows lie less than 5 % inside their limits at their worst corners. bandwidth is 3.3 % inside its limit at ss_hot (51.67 MHz at ss_hot in the CI run at commit 13a4715 against 55.63 MHz at commit e4ba28b (61.81 against 64.40 MHz at ss_cold, tt unchanged); the drop came with the 756-transistor generator and the 15 ps step together and has not been separated). noise_figure misses its limit by 68.0 % at ff_hot (a stretch row that gates nothing: an estimate from .noise through the static path of one branch, about 33 dB against 20 dB, and not worked on in this design round).

Drawn block sampler_array, from `signoff run signoff/sampler_array.toml` at the same commit: SIGNOFF PASS, area 39088 um2, extracted wiring capacitance 1502 fF.

| Row | Figure | Worst, extracted | Where |
|---|---|---|---|
| sampler_memory | sampler.memory | 0.049427 | ss_hot |
| sampler_mixer_tau | sampler.mixer_tau_ps | 148.35 | ss_cold |
| sampler_mixer_tau_hot | sampler.mixer_tau_ps | 168.47 | ss_hot |
| sampler_resample_ron | sampler.ron_rs_ohm | 48.466 | ss_cold |
| sampler_resample_ron_hot | sampler.ron_rs_ohm | 62.453 | ss_hot |
<!-- results: end -->

## Plots

The plots come from the waveforms and logs of the same signoff run (`make datasheet`), except the
beam pattern, which comes from the real-number model (`make array`).

![Combining gain against code](plot_combining_gain.png)

![Baseband response](plot_baseband_response.png)

![Timing error against code](plot_timing_error.png)

![Wake-up](plot_wake.png)

![Beam pattern of the eight-element array](beam_pattern.png)

![sampler_array layout](layout_sampler_array.png)

![Routed sequencer](sequencer_layout.png)
