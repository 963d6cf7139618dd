# Slice model

The slice model (model/delay_slice_model.sv) is a timed real-number SystemVerilog description of
the slice for Icarus (`iverilog -g2012`). It follows the circuit one charge step at a time, with
every number taken from block runs of the transistor netlists at one corner. We use it for the
records that are too long for ngspice, such as the array sweep below, and as the slice in the
sequencer's logic bench.

## Operation

Each clk_i rising edge starts a carrier cycle. In cycle k of the four-cycle frame the model
fires branch k's positive antenna pulses at quarter c of the cycle (c being each antenna's code),
the negative pulses two quarters later, and the resample of that branch in quarter 3 of cycle
k + 3. A code c = 4m + q moves the pulse into cycle k + m. Every pulse starts at its nominal
quarter plus the delay that the LO generator showed at that corner, and lasts the width that it
showed there, both taken at mid-supply on the switch gates of the loaded generator.

While an antenna switch is on, the differential hold voltage of that antenna relaxes towards the
commutated antenna voltage (plus during the positive pulse, minus during the negative one):

    v_H <- v_rf + (v_H - v_rf) exp(-dt / tau_mix)

where tau_mix is the mixer time constant (50 ohm source, switch and C_H). The input is read in
substeps of at most 10 ps at their midpoints. At the resample, both hold capacitors share their
charge with C_R, and all three are left at the shared voltage:

    v_R <- (1 - m)/2 (v_HA + v_HB) + m v_R

with m = C_R/(2 C_H + C_R), the memory that the sampler bench measures. The hold capacitors then
start the next frame from v_R, which gives the mixer memory. The summing amplifier adds the four
C_R voltages through the follower gain and C_S/C_F, so the output before its poles is

    out = sign * (C_S/C_F) * g_sf * (v_R0 + v_R1 + v_R2 + v_R3)

which is the moving sum of the architecture. This staircase passes the high-pass of C_F's DC
feedback, the closed-loop pole of the amplifier and the output pole, each of first order.

| Port | Direction | Description |
|---|---|---|
| rfa, rfb | input, real | antenna A and B, differential volts (p minus n) |
| clk_i | input | I clock at fc, its rising edge begins quarter 0 |
| code_a, code_b [3:0] | input | delay in quarter cycles, captured while cnt_rst_n is low, 13 to 15 clamped to 12 |
| bias_en, clk_en, cnt_rst_n | input | no pulse fires while any is low, and the model's states are cleared while bias_en or cnt_rst_n is low |
| out_en | input | out is held at 0 while it is low |
| out | output, real | differential baseband output (out_p minus out_n), volts |

After cnt_rst_n rises, the counter leaves reset in state 0 on the next clk_i rising edge, so
branch k fires in cycle k of each frame. The module parameter STEP_PS (10 ps) sets the longest
integration step. The array demo uses 25 ps, which moves the combining gain by about 0.03 dB.

## Parameters

The parameters are localparams in model_params.svh, which each module includes and which is found
through iverilog's -I. measure/model_params.tcl writes it into the run folder of the `model` bench
at that bench's corner. model/params_tt.svh is the set from a tt run of that bench, committed for
the logic bench and the array demo; `make model` copies it to build/model/model_params.svh and
runs the combine stimulus on it.

| Parameter | Block run | Measured as |
|---|---|---|
| DELAY_*_PS, WIDTH_*_PS | model/lo_pulses.sp (lo_gen with sampler_array as its load, codes 0 and 12, 20 ns) | start of each of the 16 antenna and 4 resample pulses from its nominal quarter, and its width, at vdd/2, mean over the pulses after 10 ns |
| MIXER_TAU_PS | benches/sampler.sp | mean of the 10 to 90 % step response on branches 1 and 3, over 2.2 |
| MEMORY | benches/sampler.sp | share of the old C_R voltage left after one resample |
| FOLLOWER_GAIN, AMP_GAIN, AMP_SIGN | model/amp_ac.sp (sum_amp and bias_gen, AC from branch 0) | follower and closed-loop gain at 10 MHz from the res nodes, sign from the phase |
| AMP_BW_MHZ, HIGHPASS_KHZ | model/amp_ac.sp | -3 dB points of the closed loop at the OTA output |
| OUTPUT_POLE_MHZ | model/amp_ac.sp | pole that gives the output port's extra loss at 50 MHz |

RESAMPLE_RON_OHM is written for reference and not used by the model.

## The model bench

The `model` command bench (measure/model_bench.tcl) runs at each corner. It runs the three block
decks through signoff's corner header and netlist, writes model_params.svh, runs the model in
Icarus with the stimulus of the combine deck (A and B together, A alone and B alone, code_a 0,
code_b 12, B skewed 3 ns, 10 mV per side at fc + 10 MHz), runs benches/combine.sp on the
transistors, and fits both outputs with measure/post.tcl. It prints gain_error_db, the absolute
difference of the two combining gains, which the specification's model_agreement row holds, and
beside it both combining gains, both conversion gains of A+B (output over one antenna's 20 mV
differential input) and the single-antenna amplitudes.

| Corner | gain_error_db | Model combining gain | Transistor combining gain | Model conversion gain | Transistor conversion gain |
|---|---|---|---|---|---|
| tt | 0.025 dB | 5.994 dB | 6.019 dB | 3.99 dB | 3.50 dB |
| ss_cold | 0.003 dB | 5.935 dB | 5.938 dB | 4.26 dB | 4.48 dB |

These come from `signoff sim signoff/delay_sampler.toml model --corner CORNER --samples 0` at
commit b821a51, with sampler_array extracted and the other blocks as schematics. Each run took
about 21 minutes of wall time with the machine loaded, of which the block runs took 2 minutes and
the transistor combine deck 19. ss_hot and ff_hot have not been run yet.

Note that these runs used the transistor deck at its former 25 ps step, at which absolute output
amplitudes read about 6 % (0.5 dB) high (Design notes, Time step). The deck now runs at 15 ps,
which agreed with a 5 ps run within 2 % in amplitude on the timing deck at tt. The combining gains
are ratios within one run and carry little of that error.

## What the model leaves out

The absolute conversion gain agrees less well than the combining gain. At tt the model reads
0.49 dB above the transistor deck, which itself reads about 0.5 dB high, and at ss_cold 0.22 dB
below it. We have not traced this yet. The pulse edges and the resample settling below are the
first suspects.

- Charge injection and clock feedthrough of the switches, so the model has no offsets and no
  signal-dependent injection.
- The settling of the resample (about 35 to 50 ohm against C_H, a few per cent of the difference
  between the two antennas' hold voltages left after 225 ps). Charge is shared completely.
- The switches' resistance during the pulse edges. A pulse is on from its rising to its falling
  crossing of vdd/2 and off otherwise.
- Noise, mismatch between branches beyond the pulse times, and the hold-to-res coupling across
  the open resample switch.
- The code dependence of the pulse delays. Pulse times come from one code pair (A at 0, B at 12),
  and other codes shift them by whole quarters.
- The real LO generator's resynchronisation latency after cnt_rst_n rises, the wake-up of the bias
  and the common mode, and power.

## Array demo

`make -j3 array` drives four slice models as an eight-element half-wavelength array. Slice s takes
elements 2s and 2s + 1 as antennas A and B at codes 2s and 2s + 1, so element n is delayed by n
quarter cycles (up to 1.75 cycles) and the beam points to 30 degrees. A plane wave from the
arrival angle reaches element n later by n sin(angle)/(2 fc), carrier and envelope alike. Each
angle starts from reset, settles for 30 ns and fits the summed output's tone over 100 ns (500 ns
at 1 MHz), with the DC feedback's decay after reset as a third fitted term. The sweep runs from
-90 to 90 degrees in 2 degree steps at offsets of 1, 10, 20, 30, 40 and 50 MHz, writes
build/array/pattern.txt and draws doc/beam_pattern.png with model/beam_pattern.gp.

With the tt parameters the beam points to 30.0 degrees at every offset:

| Offset | Beam direction | Peak output |
|---|---|---|
| 1 MHz | 30.03 degrees | 110.9 mV |
| 10 MHz | 30.03 degrees | 126.4 mV |
| 20 MHz | 30.03 degrees | 123.8 mV |
| 30 MHz | 30.03 degrees | 119.6 mV |
| 40 MHz | 30.03 degrees | 114.1 mV |
| 50 MHz | 30.03 degrees | 107.6 mV |

The direction is the sweep's largest output refined by a parabola through its neighbours, and it
does not move with the offset, which is what a true-time delay should give. An LO phase shifter set
for 30 degrees at fc would point to asin(0.5 fc/(fc + 50 MHz)), 28.4 degrees, at 50 MHz. The nulls
and side lobes do move with the offset, since the element spacing is half a wavelength only at fc,
and the 1 MHz peak is 1.1 dB down on the 10 MHz one because of the DC feedback's high-pass. The
peak falls by 1.4 dB from 10 to 50 MHz, from the moving sum, the mixer and the amplifier's poles.
The six sweeps take about 11 minutes with `make -j3 array` on a loaded machine.

![Beam pattern](beam_pattern.png)
