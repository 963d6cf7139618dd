# Design notes

Design failures met while building the slice, each with its cause and its fix. Figures come from
schematic runs at the corner named.

## Signal path

**The resampled charge never reached C_F.** Working the plan's switching through by hand showed
that a capacitor whose hold-side plate floats moves no charge when its other plate changes node.
A switch that returns that plate to V_CMI instead makes the amplifier an integrator. We keep C_R's
second plate on vss and read it with a PMOS source follower per branch and side, which drives a
summing capacitor that stays on the summing node (design review, finding 9).

## sampler_array

**Memory read 0.12 in the first bench.** The bench put different hold voltages on the p and n
sides, so the resampler's signal-dependent charge injection showed up as memory. The bench now
gives both sides the same hold voltages, and only the old C_R voltage differs between them.

**Resampler on resistance read 81 ohm at ss_cold.** The floating hold nodes start near 0.3 V from
the leakage operating point, and the measurement ran before they settled. The gates and the test
current of that branch are now on from the operating point, so the drop is a DC figure (48.6 ohm).

**Memory just over 0.06 at ss_cold with C_H of 12 units.** Junction, wire and injection terms add
about 0.01 to the plain capacitance ratio. C_H is now 16 units of 62.5 fF, which gives 0.051 at
every corner.

**Res nodes sit about 0.25 V below the hold nodes.** Turning off the 32 um resampler switches with
50 ps edges injects channel charge onto the 62.5 fF C_R, so the res nodes settle near 0.14 to
0.21 V between resamples. Nothing in the array can remove it without complementary gates, a
larger C_R or smaller switches, so the summing amplifier's PMOS followers are biased to accept
inputs from 0.1 V up.

## lo_gen

**Asynchronous-clear flop released nothing.** The first flop with asynchronous clear had its
output polarity inverted, so the synchroniser never released. It was rebuilt with a NAND in the
master and a NOR in the slave.

**Clock input gates made 250 ps edges.** A NOR2 with the inverted enable was too slow and the
quarter pulses collapsed. Each clock now enters a NAND2 with clk_en followed by an inverter.

**Window latches caught the new counter value.** With slow clocks, the low-phase latches took the
new state as they closed, which moved every window by half a cycle. The flops now run on an
earlier tap of the clock chain than the latches, and the high-phase latches take their input from
a low-phase latch.

**Pulses widened by about 50 ps.** Unbalanced stages between the clock and the quarter gates
stretched the pulses. The stages were resized to balance them.

**An all-hvt rewrite was too slow.** A leaner generator was tried with every PMOS hvt (a
standard-Vt PMOS at l = 0.15 leaks 52 nA/um at ff_hot, an hvt one 0.07 nA/um). With minimum
latches and OAI windows driving estimated wire loads, the window path from the clock took about
1.0 ns at tt against 0.55 ns for the pulse path, so the windows opened on top of the pulses they
gate. It was set aside; the window path must track the pulse path within 0.1 to 0.4 ns at every
corner, which needs the window latches sized like the pulse gates.

**Bandwidth of 34 MHz at tt, from runt resample pulses.** With the sampler array as the real
load (71 fF on each antenna line, 146 fF on each resample line), the resample pulses peaked at
1.2 V and the antenna pulses at 1.5 V. The resampler switches never turned fully on, so each C_R
kept about 0.3 of its previous sample, which put a pole near 30 MHz into the baseband. With ideal
gate pulses the same sampler and amplifier reach -0.26 dB at 50 MHz. The antenna drivers were
enlarged (5/14 um), and the resample pulse is now narrowed once in a shared gate and buffered, so
each branch has a two-input gate and a 10/28 um driver. Two shared inverters were added to each
antenna pulse path to keep the guard against the resample pulse. At tt the antenna pulses now
reach 1.80 V and the resample pulses 1.56 V.

**Resample start guard traded against its width.** Four inverters of start delay gave a 49 ps
guard but only a 1.37 V resample pulse, and a long-channel inverter gave 1.17 V. A minimum
inverter driving a large one gives a 32 ps guard with a 1.56 V pulse at tt.

**Power-down current of 11.7 uA at ff_hot.** It comes from the standard-Vt PMOS of the gates
that stay biased in power-down (52 nA/um each at ff_hot). It is still open; hvt or stacked
devices in those gates are the fix.

**No pulses at ss_cold.** In the whole-slice runs at ss_cold the combined output is a few uV.
The LO bench at ss_cold shows why: the quarter-pulse gate p0_n falls only to 0.21 V within its
250 ps pulse, the select tree's output only to 0.5 V, and nothing downstream switches. The pulse
path was sized at tt, where each stage still completes inside a quarter cycle. It is open; the
fix is to size the clock buffers, the quarter gates and the select trees for full swing at
ss_cold, and to re-balance the resample guard at ff_hot afterwards.

Two changes were tried on a scratch copy of the generator at ss_cold with the LO bench, and
neither was kept. Doubling the clock buffers, the quarter gates and the select trees brought the
antenna pulses back (1.56 V peaks, 1.69 V at the select output), but the resample pulse then
vanished, because its start delay (a minimum inverter into a large one) grows with the corner
faster than the quarter lasts. Adding two more inverters to each antenna path and a standard
start delay gave a 0.84 V resample runt, a window margin of 0 ps and 115 pulses out of their
slots at ss_cold: the window latches no longer track the pulse path there either. The next
design must take the windows and the resample edges from the quarter-pulse timing itself, not
from delay chains and clock-edge latches whose delay scales differently.

## Measurement

**A dead slice read as a perfect one.** With no LO pulses at ss_cold, both paths of the timing
bench gave the same few uV of output, and the fit returned 0.000 ps of timing error. The
measurement now refuses any fitted tone under 1 mV (a working slice gives 10 to 40 mV), so such a
run gives no figure and its row fails.

## Simulation time

A whole-slice transient of 120 ns takes about 4 to 5 minutes of one core at tt with eight runs
side by side, about 2 s of CPU per simulated ns; a 30 ns run alone measured 58 s of analysis after
20 s of parsing. About 80 % of the time is device evaluation, and the LO generator holds about
760 of the slice's roughly 900 transistors. Loosening reltol to 3e-3 or trtol to 20 saved only
12 %, so the tolerances were kept. Transients were cut from 250 ns to 120 ns (fit window 20 to
120 ns, which changed a combined amplitude by 0.2 % and its phase by 0.5 mrad against a 50 to
150 ns window) and KLU was enabled, which cut the time of a 60 ns run from 131 s to 80 s.
