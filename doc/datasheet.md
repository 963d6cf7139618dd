# JulDelaySampler datasheet

JulDelaySampler is the receive slice of a true-time-delay beamformer for a 1 GHz carrier in
SKY130. It samples two antennas with passive mixers, delays each antenna by 0 to 12 quarter
cycles of the carrier (0 to 3 ns at 1 GHz), adds the two at baseband and hands a differential
baseband signal to the next stage. The delay is made by choosing which carrier cycle and which
quarter each antenna's sampling pulse falls in, so it is a true time delay and the beam does not
squint with the baseband offset. Only the I path is built. Between bursts the slice sleeps at
under 2 uA and wakes in under 200 ns under the control of its own sequencer.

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
vddd levels. The benches tie vddd to vdd at every corner. With bias_en and clk_en low, the LO
generator sits behind its hvt header, the bias and the amplifier are off, and the supply current
is the power-down current of the results table.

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
each four-cycle frame. In the benches cnt_rst_n changes at whole nanoseconds, a quarter cycle or
more away from the edges of the generator's first release flop.

**Output.** While out_en is low, a switch across out_p and out_n holds the differential output at
zero, and the output and every CMFB capacitor plate are preset to their steady-state levels, so
the output common mode does not move when out_en rises. The output common mode is 0.55 vdd (about
0.99 V at 1.8 V). With 10 mV per side on antenna A alone at fc + 10 MHz the differential output
is about 14 mV at tt (the timing deck at code 12 with the extracted array, run at a 5 ps step for
the design notes, section Time step). The swing and linearity at larger inputs are not
characterised by any row.

## Results

The table is written by `make summary` from the last whole `signoff run`, like the one in the
README. Figures marked extracted come from the slice with sampler_array extracted from its layout
and the other blocks as schematics; the model row compares the real-number model with that
netlist; the sequencer rows come from Icarus and from the routed sequencer. The noise figure is an
estimate from .noise through the static path of one branch, because ngspice has no periodic noise
analysis.

<!-- results: begin -->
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
