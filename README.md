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
 clk_i, clk_q ──► lo_gen: phase rotators, window rings, 16 antenna    │
                  and 4 resample pulse gates and drivers              CMFB ◄──┘
 bias_gen: constant-gm reference, mirrors, output common-mode reference
```

## Results

The table below is written by `make summary` from the spec/values.csv, table.md and report.json
that a whole `signoff run signoff/delay_sampler.toml` leaves, and is never typed in. It names the
commit of its run. In that run the drawn sampler_array is simulated as extracted from its layout
(capacitance only) and the other blocks as schematics. The Margin column, where the table has one,
gives how far the worst figure lies inside its limit in percent of the limit, and the paragraph
under it names the locked rows less than 5 % inside, with their reasons from signoff/margins. A
row that is not met stands in signoff/pending with its reason, and doc/design_notes.md records the
attempts. At the decks' 25 ps step the whole-cycle figures carry about 10 ps and
moving_sum_output reads about 6 % high (doc/design_notes.md, section Time step).

The table below still comes from the CI run at commit ed34b0c, on three corners and before the
slow-hot work. Since then the ss_hot corner was added, the output pole raised, the hold-to-res
coupling cancelled in the layout and the LO generator's power cut. The figures of the current
netlists from single-bench runs are in the next section; the table is regenerated from the next
whole run.

### Figures of the current netlists

Each figure comes from `signoff sim` of one bench at one corner at commit 5b66b04 (the slice
decks with the drawn array extracted, the other blocks as schematics; the sampler bench on the
extracted array alone). These are single runs, not a sign-off.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| bandwidth | at least 50 MHz | 83.3 | 64.5 | 55.6 | 90.0 |
| active_power | at most 13 mW | 12.32 | | | |
| lo_gen_power (project) | at most 9.2 mW | 8.75 | | | |
| alias_rejection | at least 26 dB | | 38.2 | 39.2 (1) | 37.8 (1) |
| alias_rejection_mismatch | at least 26 dB | | 37.9 (worst of 5) | | |
| lo_peak | at least 90 % | 101.8 | 101.1 | 96.2 | 101.1 |
| lo_peak_mismatch | at least 90 % | 101.7 | 98.4 | | |
| lo_resample_guard (pending) | at least 20 ps | -16.2 | -13.2 | 27.4 | -23.9 |
| sampler_mixer_tau, _hot (project) | at most 150 ps, 175 ps at ss_hot | 113.3 | 148.4 | 168.5 | 96.9 |
| sampler_resample_ron, _hot (project) | at most 55 ohm, 66 ohm at ss_hot | 35.0 | 48.5 | 62.5 | 32.6 |
| amp_bandwidth (project) | at least 200 MHz | 281.0 | 212.1 | 214.0 | 333.6 |
| amp_stability | at least 60 deg | 100.9 | 102.4 | 103.7 | 106.3 |
| cmfb_stability | at least 45 deg | 96.4 | 75.9 | 88.6 | 106.3 |
| whole_cycle_delay, code 12 | at most 250 ps | | 8.5 (2) | | |
| combining_gain (3) | at least 5 dB | 6.019 | 5.984 | 6.002 | 5.989 |
| function_corners, steer (3) | at least 5 dB | 6.010 | 6.035 | 6.011 | 6.007 |
| moving_sum_output (3) | at least 5 mV | 15.07 | 14.98 | 16.24 | 15.69 |
| timing_error, worst of codes 0, 1, 2, 3, 12 (3) | at most 20 ps | 1.49 | 1.98 | 1.31 | 1.94 |
| whole_cycle_delay, worst of the codes (3) | at most 250 ps | 21.0 | 12.4 | 19.3 | 35.9 |
| timing_error_mismatch, worst of 20 samples (3) | at most 20 ps | | 11.1 | | |
| whole_cycle_delay_mismatch, worst of 20 samples (3) | at most 250 ps | | 50.1 | | |

(1) At commit 469d4b7, before the generator's power cut. (2) At commit 54e7e55, before the
generator's power cut; it was 155.6 ps in the CI run at commit ed34b0c. The amp, stability and
sampler runs were made at commits 469d4b7 and 54e7e55, and sum_amp, bias_gen and the drawn
sampler_array have not changed since. (3) From the CI run at commit 6d21a10, whose netlists are
those of commit 5b66b04, read from its run folders while it was still running: the mismatch rows
cover codes 0, 1, 2 and 3 (20 of their 25 samples), without code 12.

<!-- results: begin -->
<!-- Generated by `make summary` from build/signoff/delay_sampler and build/signoff/sampler_array of the CI run at that commit, and build/signoff/delay_sampler of the CI run at commit 3e6c5c3; edit scripts/results_summary.tcl, not this table. -->

Commit ed34b0c, run verdict: SIGNOFF OPEN delay_sampler (lock pass, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults n/a)

Worst and Where come from that run, with every drawn block extracted. The schematic columns come from the run at commit 3e6c5c3, on schematic netlists only.

| Row | Figure | Limit | Worst | Where | Schematic worst | Schematic where | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| combining_gain | combine.gain_db | at least 5 | 5.824 | ff_hot | 5.981 | tt | dB | met |
| function_typical | steer.gain_db | at least 5 | 5.925 | tt | 5.999 | tt | dB | met |
| function_corners | steer.gain_db | at least 5 | 5.899 | ff_hot | 5.977 | ff_hot | dB | met |
| timing_error | timing.error_ps | at most 20 | 2.24 | ss_cold code=2 | 3.783 | ss_cold code=2 | ps | met |
| timing_error_mismatch | timing.error_ps | at most 20 | 9.942 | ss_cold code=3 sample 5 | 12.219 | ss_cold code=3 sample 3 | ps | met |
| whole_cycle_delay | timing.group_error_ps | at most 250 | 155.59 | ss_cold code=12 | 59.617 | tt code=12 | ps | met |
| whole_cycle_delay_mismatch | timing.group_error_ps | at most 250 | 157.84 | ss_cold code=12 sample 2 | 2996.5 | ss_cold code=12 sample 1 | ps | met |
| alias_rejection | alias.rejection_db | at least 26 | 39.348 | ff_hot | 37.23 | tt | dB | met |
| alias_rejection_mismatch | alias.rejection_db | at least 26 | 37.21 | ss_cold sample 3 | 30.287 | ss_cold sample 3 | dB | met |
| bandwidth | bw.bw_mhz | at least 50 | 52.43 | ss_cold | 57.74 | ss_cold | MHz | met |
| wake_up | wake.wake_ns | at most 200 | 137 | ss_cold | 137 | ss_cold | ns | met |
| power_down_current | pd.idd_ua | at most 2 | 0.35211 | ff_hot | 0.3513 | ff_hot | uA | met |
| active_power | power.power_mw | at most 13 | 12.925 | tt | 12.96 | tt | mW | met |
| noise_figure | noise.nf_db | at most 20 | 33.654 | ff_hot | 33.603 | ff_hot | dB | missed (stretch) |
| amp_stability | stability.pm_deg | at least 60 | 98.452 | tt | 100.54 | tt | deg | met |
| cmfb_stability | stability.cm_pm_deg | at least 45 | 73.218 | ss_cold | 72.929 | ss_cold | deg | met |
| bias_startup | startup.iref_ua | at least 5 | 13.695 | ss_cold | 13.695 | ss_cold | uA | met |
| model_agreement | model.gain_error_db | at most 0.5 |  |  |  |  | dB | pending: not built yet: the real-number model and its command bench come later |
| sequencer_bench | seq_test.failures | at most 0 |  |  |  |  |  | pending: not built yet: the wake-up sequencer and its self-checking bench come later |
| sequencer_reset | seq_test.unknown_outputs | at most 0 |  |  |  |  |  | pending: not built yet: the wake-up sequencer and its Icarus reset test come later |
| sequencer_setup_slack | seq_flow.setup_slack_ns | at least 0 |  |  |  |  | ns | pending: not built yet: the sequencer's flow script comes later |
| sequencer_hold_slack | seq_flow.hold_slack_ns | at least 0 |  |  |  |  | ns | pending: not built yet: the sequencer's flow script comes later |
| sequencer_route | seq_flow.violations | at most 0 |  |  |  |  |  | pending: not built yet: the sequencer's flow script comes later |
| lo_window_margin | lo.margin_ps | at least 100 | 431.46 | ss_cold | 432.59 | ss_cold | ps | met |
| lo_window_order | lo.order_ps | at least 0 | 81.58 | ff_hot | 81.62 | ff_hot | ps | met |
| lo_peak | lo.peak_pct | at least 90 | 98.13 | ss_cold | 100.41 | ss_cold | % | met |
| lo_edge_spread | lo.edge_spread_ps | at most 4 | 2.86 | ss_cold | 2.8 | ss_cold | ps | met |
| lo_code_shift | lo.code_shift_ps | at most 3 | 0.9 | ss_cold | 0.87 | ss_cold | ps | met |
| lo_resample_guard | lo.guard_ps | at least 20 | -23.35 | ff_hot | -23.4 | ff_hot | ps | pending: -10.2 ps at tt, -9.0 ps at ss_cold and -23.4 ps at ff_hot (CI run at commit ed34b0c, sampler_array extracted; -6.0, -6.3 and -23.4 ps on the schematic at commit 3e6c5c3): the resample pulse overlaps the end of a code-12 negative pulse or the start of a code-0 positive pulse at 0.8 V, both antenna pulses being wider than a quarter there; five attempts recorded in doc/design_notes.md |
| lo_slots | lo.slot_errors | at most 0 | 0 | tt | 0 | tt |  | met |
| lo_slots_mismatch | lo.slot_errors | at most 0 | 0 | tt sample 1 | 77 | ss_cold sample 1 |  | met |
| lo_peak_mismatch | lo.peak_pct | at least 90 | 95.08 | ss_cold sample 4 | 98.9 | ss_cold sample 2 | % | met |
| lo_window_margin_mismatch | lo.margin_ps | at least 100 | 419.25 | ss_cold sample 3 | 413.15 | ss_cold sample 3 | ps | met |
| sampler_memory | sampler.memory | at most 0.06 | 0.045427 | ss_cold | 0.051768 | ff_hot |  | met |
| sampler_mixer_tau | sampler.mixer_tau_ps | at most 150 | 145.8 | ss_cold | 136.37 | ss_cold | ps | met |
| sampler_resample_ron | sampler.ron_rs_ohm | at most 55 | 48.608 | ss_cold | 48.619 | ss_cold | Ohm | met |
| amp_highpass | amp.hp_khz | at most 1000 | 705.8 | ff_hot | 705.93 | ff_hot | kHz | met |
| amp_bandwidth | amp.bw_mhz | at least 200 | 208.62 | ss_cold | 229.84 | ss_cold | MHz | met |
| moving_sum_output | steer.amp_a_mv | at least 5 | 15.023 | ss_cold | 14.497 | ff_hot | mV | met |

Drawn block sampler_array, from `signoff run signoff/sampler_array.toml` at the same commit: SIGNOFF PASS, area 39088 um2, extracted wiring capacitance 1250 fF.

| Row | Figure | Worst, extracted | Where |
|---|---|---|---|
| sampler_memory | sampler.memory | 0.045427 | ss_cold |
| sampler_mixer_tau | sampler.mixer_tau_ps | 145.8 | ss_cold |
| sampler_resample_ron | sampler.ron_rs_ohm | 48.608 | ss_cold |
<!-- results: end -->

Blank cells are corners that a row does not name. The noise figure is a stretch row, estimated
from .noise through the static path of one branch.

### Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

Cold is the slow corner for the thresholds and the logic, hot for the switches, the poly resistors
and the mobility, so the slow process is taken at both ends. The mismatch rows run five fixed-seed samples at ss_cold; the LO generator's own mismatch rows
run five at tt and five at ss_cold. `make crossed` runs each block's shortest bench at the
crossed corners (slow and cold with low passives, fast and hot at 1.62 V with high passives, sf
and fs, typical at 1.62 V and 85 C, typical at 1.98 V and -40 C) and writes
doc/crossed_corners.md, failures included.

### Simulation time

Wall time of each run in the `signoff run` behind the table above, with eight single-threaded
ngspice runs side by side on 8 cores, so each is longer than the same run alone. The whole CI run
took 54 minutes (3186 s of spec checks for the slice, then 31 s for sampler_array's own
configuration). A 120 ns whole-slice transient takes about 3 to 5 minutes there. The alias deck
at tt of that run (one 120 ns transient, array extracted), rerun alone on the machine with one
thread and `rusage all`, took 95.6 s of analysis time and 124 s elapsed, 35 s of it reading and
expanding the netlist, against the plan's budget of 150 CPU seconds. An earlier measurement of the
same deck at commit 6c2170d, made while eight other runs shared the machine, read 205 s.

| Bench | Transients | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| combine | 3 x 120 ns | 10.0 min | 9.0 min | 10.1 min |
| steer | 3 x 120 ns | 10.4 min | 9.2 min | 10.3 min |
| timing (each code) | 2 x 120 ns | 6.5 to 6.9 min | 5.2 to 6.2 min | 5.5 to 6.4 min |
| alias | 1 x 120 ns | 3.6 min | 2.6 to 3.4 min | 3.0 min |
| bw | 1 x 120 ns | 3.9 min | 3.5 min | 4.0 min |
| wake | 1 x 300 ns | 9.1 min | 7.9 min | 9.1 min |
| lo | 3 x 30 ns | 4.0 to 4.7 min | 3.8 to 4.6 min | 5.0 min |
| power, pd | 1 x 60 ns, 1 x 40 ns | 2.4 min | | 1.2 min |
| amp, sampler, stability, startup, noise | block runs | under 1 min | under 1 min | under 1 min |

## Tools

The project needs ngspice 45, the sky130A PDK under PDK_ROOT, tclsh 8.6 with tcllib, Magic 8.3
for the layout, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list in
signoff/pending.

```
make bench BENCH=amp CORNER=tt   # one bench at one corner, here the summing amplifier (about 15 s)
make unit                        # the measurement tests (tests/run.tcl, about 70 s)
make layout                      # the sampler_array layout into build/layout (a few seconds)
make                             # the whole slice at the typical corner (bench steer)
make test                        # make unit and make layout, then signoff run on every configuration in signoff/
make summary                     # the README's results table from the last signoff runs (SCHEMATIC_BUILD=DIR SCHEMATIC_COMMIT=HASH for the schematic columns)
make crossed                     # block benches at the crossed corners, into doc/crossed_corners.md
```

The first example prints the amplifier's figures (gain_db, bw_mhz, hp_khz, power_mw,
idd_off_ua) and one line per row, such as "row amp_bandwidth, met on the schematic". `make`
takes about 10 minutes and prints steer.gain_db and the three fitted amplitudes. `make test` takes
about 60 minutes on 8 cores and ends with the verdict line.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sampler_array | circuits/sampler_array.sp, layout/sampler_array.tcl | 2 x 4 commutating NMOS mixers onto 16 hold capacitors C_H (1 pF), 16 resampler switches, 8 resampling capacitors C_R (62.5 fF) to vss |
| lo_gen | circuits/lo_gen.sp | clock input gates with enable, four phase buffers with early and late taps, a two-stage multiplexer phase rotator per antenna, code capture and clamp, release synchroniser and hand-off, two-bit Johnson window rings, 16 antenna and 4 resample pulse gates with drivers, CMFB phases, amplifier reset, hvt power header and power-down clamps |
| sum_amp | circuits/sum_amp.sp | eight PMOS source followers onto summing capacitors C_S, fully differential folded-cascode OTA with C_F and DC feedback, switched-capacitor CMFB with preset, output clamp, power-down |
| bias_gen | circuits/bias_gen.sp | constant-gm reference with start-up and enable, mirrors, output common-mode reference |
| delay_slice | circuits/delay_slice.sp | top cell that only wires the four blocks |

## Layout of sampler_array

sampler_array is the one drawn block. layout/sampler_array.tcl places the kit's own nfet and MIM
generators in Magic and wires them, and `make layout` writes build/layout/sampler_array.gds.
`signoff run signoff/sampler_array.toml` checks that GDS on its own: DRC with the kit's KLayout
deck and Magic's full rules, LVS against circuits/sampler_array.sp, extraction, and the three
sampler rows on the extracted netlist at tt, ss_cold and ff_hot.

![sampler_array layout](doc/layout_sampler_array.png)

Each C_H is 16 unit capacitors of 5.44 um square (62.5 fF), and each C_R is one unit. A C_H
takes eight units in a column of the lower block and eight in the opposite column of the upper
block, so every C_H is point-symmetric about the array centre and all sixteen share one centroid.
A channel across the middle joins the two halves. The C_R sit in the row above the bottom ring,
res_p of each branch mirrored onto res_n about the axis. A ring of dummy units with both plates on
vss surrounds the array, and two more dummy rows line the channel.

The switch row below holds eight switch pairs, one for each branch and side. The p side is on
the left, and the n side is its mirror image on the right. Within each pair, antenna B's three
switches are the mirror image of antenna A's. We mirror the sides rather than the antennas about
the axis because any difference between the loads of res_p and res_n turns the resampler's
charge injection (about 0.25 V on each side) into a differential offset (doc/design_notes.md).

Each open resample switch couples its hold node to its res node by about 3 fF through the
switch's own drain and source strips, which fed part of every new hold sample onto C_R ahead of
its resample. We cancel it rather than fight it: each n-side hold wire runs down beside its column
to a metal4 plate in the p-side switch pair of its branch, under a metal5 flag on the res_p riser,
and the n side mirrors this. Each res node then sees the same coupling from both sides' hold nodes
(within 0.05 fF in the extracted netlist), so a hold change moves res_p and res_n alike. The
plates add about 18 to 20 fF to each hold node and 7.6 fF to each res node.

| Port | Layer | Where |
|---|---|---|
| rfa_p, rfa_n, rfb_p, rfb_n | met3 | bottom edge, left of the gate ports |
| lo_ap0..3, lo_an0..3, lo_bp0..3, lo_bn0..3, rs0..3 | met3 | bottom edge, under the p-side switch pairs |
| res_p0..3, res_n0..3 | met5 | on each C_R wire, just above its switch pair |
| vss | met4 | bar along the top of the array |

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

### LO generator

The four clock phases (I, Q, /I, /Q) are buffered at full width. Each antenna turns them with a
two-stage rotator of inverting multiplexers set by code bits 1 and 0, so its starting phase S
(phase q), ending phase E (phase q - 1) and their complements reach the pulse gates through the
same two gates, in the same transistor positions, for every code. The first stage's multiplexers
have their enables next to the output, so the idle phase never reaches it. A positive pulse is S and E and the window of its branch, a negative pulse the
complements and the window, each formed only in its last gate. A two-bit Johnson ring per
antenna steps on E and holds the window of the negative pulses; a second register takes the
ring's next state when E falls and holds the window of the positive pulses, so every window
changes three quarters of a cycle before the pulse it gates. The resample pulse is /Q one
inverter late and /I from the phase buffers, through a copy of the rotator path with its select
tied, so it sits in the last quarter, narrowed by one inverter at its start. Its ring is clocked
by a copy of /I from that path.

Codes are captured while cnt_rst_n is low. While cnt_rst_n is low and clk_en is high, every mixer
and resampler switch is closed, C_F is shorted and the CMFB capacitors are preset, so the slice
wakes from a known state however long it slept. The wake-up order is bias_en and clk_en, then
cnt_rst_n after the bias has settled, then out_en. The LO generator resynchronises cnt_rst_n to
the clocks (a first flop on /Q, a synchroniser on /I, a hand-off on I half a cycle later; each
ring takes whichever of the last two lies a third of a cycle or more from its own clock edge), so
branch k always fires in cycle k of the frame. With clk_en low every clock stops at its
first gate and every switch is open.

