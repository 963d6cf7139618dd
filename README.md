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

Every figure comes from schematic netlists (no layout is drawn yet) in one whole
`signoff run signoff/delay_sampler.toml`, with the corners of the locked limits. The table is
written by `make summary` from the spec/values.csv, table.md and report.json that the run
leaves, and is never typed in. A row that is not met stands in signoff/pending with its reason;
doc/design_notes.md records the attempts.

<!-- results: begin -->
<!-- results: end -->

Blank cells are corners that a row does not name. The noise figure is a stretch row, estimated
from .noise through the static path of one branch.

### Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

The mismatch rows run five fixed-seed samples at ss_cold; the LO generator's own mismatch rows
run five at tt and five at ss_cold. `make crossed` runs each block's shortest bench at the
crossed corners (slow and cold with low passives, fast and hot at 1.62 V with high passives, sf
and fs, typical at 1.62 V and 85 C, typical at 1.98 V and -40 C) and writes
doc/crossed_corners.md, failures included.

### Simulation time

Wall time of the design runs made with `signoff sim`, one bench at one corner, with four to six
other single-threaded runs side by side on 8 cores, so each is longer than the same run alone.

| Bench | Transients | tt | ss_cold |
|---|---|---|---|
| steer | 3 x 120 ns | 16.1 min | 16 min |
| lo | 3 x 30 ns | about 7 min | about 7 min |
| power | 1 x 60 ns | about 3 min | |
| amp, stability, startup, sampler | block runs | under 1 min | under 1 min |

## Tools

The project needs ngspice 45, the sky130A PDK under PDK_ROOT, tclsh 8.6 with tcllib, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every miss is on the list in signoff/pending.

```
make bench BENCH=amp CORNER=tt   # one bench at one corner, here the summing amplifier (about 15 s)
make unit                        # the measurement tests (tests/run.tcl, about 70 s)
make                             # the whole slice at the typical corner (bench steer)
make test                        # make unit, then signoff run on every configuration in signoff/
make summary                     # the README's results table from the last signoff run
make crossed                     # block benches at the crossed corners, into doc/crossed_corners.md
```

The first example prints the amplifier's figures (gain_db, bw_mhz, hp_khz, power_mw,
idd_off_ua) and one line per row, such as "row amp_bandwidth, met on the schematic". `make`
takes about 16 minutes and prints steer.gain_db and the three fitted amplitudes. `make test` takes
about 70 minutes on 8 cores and ends with the verdict line.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sampler_array | circuits/sampler_array.sp | 2 x 4 commutating NMOS mixers onto 16 hold capacitors C_H (1 pF), 16 resampler switches, 8 resampling capacitors C_R (62.5 fF) to vss |
| lo_gen | circuits/lo_gen.sp | clock input gates with enable, four phase buffers with early and late taps, a two-stage AOI22 phase rotator per antenna, code capture and clamp, release synchroniser, two-bit Johnson window rings, 16 antenna and 4 resample pulse gates with drivers, CMFB phases, amplifier reset, hvt power header and power-down clamps |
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

### LO generator

The four clock phases (I, Q, /I, /Q) are buffered at full width. Each antenna turns them with a
two-stage AOI22 rotator set by code bits 1 and 0, so its starting phase S (phase q), ending phase
E (phase q - 1) and their complements reach the pulse gates through the same two stages for
every code. A positive pulse is S and E and the window of its branch, a negative pulse the
complements and the window, each formed only in its last gate. A two-bit Johnson ring per
antenna steps on E and holds the window of the negative pulses; a second register takes the
ring's next state when E falls and holds the window of the positive pulses, so every window
changes three quarters of a cycle before the pulse it gates. The resample pulse is /Q from the
late taps and /I from the early taps, through a copy of the rotator path with its select tied,
so it sits in the third quarter narrowed by one stage at each end.

Codes are captured while cnt_rst_n is low. While cnt_rst_n is low and clk_en is high, every mixer
and resampler switch is closed, C_F is shorted and the CMFB capacitors are preset, so the slice
wakes from a known state however long it slept. The wake-up order is bias_en and clk_en, then
cnt_rst_n after the bias has settled, then out_en. The LO generator resynchronises cnt_rst_n to
clk_i, so branch k always fires in cycle k of the frame. With clk_en low every clock stops at its
first gate and every switch is open.

