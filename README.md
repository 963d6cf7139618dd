# JulDelaySampler

JulDelaySampler is a two-antenna true-time-delay receiver slice for the SKY130 analog library at a
1 GHz carrier. It adds two antenna signals coherently at relative delays of zero to three carrier
cycles in quarter-cycle steps, and sleeps between bursts. Each antenna is sampled by a passive
mixer driven by a pulse-skipped LO (a positive and a negative pulse, each a quarter cycle wide and
half a cycle apart, repeated every four cycles). Four polyphase branches run one carrier cycle
apart, so that tones near multiples of fc/4 do not alias. The delayed resampling follows the
summation of the two antennas, and a summing amplifier adds the four branches. Only the I path is
built. The technique follows *A 0.6-4.0 GHz RF-Resampling Beamforming Receiver with
Frequency-Scaling True-Time-Delays up to Three Carrier Cycles* (IEEE Solid-State Circuits Letters,
2020), section II.A.

```
 rfa_p/n ──► mixers A ──► C_H (A) ─┐                 branch k = 0..3, one carrier cycle apart
                                   ├─ resampler ──► C_R ──► follower ──► C_S ─┐
 rfb_p/n ──► mixers B ──► C_H (B) ─┘  (P3, cycle k+3)                         │
                                                                   summing node ├─► OTA, C_F ──► out_p/n
 clk_i, clk_q ──► lo_gen: quarter pulses, Johnson counter, windows,           │
                  code decode, 16 antenna and 4 resample drivers      CMFB ◄──┘
 bias_gen: constant-gm reference, mirrors, output common-mode reference
```

## Results

Every figure below comes from schematic netlists (no layout is drawn yet), from one whole
`signoff run signoff/delay_sampler.toml` made by `.ci/run` in a fresh clone on 2026-12-19, with
the corners of the locked limits. The slice works at tt and ff_hot. At ss_cold the LO
generator's quarter pulses collapse, so no switch is driven and every slice row gives no figure
there (doc/design_notes.md has the cause); signoff/pending lists each open row.

| Row | Limit | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| function_typical, steer.gain_db | at least 5.0 dB | 5.96 | | |
| function_corners, steer.gain_db | at least 5.0 dB | 5.96 | 6.01 | no tone |
| combining_gain, combine.gain_db | at least 5.0 dB | 6.01 | 6.02 | no tone |
| moving_sum_output, steer.amp_a_mv | at least 5 mV | 17.8 | 14.7 | no tone |
| timing_error, timing.error_ps, worst of codes 0, 1, 2, 3, 12 | at most 20 ps | 2.7 | 0.8 | no tone |
| whole_cycle_delay, timing.group_error_ps, worst of the same | at most 250 ps | 22.2 | 1.5 | no tone |
| alias_rejection, alias.rejection_db | at least 26 dB | 27.5 | 32.3 | no tone |
| bandwidth, bw.bw_mhz | at least 50 MHz | beyond 90 | beyond 90 | no tone |
| wake_up, wake.wake_ns (bench sources, no sequencer) | at most 200 ns | 182 | 130 | no tone |
| active_power, power.power_mw | at most 13 mW | 11.27 | | |
| power_down_current, pd.idd_ua | at most 2 uA | | 14.2 | |
| amp_stability, stability.pm_deg | at least 60 deg | 91.5 | 92.7 | 91.4 |
| cmfb_stability, stability.cm_pm_deg | at least 45 deg | 89.5 | 92.8 | 83.1 |
| bias_startup, startup.iref_ua | at least 5 uA | 20.5 | 29.2 | 13.6 |
| amp_bandwidth, amp.bw_mhz | at least 200 MHz | 250 | 266 | 206 |
| amp_highpass, amp.hp_khz | at most 1000 kHz | 573 | 705 | 475 |
| sampler_memory, sampler.memory | at most 0.06 | 0.051 | 0.052 | 0.051 |
| sampler_mixer_tau, sampler.mixer_tau_ps | at most 150 ps | 105 | 91 | 136 |
| sampler_resample_ron, sampler.ron_rs_ohm | at most 55 ohm | 35.3 | 32.9 | 48.6 |
| lo_window_margin, lo.margin_ps | at least 100 ps | 130 | 246 | no pulses |
| lo_resample_guard, lo.guard_ps | at least 20 ps | 31.5 | 28.1 | no pulses |
| noise_figure (stretch, estimate), noise.nf_db | at most 20 dB | 32.3 | 33.6 | 31.3 |

The mismatch rows (timing, whole-cycle delay and alias, five fixed-seed samples at ss_cold) give
no figure, as ss_cold does. Blank cells are corners that the row does not name. The model and the
sequencer rows are not built yet.

### Simulation time

Wall time of each run in that `signoff run`, eight single-threaded ngspice runs side by side on
8 cores; a whole-slice transient of 120 ns takes 4 to 5 minutes there, over the plan's budget of
2 CPU minutes. The whole run took 64 minutes.

| Bench | transients | tt | ss_cold |
|---|---|---|---|
| combine, steer | 3 x 120 ns | 920 s, 859 s | 724 s, 722 s |
| timing (each code) | 2 x 120 ns | 571 to 638 s | 495 to 545 s |
| alias, bw | 1 x 120 ns | 295 s, 278 s | 248 s, 229 s |
| wake | 1 x 260 ns | 539 s | 440 s |
| power | 1 x 60 ns | 164 s | |
| lo | 1 x 30 ns | 120 s | 112 s |
| amp, sampler, stability, startup, noise | block runs | under 20 s | under 20 s |

## Tools

The project needs ngspice 45, the sky130A PDK under PDK_ROOT, tclsh 8.6 and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every miss is on the list in signoff/pending.

```
make          # checks the tools and runs the whole slice at the typical corner (bench steer)
make test     # measurement tests (tests/run.tcl), then signoff run on every configuration in signoff/
make bench BENCH=timing CORNER=ss_cold   # one bench at one corner
```

The LO generator's netlist is generated: edit scripts/gen_lo_gen.py and run
`python3 scripts/gen_lo_gen.py` from the project root.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sampler_array | circuits/sampler_array.sp | 2 x 4 commutating NMOS mixers onto 16 hold capacitors C_H (1 pF), 16 resampler switches, 8 resampling capacitors C_R (62.5 fF) to vss |
| lo_gen | circuits/lo_gen.sp | clock input gates with enable, quarter pulses P0 to P3, Johnson counter behind a reset synchroniser, window latches, code capture and clamp, 16 antenna and 4 resample drivers, CMFB phases, reset controls |
| sum_amp | circuits/sum_amp.sp | eight PMOS source followers onto summing capacitors C_S, fully differential folded-cascode OTA with C_F and DC feedback, switched-capacitor CMFB with preset, output clamp, power-down |
| bias_gen | circuits/bias_gen.sp | constant-gm reference with start-up and enable, mirrors, output common-mode reference |
| delay_slice | circuits/delay_slice.sp | top cell that only wires the four blocks |

## Ports of delay_slice

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 V to 1.98 V |
| rfa_p, rfa_n, rfb_p, rfb_n | input | antenna inputs from 50 ohm sources, common mode 0.45 V from the driver |
| clk_ip, clk_in, clk_qp, clk_qn | input | quadrature clocks at fc, rail to rail, through 50 ohm |
| code_a0..3, code_b0..3 | input | delay of each antenna in quarter cycles, 0 to 12 (13 to 15 read as 12), captured while cnt_rst_n is low |
| bias_en, clk_en, cnt_rst_n, out_en | input | wake-up controls, raised in this order |
| out_p, out_n | output | baseband output, 0.5 pF load each, held at common mode while out_en is low |

## Operation

A delay code c = 4m + q fires an antenna's positive pulse in quarter q of carrier cycle k + m of
branch k's frame, and its negative pulse two quarters later. Antenna B at code 7 with its signal
arriving 1.75 ns after antenna A's is therefore sampled at the same signal phase as A at code 0.
Branch k resamples both antennas in the last quarter of cycle k + 3, after the latest pulse of
code 12 and before the earliest pulse of the next frame. Resampling shares the charge of both
antennas' 1 pF hold capacitors with the branch's 62.5 fF C_R, so C_R holds the average of the two
antennas. A PMOS source follower reads each C_R and drives a summing capacitor that stays on the
amplifier's summing node, so the output is the moving sum of the last four branch samples. That
moving sum places nulls at fc/4, fc/2 and 3fc/4, which cancels the aliases of the skipped pulses.

Codes are captured while cnt_rst_n is low. While cnt_rst_n is low and clk_en is high, every mixer
and resampler switch is closed, C_F is shorted and the CMFB capacitors are preset, so the slice
wakes from a known state however long it slept. The wake-up order is bias_en and clk_en, then
cnt_rst_n after the bias has settled, then out_en. The LO generator resynchronises cnt_rst_n to
clk_i, so branch k always fires in cycle k of the frame. With clk_en low every clock stops at its
first gate and every switch is open.

