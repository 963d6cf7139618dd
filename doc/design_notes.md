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

**Memory read 0.19 to 0.24 on the first drawn layout.** The first layout mirrored antenna B's
switches onto antenna A's about the array's axis, so res_p and res_n took different routes and
differed by a few femtofarads in the extracted netlist. The 0.25 V injection step above then
differs between the sides, and the bench reads that offset as memory: in the schematic, 0.1 fF
more on res_p alone moves memory from 0.047 to 0.059 at tt. The n sides of the array and the
switch row are now the mirror image of the p sides, and antenna B is mirrored onto antenna A inside
each branch's switch pair. res_p and res_n extract to the same 11.4 fF, and memory is 0.048 to
0.050 on the extracted netlist.

**Mixer time constant 151 ps at ss_cold on the first drawn layout.** The hold nodes carried 100 to
120 fF of extracted wiring against the 20 fF that the schematic had assumed. Three parts were
large: Magic counts about 2.4 fF of metal4 over metal3 for each unit whose top contact covers the
whole plate, the upper half of each C_H reached the channel by a wire down the full array height,
and the full-length metal1 on the switch fingers coupled the hold fingers to their rf and res
neighbours. The unit's top contact is now a 0.5 um strip, the hold tracks run in a channel across
the middle of the array, and metal1 covers only the part of each finger that its strap needs.
The hold nodes now carry 50 to 69 fF, and the time constant is 145.8 ps at ss_cold on hold_ap1
(147.3 ps in branch 3, whose tracks are the longest).

**Active power over 13 mW with the extracted array.** With the drawn array in the slice, the power
bench read 13.046 mW at tt (`signoff sim`, scratch worktree), against 12.96 mW on the schematic.
The extracted gate wiring of the sixteen mixer lines adds up to 283 fF against the 192 fF that
the schematic had assumed, and the four resample lines to 84 fF against 64 fF. Each gate net runs
from its p-side switch pair to the mirrored n-side one, so branch 3's lines cross the whole array
and carry 22 to 28 fF. At 250 MHz the extra 110 fF costs about 0.09 mW; the release flop added in
the LO generator costs a little more. Gate tracks at twice the pitch cut the mixer lines only
from 283 to 278 fF, because most of each line's capacitance is to the substrate, and were not kept.
The eight source followers of the summing amplifier were cut from 45 to 36 uA (two bias units
instead of two and a half): the power bench then read 12.925 mW at tt, and the amp bench gave a
bandwidth of 208.6 MHz at ss_cold (229.8 MHz before) and 284.6 MHz at tt, so both rows hold, with
little margin on either.

**Whole-cycle error ten times larger with the extracted array.** In the CI run at commit
ed34b0c, with the drawn array, whole_cycle_delay read 143 to 156 ps at code 12 over the corners
and 11 to 17 ps at code 0, growing by about 12 ps for each quarter of code. On the schematic it
was 5 to 60 ps at code 12 and exactly 0 at code 0 (CI run at commit 3e6c5c3), and 10.8 ps at
ss_cold code 12 with the current netlists (`signoff sim --schematic`). The row still holds
(limit 250 ps). The cause was found by running the timing deck of ss_cold, code 12 from that CI
run with classes of coupling capacitance removed from the extracted netlist (plain ngspice,
post.tcl on its outputs): all couplings, 156.0 ps; none of the hold nodes' couplings to other
nets, 10.8 ps; none between hold nodes, 155.3 ps; none between hold and rf nodes, 156.6 ps; none
between hold and res nodes, 17.3 ps. Each hold node couples to its branch's res node by 3.27 fF
(antenna A) or 2.96 fF (antenna B), the same in every branch, so it is the switch pair's own
wiring across the open resample switch: the drain and source local-interconnect and metal1 strips
of its two 16 um fingers. Against the 85 fF on a res node that feeds 3 to 4 % of every new hold
sample onto C_R while the switch is open, ahead of its resample. That part does not carry the
antenna's hold time, so its weight times the code's delay (3 ns at code 12) appears as group
delay error, and the difference between the two antennas' couplings gives the 11 ps at code 0.
About 1.96 fF of each coupling is the switch's own local-interconnect strips across the gate (a
lone 16 um two-finger nfet extracted alone in Magic), so wiring cannot remove it. Anchoring the
resampler's hold metal1 at the bottom of its fingers and the res metal1 at the top cut it to
2.87 and 2.62 fF only. We then cancelled the rest: each hold node now couples to the opposite
side's res node by a wiring plate tuned to the same value (3.10 and 2.72 fF, equal within 0.05 fF
in every branch), so res_p and res_n take the same charge from a hold change. A first try with
the plates over the C_R row, reached by a metal5 hop, added 23 to 29 fF to each hold node, and
flags on the res risers up the column gaps added 5 to 6.5 fF to each res node; both were dropped
for plates inside the switch pairs. The hold nodes grew by 18 to 20 fF, which raised the mixer
time constant at ss_cold from 145.8 to 148.4 ps and the memory from 0.045 to 0.049. The timing
deck at ss_cold, code 12 (`signoff sim`, commit 54e7e55) then read a whole-cycle error of 8.5 ps
against 155.6 ps before.

**Bandwidth at ss_cold lower with the extracted array.** bandwidth read 52.4 MHz at ss_cold in
the CI run at commit ed34b0c (limit 50 MHz), against 57.7 MHz on the schematic at commit 3e6c5c3
and 61.4 MHz on the current schematic (`signoff sim --schematic`; the estimated wire loads are
gone from it). The source followers are not the cause: with them back at 45 uA and the array
extracted, `signoff sim` read 52.6 MHz. The bw deck of that CI run, rerun by plain ngspice
with classes of coupling removed from the extracted netlist, read 52.3 MHz with all of them,
54.9 MHz without the hold-to-res couplings of the entry above, 55.5 MHz without any coupling of
the hold nodes and 58.9 MHz without any coupling at all. The loss is spread over the hold-to-res
feedthrough, the couplings among gate and rf lines, and the grounded wiring of the hold and gate
nets, so no single change brings it back. The row holds with 5 % margin.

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

## sum_amp and bias_gen, second cut

The OTA carries 540 uA in each input device, 750 uA in each PMOS top and 210 uA in each cascode
branch at tt. The output common mode is held by an always-on servo (a degenerated pair comparing
it with vcm and integrating onto the sink gates) beside the C1 coupling and the switched
capacitors, which in reset sample the output common mode and the sink gate voltage and take their
references from those held values afterwards. A 1.9 kohm res_high_po and 0.1 pF to vss behind the
OTA's own outputs give the baseband pole near 140 MHz at tt. The failures met on the way follow.

**The current split did not add up.** The first cut had a 55-unit tail (1100 uA), 48-unit tops and
7-unit sinks, so the tops would have had to give 690 uA for the sinks' 140 uA. The .op showed the
tops at 688 uA with 0.34 V across them (0.24 V needed), and the sinks at 105 uA with their gate 27
mV under `ibias`. Two things hide behind this. The kit bins its models on the finger width, and a 40
um single stripe gives 11 % more current than ten fingers of 4 um, so the 220 um tail ran 3 % above
55 times its 4 um unit diode despite its lower drain voltage. PMOS tops with 0.38 V across them also
give 16 % less than the diode at 0.69 V. Every mirror device is now drawn in fingers of its unit,
and we sized the tops for the current they really give (48 units, 750 uA), which leaves 210 uA in
the cascode branch at tt.

**The output CM needed 100 ns to settle after release.** In reset the outputs were tied to `vcm` and
the sink gates to `ibias`. The OTA's CM current at that gate voltage had to flow through the preset
switches into the `vcm` divider, whose source resistance is 50 kohm. At tt it pulled `vcm` from 0.99
to 0.79 V, so C1 and C2 were preset 200 mV off their steady state, and the switched capacitors then
needed about 100 ns to walk the CM back. No preset to `vcm` can work, because even a few uA of
imbalance moves a 50 kohm node by 100 mV.

**A replica bias did not find the sink gate either.** We first tried a 1/10 replica half circuit to
generate the sink gate voltage for the preset. It missed by 8 to 16 mV over corners because its
narrow devices fell into other model bins, and our estimate of its mismatch (a 6 um input device
against a 20 uA difference current) was about 25 mV, since the cascode current is the small
difference of two large ones. That error came back after release multiplied by the ratio of sink
gate capacitance to C1 (about 3). The servo replaced it, since it finds the sink gate voltage in the
circuit itself.

**C2 presets shorted the outputs.** Separate preset switches on the C2 plates, together with a
running `cm_ph2`, connected both outputs to `vcm` through two switches. They were removed. In the
slice `cm_ph1` stands high through reset and sets C2 anyway.

**The servo disturbed `vcm` when it switched off.** A servo that was only biased in reset released
its gate charge onto `vcm` at release, and the C2 switches carried the 11 to 19 mV bump into the
output CM for 30 ns. It now stays biased.

**Switch charge on the held nodes.** With 1 um switches, a 100 fF hold and an 18 fF C2, the release
step on `cm_ref` (11 mV) and the switches' charge on C2 moved the CM by 10 to 20 mV after release.
Minimum switches, a 200 fF hold and a 32 fF C2 bring this to 1 to 4 mV.

**The servo's offset came back as a drift.** With C2 referenced to `vcm`, the servo's offset (up to
38 mV in mismatch samples, from the two separate tails through its low transconductance) became a 20
ns drift after release. Sampling the actual output CM onto `cm_held` in reset makes C2 agree with
whatever the servo set.

**Reset ending before the bias settles.** The wake sequence gives the bias 40 ns before release. The
first cut's bias took 65 ns at tt and 114 ns at ss_cold to bring `ibias` within 2 %, limited by a 1
uA start-up pull-up and by 20 uA charging about 1 pF on `ibias` and 2 pF on `vbp`. In an
intermediate version the servo was switched off after reset and C2 alone held the CM. The whole
slice's wake bench then read 122 ns at tt, but its output CM sat at 1.62 V for the entire burst and
the tone was compressed to half, because the references had been sampled while the amplifier was
still coming up. That figure measured settling onto a wrong state. Keeping the servo on after reset
removes this failure, and the stronger start-up and the doubled copy bring the bias to 33 ns at tt
and 56 ns at ss_cold.

**The closed-loop bandwidth at ss_cold fell to 198 MHz with the output pole.** Behind the series
resistor, the OTA sees a resistive load above about 100 MHz, which lowers its loop gain there. A 0.2
pF internal capacitor with 1.6 kohm gave 198 MHz at ss_cold. A 0.1 pF capacitor with 1.9 kohm keeps
the pole at 140 MHz at tt (125 MHz at ss_cold, 160 MHz at ff_hot) and gives 230 MHz.

**Rings in the start-up bench's reference current.** The current through `viref` alternates between
23 and 58 uA from one 1 ns step to the next (trapezoidal ringing); only its average is right. The
new `start_ns` is read on the `ibias` node instead.

### Open points

- With the servo on after reset, the output CM is held at `vcm` by the servo and C1, and C2 no
  longer sets any DC level. C2 and its phases now add only the 250 MHz ripple (up to 3.1 mV peak to
  peak at the ports at ff_hot). We kept them because the plan and the LO generator expect the
  switched-capacitor CMFB. Removing them is a decision for the plan.
- The CM loop in reset (servo plus C1 with `cm_ref` attached) is covered by transients only, not by
  a Tian run.
- `start_ns` at ss_cold (56 ns) still exceeds the 40 ns the wake sequence gives the bias, and the
  servo needs about 40 ns more to slew the sink gates up from power-down. The servo recovers a late
  release, but it costs wake-up time (see the wake bench above). Either the sequencer's bias time
  grows to about 100 ns, or the sink gates need a faster start (for example a preset to `ibias`
  while the bias ramps), which we did not get to.
- The wake bench was run at tt only (the slice gives no figure at ss_cold while the LO generator
  fails there).
- The output CM offset under mismatch (19 to 32 mV below `vcm` in five samples) is all of one sign.
  We did not find out why.

## lo_gen, rebuilt from the clock phases

The generator was rewritten by hand on the plan's three rules. Each antenna turns the four
buffered clock phases with a two-stage AOI22 rotator set by its code bits 1 and 0, so its
starting phase S, ending phase E and their complements are full-width phases that reach the
pulse gates through the same two stages for every code. A two-bit Johnson ring per antenna,
clocked by a copy of that antenna's E, gives the cycle window. Notes from the rebuild follow, in
the order they were met. Figures are from the lo bench on schematic netlists.

**First cut under mismatch.** In the lo bench with five mismatch samples at tt, sample 1 of the
first cut read "rs0 never pulses above 0.8 V". Its resample pulse was narrowed by a minimum
inverter's delay and was a 1.56 V runt even at nominal, so a small mismatch removed it. The rebuilt
resample pulse is the overlap of two full-width phases.

**The hvt header failed to load.** One 1200 um hvt PMOS lies outside the kit's model bins, so
ngspice stopped with "could not find a valid modelname". The header is three 400 um devices.

**Windows changed on top of the next pulse.** With one ring per antenna stepping on E, a window
has only the quarter between E rising (the end of the last negative pulse) and S rising (the
start of the next positive pulse) to change in. The ring flop needed 240 to 300 ps at tt, so the
window changed 2.5 ps before the next starting phase; faster two-slave flops, lighter window loads
and ring clocks taken one stage earlier each helped at tt but left 0 to 30 ps at ss_cold, and the
early clocks overloaded the rotators' first stage there (outputs high for only 0.3 ns of each
cycle). The fix was structural: the ring now holds the window of the negative pulses only, and a
second register takes the ring's next state when E falls, right after the last positive pulse,
and holds the window of the positive pulses. Every window then changes three quarters of a cycle
before the pulse it gates (margins of 430 to 610 ps in the runs that could measure them).

**Pulses twice a quarter wide.** 1 um pull-ups in the pulse gates delayed each pulse's end by
about 90 ps, and the taper behind them added the rest, so the switch pulses read 400 to 540 ps
wide. The pulse gates' pull-ups and the drivers' pull-downs were sized up.

**Resample guard.** The resample start runs through the opposite edges of every stage from the
end of a code-12 negative pulse, so the one-stage tap offset of the plan was eaten by the
difference. The attempts are listed below under "Resample guard, attempts".

**Release chain.** The plan hands the release from I to /Q to /I to Q. Working the edges through
showed that a ring whose clock is I or /Q (q = 1 or 0) can take the release from one flop and a
ring on Q or /I (q = 2 or 3) from a second one three quarters of a cycle later, and that the
preset is then branch -m for every q, so it needs no logic on q. A first version synchronised on
I and handed to /Q. It put the rings of q = 1 and 3 a cycle off, because their clocks run about
two stages (250 to 350 ps) behind the phase buffers, so they saw the release on the same edge that
set it. A second version synchronised on /I and handed to Q; it still left the q = 2 ring too
close to its release (see "Code 2 a cycle off" below), and the chain now hands on I. The three flops run from the early taps,
with a dummy flop load on the Q pair, so the phase buffers carry no flop clocks. The lo bench
covers q = 0 to 3 and the clamp with the code pairs (0, 12), (5, 10) and (11, 15).

**Release on a clock edge.** The benches released cnt_rst_n at 3.0 ns, on clk_i's rising edge,
while the first release flop was clocked on I; they moved to 3.45 ns. With the first flop on /Q
they release at 3 ns again, a quarter of a cycle or more from its edges.

**Pins into the gated domain.** A pass gate fed from a code pin would forward-bias its p+ to
n-well junction when vddl is off and power the gated domain from the pin. Every pin enters the
gated domain through a gate input only.

**Power.** With rotators sized for sharp edges at ss_cold the generator drew 10.7 mW at tt, which
with the amplifier's 3.6 mW is over the specification's 13 mW. The pulse gates were made small
(2/3 um inputs) and the rotators sized to them; the generator then drew 9.3 mW and the slice
12.8 mW at tt (power bench).

**Select lines too weak.** At ss_cold the rotator of an antenna with q = 1 lost its duty cycle and
gave no pulses. Its select lines came from minimum latch outputs, and the rotator's switching
inputs coupled onto them. The code latches now drive them with 2 um inverters.

**Dead at ss_cold, three causes.** The generator of the earlier sign-off run worked at tt and
ff_hot but gave no usable pulses at ss_cold (lo bench: "lo_ap0 pulses fewer than twice"; slice
benches: no tone). Three causes were found with a scratch copy and the lo bench at ss_cold:

- The ring clocks came from an AOI22 copy whose rising edge is slow at ss_cold, so the clock pair
  lost its duty cycle (high for 0.3 ns of 1 ns), the positive-window register missed edges and a
  branch's positive pulse moved into the next branch's slot. The rotator gates now have PMOS three
  times the NMOS width (the series PMOS pair is the slow edge at ss_cold).
- The resample ring was clocked from the first rotator stage, one gate ahead of er, so at ss_cold
  it stepped inside the resample window and cut the pulse. It now takes its clock from a lightly
  loaded copy of er and two inverters.
- /Q two inverters late and /I overlapped by only about 120 ps at the ss_cold resample gate, and
  the taper behind it could not pass that: no resample pulse reached 0.8 V. sr is now /Q one
  inverter late, taken as the inverse of Q (lo bench at ss_cold: resample pulses 190 to 200 ps wide
  at 0.8 V, peak 101 %).

**Positive windows a branch off at q = 2, ss_cold.** With the three fixes the code pairs (0, 12)
and (11, 15) were clean at ss_cold, but in (5, 10) antenna B lost lo_bp1 and pulsed lo_bp0 twice a
frame. Its positive-window register sampled ja1_n, the ring flop's second output, which at ss_cold
settled only 150 ps before the register's clock edge (the ring clock was high for 390 ps of the
cycle). The register now samples ja1, one inverter earlier, and its two outputs swap roles.

**Code 2 a cycle off at tt, code 10 a cycle off at ss_cold.** The earlier sign-off run read a
993 ps whole-cycle error at code 2 at tt; at ss_cold the lo bench then put antenna B at code 10 a
whole frame cycle late. Both have q = 2, whose ring took its release from a flop clocked on Q. That
release arrived 0.1 to 0.3 of a cycle before the ring's own clock edge, so the ring took it on that
edge or the next, depending on corner and code. The release now passes a first flop on /Q, is
synchronised on /I (rel_i) and handed on I half a cycle later (rel_h); rings with q = 0 or 1 and
the resample ring take rel_i and rings with q = 2 or 3 take rel_h, each a third of a cycle or more
from its own edges. The first flop moved to the Q pair, so the benches release cnt_rst_n at 3 ns,
a quarter of a cycle or more from its edges (at 3.45 ns it came 150 ps before one).

**Odd codes off the even ones, twice.** The earlier sign-off run read 61 ps at code 1 and 73 ps
at code 3 at tt. The AOI22 first stage passed phase j through its upper PMOS pair for q0 = 0 and
phase j + 1 through its lower pair for q0 = 1. The rotators were rebuilt from inverting
multiplexers (two clocked inverters, data next to the output); at tt the timing bench then read
under 5 ps at every code, but at ss_cold 29 ps at code 1 and 27 ps at code 3. In the first stage the
idle phase lags the selected one for q0 = 0 and leads it for q0 = 1, and with the data transistor
next to the output the idle branch's inner node reached the output at a different moment in the
two cases: the lo bench at ss_cold put the ends of odd-code pulses 25 to 30 ps before those of even
codes. The first stage now has its enables next to the output (lo_mux2s), which cuts the idle branch
off; pulse ends at codes 5 and 10 then differ by 0.6 ps at tt and 2.8 ps at ss_cold. The second
stage, whose idle input is always the complement of the selected one, keeps the faster form
(lo_mux2i): with both stages in the slower form the generator drew 0.7 mW more and its pulses came
70 ps later.

**Phase-buffer spread from tied selects.** The resample copy's first stage has its select tied, so
its selected inputs (ph0 and ph2) loaded the I buffers more than the idle ones loaded Q: ph0 and
ph2 were 5 ps slower than ph1 and ph3 at ss_cold (edge spread 6.9 ps against the 4 ps row). Two
more tied multiplexers select ph1 and ph3 with the others idle, with gate loads on their outputs
like the real ones; without those loads the spread was 4.1 ps, with them 2.4 to 2.9 ps.

**Power over 13 mW again.** The PMOS-heavy rotators and the balancing multiplexers took the slice
to 13.47 mW at tt (power bench). Smaller rotators (first stage 1.2/3.6 um, second stage
1.5/4.5 um), pulse gates of 1.5/2.5 um, no dummy clock copy on the even first-stage nodes, and no
first-stage copy for the unused late taps brought it to 12.72 mW; the balancing loads and the
symmetric first stage then added back about 0.2 mW. A smaller resample gate and taper (4/6 and
2/4 um) lost the resample pulse at ss_cold and was not kept; first and second stages of 1.2/3.0
and 1.5/3.75 um saved only 0.12 mW and cut the ring clock's high time to 345 ps at ss_cold, and
were not kept either.

**Size.** The generator has 966 transistors (958 before the release flop described below),
counted by expanding every gate subcircuit of circuits/lo_gen.sp, against the plan's target of fewer than 760: twenty two-stage tapers
(112, since the antenna tapers now take the reset in a NAND2), the positive-window registers (64), 23 power-down clamps, and the multiplexer copies that
balance the phase loads (resample copy, balancing pair, ring-clock copies).

**Positive and negative pulses not half a cycle apart.** The negative pulses end 27 ps (tt) to
40 ps (ss_cold) later than half a cycle after the positive ones, for every code and both antennas.
Their ending phase's first-stage node also drives the selected input of the ring-clock copy. No
row judges this directly; a dummy copy on the other node would cost about 0.16 mW, which the power
row cannot spare.

**Amplifier reset cut short by the start state.** In a sign-off run at commit 6c2170d the timing
bench at ss_cold and code 3 read a whole-cycle error of 299 ps. Its output common mode rose from
0.90 V to 1.42 V over the first 15 ns and came back only by about 60 ns, so the fit window (20 to
120 ns) held a settling tail. Saving more nodes in that deck under `signoff sim` showed amp_rst low
at t = 0: the operating point had left the release flops with rel_i high, so the amplifier ran out
of reset until the chain flushed (2 ns), and its held references (cm_held at 0.54 V instead of
0.90 V) had only the remaining 2.8 ns of reset to recover. The same deck run by plain ngspice
started with rel_i low and settled by 20 ns. Scanning the output common mode of every slice run of
that sign-off run found the same start in 13 of its runs at ss_cold (combine, steer, timing and
five mismatch samples), most of which still gave figures within their limits. The switch drivers'
reset and the amplifier's reset now come from rel_g, rel_i forced low while cnt_rst_n is low, so
both start at t = 0 and end through the flops; the same deck then kept amp_rst high from t = 0 and
settled by 20 ns. A first version forced rel_i itself low, which also delayed the rings' release
by two gates and put 116 pulses out of their slots at ss_cold; the rings keep the flop outputs.

**A ring a cycle late in one mismatch sample.** The CI run at commit 0e7ea3d missed two
mismatch rows, both in sample 1 at ss_cold: whole_cycle_delay_mismatch read 2996 ps at code 12
and lo_slots_mismatch 77, all from antenna B at code 12 in the pair (0, 12) starting one frame
cycle late. The other nine lo samples, the other 24 timing runs, and the same antenna and code in
the pair (11, 15) of that sample were clean. A 12 ns lo deck of sample 1 with more nodes saved
(`signoff sim`, ss_cold, two samples) showed rel_i rising at 4.80 ns, rel_b at 4.91 ns and the
ring's shift input db1 settling at 5.11 ns, 200 ps before the ring clock's edge at 5.31 ns; in that
sample the ring took the release only on the next edge. In the pair (11, 15) antenna A takes its
release from rel_h, so rel_i carries one pass gate less and arrives earlier, which fits the pair
dependence. With q = 0 the ring clock comes about half a cycle after rel_i, and the pass-gate
select and its inverter eat most of it at ss_cold.

The fix is a fourth release flop, clocked on Q from the first flop's output, in the place of the
dummy flop that loaded the Q tap pair. Its output rel_q changes a quarter cycle before rel_i, and
the rings with q = 0 or 1 take it instead of rel_i. They still take the release on the same edge,
so the frame and the presets are unchanged. The same deck of sample 1 now shows db1 settling at
4.76 ns, 555 ps before the ring edge at 5.32 ns and 445 ps after the edge before. With the fix
(`signoff sim` in a scratch worktree, schematic): lo at ss_cold and at tt with five samples each,
slot errors 0 in every sample, window margin at least 419 ps; timing at ss_cold with samples 1 and
2, whole-cycle error at most 33 ps and timing error at most 9.0 ps; lo at tt and ff_hot unchanged
(margin 550 and 593 ps, guard -6.0 and -23.4 ps). The generator has 966 transistors now.

**Fewer transistors.** Device evaluation is most of a slice run's time, and the generator held
966 of the slice's 1142 MOSFETs, so we cut it to 756, counted the same way. No gate on the pulse
path was made smaller.

| Change | Saved |
|---|---|
| Positive windows taken from the ring flops' masters; the four positive-window registers removed | 64 |
| Ring flops, resample-ring flops, rel_h and rel_q dynamic (rel_h and rel_q as latches) | 52 |
| Resample copy, balancing pair, late taps and ring-clock copy replaced by four phase taps and four gates | 58 |
| First rotator stage with one data pair per phase, shared by the two outputs that can select it | 16 |
| Ring clock pair taken from /E and E through one inverter each, no clock copy | 16 |
| Amplifier reset taken from the release buffer | 4 |

A ring flop's master holds d from the falling clock edge to the rising one. In a ring that is the
ring's next state from the moment E falls, which is exactly what the positive-window register
held, so the master's two inverters now drive the positive windows. The dynamic cells hold a node
for at most half a carrier cycle, because every clock runs while vddl is up and the rings are
preset with the clocks running. The first release flop stays static, since it samples cnt_rst_n
with no timing relation to the clocks, and so does the second, which keeps the I and Q early-tap
pairs equally loaded (one static flop and one latch each). In the shared first rotator stage only
one of the two enables on a data pair conducts, so every phase buffer sees one data pair per
antenna for every code.

The resample phases are now plain gates on four equal phase taps. A first version with hand-sized
inverters put the resample pulse about 100 ps early and out of its slot at ss_hot (117 slot
errors). Long-channel delay inverters (0.42/1.26 um, l = 0.25 to 0.6 um) did not work either:
their PMOS was so weak that the node turned around before reaching the rail, the delay followed
the corner unlike any gate of the antenna path, and at ss_cold the start edge slipped by a cycle
and at ss_hot no resample pulse reached 0.8 V. Plain inverters with a fan-out of about 25 gave a
start guard of -21 ps at tt but -111 ps at ss_cold. The start path now has the rotators' series
stacks (lo_cinv, the selected half of a multiplexer with its select tied), and the end path
starts from I through three inverters, so that every stage switches in the same direction as the
antenna stage at the same depth. The lo bench (`signoff sim`, schematic, extracted array):

| Corner | Power, mW | Margin, ps | Order, ps | Guard, ps | Slots | Peak, % | Spread, ps | Code shift, ps |
|---|---|---|---|---|---|---|---|---|
| tt | 7.20 (8.75) | 431 (533) | 160 (122) | -9.3 (-16.2) | 0 | 101.9 | 1.60 (1.38) | 0.19 (0.54) |
| ss_cold | 5.45 | 231 (415) | 249 (176) | 22.8 (-13.2) | 0 | 101.2 | 1.57 (2.71) | 0.39 (0.98) |
| ss_hot | 5.67 | 290 (431) | 234 (182) | 30.0 (27.4) | 0 | 99.6 (96.2) | 1.57 (2.11) | 0.41 (0.82) |
| ff_hot | 9.29 | 518 (581) | 122 (93) | -22.6 (-23.9) | 0 | 101.4 | 1.15 (0.45) | 0.06 (0.14) |

Figures in parentheses are those of the 966-transistor generator. The margins fell because the
master-driven positive windows change later after E falls; they set the margin at every corner.
The power bench reads 10.76 mW for the slice at tt (12.32 mW before). With five mismatch samples
at ss_cold the lo bench reads no slot errors, peaks of 97.1 to 101.1 % and margins of 214 to
230 ps; the edge spread under mismatch, which no row judges, reads 4.6 to 6.8 ps (4.5 to 7.7 ps
for the 966-transistor generator in an earlier run of the same samples). The timing bench
at tt reads an error of 0.05 to 1.24 ps and a whole-cycle error of 0.06 to 5.5 ps over codes 0,
1, 2, 3 and 12. With five samples at tt the lo bench reads no slot errors, peaks of 101.8 % and
more, and margins of 424 to 432 ps. The wake bench at tt reads 127 ns and the pd bench at ff_hot
0.364 uA (0.352 uA before).

**Resample guard, attempts.** The row asks for 20 ps at the 0.8 V switch threshold. (1) Tap
offsets as planned (/Q one stage late, /I one stage early): -80 ps at tt, -70 ps at ff_hot.
(2) A weak pull-up on the resample's starting phase: +10 ps at ff_hot but no resample pulse at tt
and ss_cold. (3) Every ending phase from the early taps: +45 ps at tt and +34 ps at ff_hot, but
antenna pulses of 130 to 150 ps that peaked at 85 to 92 % of vdd. (4) /Q two inverters late and /I
from the phase buffers through a lighter copy: -40 ps at tt and -31 ps at ff_hot, and no resample
pulse at ss_cold. (5) /Q one inverter late with the multiplexer rotators (committed): -6.0 ps at
tt, -6.3 ps at ss_cold and -23.4 ps at ff_hot (CI run at commit 3e6c5c3, schematic), and -10.2,
-9.0 and -23.4 ps with the extracted array (CI run at commit ed34b0c). The
resample pulse has to fit between the end of a code-12 negative pulse and the start of a code-0
positive pulse, and both antenna pulses are wider than a quarter at 0.8 V; at ss_cold the resample
path is relatively faster than the antenna paths and at ff_hot slower, so no single tap offset
centres it at every corner. The row stays pending.

With the resample phases of "Fewer transistors" above the guard reads -9.3 ps at tt, 22.8 ps at
ss_cold, 30.0 ps at ss_hot and -22.6 ps at ff_hot. At tt the start is short (a code-12 negative
pulse), at ff_hot the end (a code-0 positive pulse).

(6) The interlock of the plan, on the 756-transistor generator. Each resample driver's pull-up was
put in series with two PMOS gated by its branch's lo_an and lo_bn, and two NMOS gated by the same
nets held rs low, through the reset device so that reset still closed the switch. Each positive
switch gate carried the same gate load as a dummy. We ran the lo deck at code pair (0, 12) with
plain ngspice:

| Interlock PMOS, pull-up | Corner | Start guard, ps | End guard, ps | Lowest peak, % | Power, mW |
|---|---|---|---|---|---|
| 48 um, 48 um | tt | 56 | 32 | 83.4 | 7.79 |
| 48 um, 48 um | ss_hot | 90 | 139 | 59.0 | 5.86 |
| 48 um, 48 um | ff_hot | 27 | -2.3 | 94.9 | 10.29 |
| 96 um, 64 um | tt | 7.9 | 34 | 97.1 | 8.62 |
| 96 um, 64 um | ss_hot | 60 | 136 | 78.6 | 6.31 |

The interlock does hold the start, but three PMOS in series starve the resample pulse, which dies
at ss_hot. Keeping the present pull-up strength would take three devices of about 140 um in
series, each more gate than the two 28 um mixer gates that an antenna switch gate drives, and by
hand a hold NMOS that wins against the 48 um pull-up alone would need about 40 um. The end half of the plan, the resample's end taken
from the positive pulse-gate outputs ahead of their tapers, was not built. From a pulse-gate
output to its switch gate the antenna path has three stages (172 ps at tt), and the resample path
from its own pulse gate to rs also has three (141 ps), so a resample end taken from that output
has to enter at the last two stages, whose 20 to 30 um devices the 1.1 um pulse gate cannot
drive; through a buffer it is four stages and ends after the antenna pulse has started. The
interlock was not kept and the row stays open.

## Slow-hot corner

The locked corners now include ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high). There the
switches, the poly resistors and the mobility are at their worst at once.

**Bandwidth of 46.7 MHz at ss_hot.** The bw deck of commit ed8faba at ss_hot (array extracted,
plain ngspice on the deck that `signoff sim` wrote) gave 46.72 MHz, -3.32 dB at 50 MHz. To find
where the loss arises we saved the nodes along branch 0 and fitted the five tones at each of them
(the RF port at fc plus the offsets, the others at baseband). Each term below is the loss at
50 MHz against 10 MHz added by that stage.

| Stage | Loss at 50 MHz, dB |
|---|---|
| RF port (the sampling network pulling on the 50 ohm source) | 0.33 |
| hold node, 4 ns hold (the moving sum's sinc, computed) | 0.56 |
| mixer memory (hold node less the two terms above) | 0.89 |
| resampler (memory and the hold-to-res coupling) | 0.15 |
| source follower | 0.14 |
| amplifier closed loop, C_S / C_F | 0.56 |
| output pole, 84 MHz | 0.71 |
| total | 3.32 |

Two terms are far above the plan's budget. The mixer memory is 0.89 dB against 0.4, and the
amplifier stage 0.56 dB where its AC bandwidth of 212 MHz predicts 0.24 dB. Together they hold the
0.48 dB that no block run had explained.

We took the loss out of the output pole first, then out of the array's wiring, and tried wider
switches and stronger drivers. Each run below is the bw deck at ss_hot with the extracted array
(plain ngspice on edited copies of the deck, except the last, which is `signoff sim` on the
committed netlists).

| Change | bw_mhz at ss_hot |
|---|---|
| as landed | 46.72 |
| no 0.1 pF behind the output resistor | 50.46 |
| that, and mixer switches 34 um instead of 28 (drivers unchanged) | 50.68 |
| that, and the hold-to-res couplings deleted from the extracted netlist | 53.21 |
| no 0.1 pF, output resistor 1.65 kohm | 51.58 |
| that, and mixer switches 34 um (drivers unchanged) | 51.81 |
| that, and the 16 antenna switch drivers 14.6 um instead of 12 | 55.22 |
| no 0.1 pF, 1.65 kohm, drivers 14.6 um, switches unchanged | 54.24 |
| no 0.1 pF, 1.65 kohm, hold-to-res coupling cancelled in the layout (`signoff sim`, commit 54e7e55) | 52.66 |
| that, with the generator's power cut below (`signoff sim`, commit 2295ff9) | 48.67 |
| that, with the antenna drivers' pull-up 16 um instead of 12 (`signoff sim`, commit 5b66b04) | 55.61 |

The 0.1 pF behind the series resistor lowered the OTA's own bandwidth as well as the pole, so
dropping it gained 3.7 MHz at no cost. Below about 1.5 kohm the OTA sees the 0.5 pF load and its
closed-loop bandwidth falls under 210 MHz at the slow corners (amp bench at ss_hot: 214 MHz at
1.65 kohm, 209 MHz at 1.5 kohm, 202 MHz at 1.25 kohm), so the resistor stops at 1.65 kohm. Wider
mixer switches alone bought almost nothing, because their drivers then make slower edges. The
mixer memory is set by how long the switch is fully on, which the drivers' edges decide more than
the switch's own resistance.

**Bandwidth fell to 48.7 MHz after the power cut.** The generator's power cut (next section) made the
antenna pulses about 15 ps narrower at the slow corners, and the mixer memory rose with it
(52.66 MHz at ss_hot before the cut, 48.67 MHz after). The antenna driver's edges decide how long
each mixer switch is fully on, so we tried three drivers on copies of the bw deck at ss_hot: a
16 um pull-up gave 55.57 MHz, 10/15 um gave 52.37 MHz, and 10/16 um with a stronger taper gave
50.65 MHz. A sharper start helps and a sharper end hurts, because the soft end keeps the switch on
longer. The drivers are now 8/16 um, which costs about 0.1 mW at tt.

With every change in, the loss at 50 MHz at ss_hot reads as below (the same node fits on the bw
deck of commit 5b66b04, 55.57 MHz).

| Stage | Loss at 50 MHz, dB |
|---|---|
| RF port | 0.33 |
| hold node, 4 ns hold (computed) | 0.56 |
| mixer memory | 0.75 |
| resampler | -0.02 |
| source follower | 0.14 |
| amplifier closed loop | 0.35 |
| output pole, about 110 MHz | 0.39 |
| total | 2.49 |

The sampler's own figures at ss_hot (sampler bench on the extracted array, commit 54e7e55) are a
mixer time constant of 168.5 ps and a resampler of 62.5 ohm. Those are the budgets of this table,
so the rows sampler_mixer_tau_hot and sampler_resample_ron_hot hold them at 175 ps and 66 ohm,
while the 150 ps and 55 ohm of ss_cold's budget stay on the other three corners. The resampler
term is nil, because its 82 fF settles in a few picoseconds whatever its switch.

Not checked: the layout's switches carry metal1 over only part of each finger, and the
capacitance-only extraction cannot see the local interconnect's resistance along the rest. If it
is large, the mixer's real time constant is longer than the sampler bench reports.

## Generator power by group

With a separate 0 V sense source on the supply of each group, the lo bench at tt (first code pair,
14 to 30 ns, extracted array as the load) splits the generator's power as below. The switched
capacitance is C = P / (V^2 f), with f = 1 GHz for nets that switch every carrier cycle and
250 MHz for those that switch once a frame. The groups add up to the bench's power_mw.

| Group | f | Before, mW | Before, fF | After, mW | After, fF |
|---|---|---|---|---|---|
| clock input gates (on vdd) | 1 GHz | 0.472 | 146 | 0.472 | 146 |
| phase buffers | 1 GHz | 0.917 | 283 | 0.870 | 269 |
| late taps | 1 GHz | 0.102 | 31 | 0.102 | 31 |
| rotators, both stages | 1 GHz | 1.640 | 506 | 1.216 | 375 |
| resample copies and dummies | 1 GHz | 1.424 | 440 | 1.426 | 440 |
| ring clock copies and inverters | 1 GHz | 0.587 | 181 | 0.524 | 162 |
| ring flops and window registers | 250 MHz | 0.673 | 831 | 0.648 | 800 |
| pulse gates | 250 MHz | 0.331 | 408 | 0.304 | 375 |
| tapers | 250 MHz | 1.192 | 1472 | 1.138 | 1405 |
| switch drivers with the switch gates | 250 MHz | 1.983 | 2448 | 1.918 | 2368 |
| CMFB phase gates | 250 MHz | 0.029 | 35 | 0.029 | 35 |
| release chain, code capture, static logic, power-down | | 0.000 | | 0.000 | |
| total (lo bench power_mw) | | 9.351 | | 8.647 | |

The 1 GHz part is 5.1 mW and the 250 MHz part 4.2 mW, and 1.9 mW of the latter charges the
switch gates and their drivers, which the array fixes. The antenna path was cut where it drove
more than its load needed:

- The antenna pulse gates' s pull-up only holds an idle output high, because a pulse starts as s
  rises and ends as e falls. A full-size s pull-up fought the pull-down at every start and loaded s
  at 1 GHz. It is now a 0.42 um holder (0.24 mW alone).
- The rotators are sized to their lighter loads: first stage 1/3 um, S outputs 1/3 um, E outputs
  1.2/3.6 um, the same for every phase buffer.
- The ring clock copies are 1.2/3.6 um and the ring flops' slave pass gates 1 um.
- The antenna switch's reset enters at its first taper stage (a NAND2), so its driver is an
  8/12 um inverter instead of a 12 um stack behind the reset.

The resample path keeps its sizes. A deeper cut that also scaled it reached 8.01 mW, but at ss_hot
its resample pulse, already the narrowest there, collapsed to a 0.24 V runt. The generator's own
budget is now a row of the project's (lo_gen_power, at most 9.2 mW at tt). With the 16 um driver pull-ups of the previous section the lo bench reads 8.75 mW and the power bench 12.32 mW at tt. After the transistor cut ("Fewer transistors" above) they read 7.20 mW and 10.76 mW; the groups were not split again.

## Time step

The slice decks run the transient with a 25 ps maximum step. We ran the steer deck, the timing
deck at code 12 and the bw deck at tt with 25, 10 and 5 ps, and the timing deck also with Gear
integration and with trtol = 1 (plain ngspice on the decks that `signoff sim` wrote at commit
8f168f7, array extracted; trapezoidal integration unless noted).

| Deck, figure | 25 ps | 10 ps | 5 ps | Gear 25 ps | Gear 10 ps | trtol 1, 25 ps |
|---|---|---|---|---|---|---|
| steer, gain_db | 5.922 | 5.901 | 5.903 | | | |
| steer, amp_a_mv (absolute) | 15.395 | 14.013 | 14.525 | | | |
| timing code 12, error_ps | 0.134 | 0.077 | 0.059 | 0.083 | 0.086 | 0.306 |
| timing code 12, group_error_ps | 148.5 | 163.4 | 157.8 | 163.5 | 159.7 | 151.9 |
| timing code 12, A alone at 10 MHz, mV (absolute) | 15.60 | 14.14 | 14.65 | 14.04 | 14.49 | 14.68 |
| bw, bw_mhz | 68.98 | 68.82 | 68.84 | | | |

Combining gain (0.02 dB), bandwidth (0.2 %) and the timing error (0.08 ps) agree with the 5 ps
run at 25 ps, so those benches keep it. The whole-cycle figure and absolute amplitudes do not
converge in a straight line: the whole-cycle error moves between 148 and 164 ps over the six
settings and the amplitude by up to 7 %, and no setting cheaper than 5 ps agrees with it within
1 ps; Gear at 10 ps came closest (1.9 ps). The three bw runs, started side by side, took 13, 18
and 30 minutes of wall time, so 5 ps costs about 2.3 times 25 ps. The timing bench is CI's
largest (45 runs of two transients), and at 5 ps it would add about 45 minutes to a CI run of
about 70, against its 120-minute limit. We keep 25 ps and state the uncertainty instead: whole_cycle_delay
figures carry about 10 ps, and moving_sum_output reads about 6 % high at 25 ps (15.40 mV against
14.53 mV at 5 ps at tt). Both rows keep a wide margin, so the verdict does not change. The
cancelled hold-to-res coupling then brought the whole-cycle error at code 12 down to about 10 ps,
which makes this uncertainty about as large as the figure itself.

**15 ps and shorter runs.** Refitting the timing waveforms of the CI run at commit e4ba28b over
shorter windows showed where that uncertainty comes from. The fit residual of most runs is a flat
0.04 mV of clock ripple, but some carry a single bump of about 0.3 mV and 5 ns at a random time
(51 ns in A alone at tt, code 3; 84 ns in B alone at ff_hot, code 2). Over a 60 ns window such a
bump moved the whole-cycle figure by up to 130 ps (`signoff sim` of timing at tt with 25 ps and a
30 to 90 ns window read 128 ps at code 3). Rerunning that deck by plain ngspice to 60 ns at 10 ps
and at 15 ps removed the bump, so it is an integration error of the 25 ps step, not an event in
the circuit. The same 60 ns deck took 155 s of analysis at 25 ps (381 rejected points), 151 s at
20 ps, 156 s at 15 ps (one rejected point) and 227 s at 10 ps, four runs side by side, so below
about 20 ps the steps that 25 ps rejected cost nothing more.

The slice decks now run at a 15 ps maximum step. The timing deck at tt, code 12 (90 ns, fit from
30 to 90 ns) from `signoff sim` at commit d7c8c8e, rerun by plain ngspice at 10 and 5 ps:

| Figure | 15 ps | 10 ps | 5 ps |
|---|---|---|---|
| error_signed_ps | -0.223 | -0.257 | -0.267 |
| group_signed_ps | 0.717 | 0.527 | 0.612 |
| A alone at 10 MHz, mV (absolute) | 14.09 | 14.51 | 14.36 |

The 15 ps run agrees with the 5 ps run within 0.05 ps in the timing error and 0.11 ps in the
whole-cycle figure, where the closest setting of the table above (Gear at 10 ps) was 1.9 ps off, and within 1.9 % in absolute
amplitude. The timing bench at tt (`signoff sim`, commit d7c8c8e) read whole-cycle errors of
0.3 to 2.2 ps over codes 0 to 3 and 12, against 3 to 22 ps at 25 ps over 20 to 120 ns. The
known-answer test of the fit (tones with an offset, a drift, a settling tail from the release and
clock ripple at 250 MHz and 1 GHz) recovers a 7 ps carrier error within 0.02 ps and a 30 ps group
error within 0.4 ps over 30 to 90 ns, and within 0.03 and 0.6 ps over 25 to 70 ns.

Without the bumps the windows could shrink further. Refitting those 15 ps timing runs at tt over
25 to 70 ns moved every timing error by at most 0.05 ps and every whole-cycle figure by at most
1.2 ps against 30 to 90 ns, and the combine and steer gains by 0.003 dB. At code 12 at ss_cold and
ss_hot (timing deck with the 756-transistor generator of the lo_gen notes, `signoff sim`) the
timing error moved by 0.19 and 0.33 ps and the whole-cycle figure by 4.5 and 7.9 ps. The bw run did not
survive it: its 10 MHz reference tone beside the 30 MHz one over 45 ns read a bandwidth of
66.8 MHz against 83.6 MHz, and alias rejection moved by up to 3.6 dB over the windows tried. So
combine, steer and timing run 70 ns and fit from 25 to 70 ns, and alias and bw keep 90 ns and 30
to 90 ns.

## Measurement

**Branch memory read the resampler's injection mismatch.** The sampler bench with five mismatch
samples on the extracted array (`signoff sim signoff/sampler_array.toml sampler`, tt) read a
memory from 0.0006 to 0.062 (sigma 0.023), against 0.048 without mismatch. The bench took memory
from one resample with a new sample of zero, and relied on the two sides' charge injection
cancelling in the difference. With mismatch between the p and n resample switches it does not, and
an offset of about a millivolt on a 20 mV old sample reads as a few hundredths of memory. The bench
now runs the memory phase twice, with the old sample at +20 mV and then at -20 mV, and takes the
memory from the difference, so the offset cancels. The same samples then read 0.04357 to 0.04358
at tt, and 0.0454 at ss_cold, close to C_R / (2 C_H + C_R) of about 0.041 from the extracted
capacitances. A first version exchanged the old and new samples instead; its new sample of 20 mV
brought in the injection's signal-dependent part (the 32 um switch's channel charge against the
85 fF on the res node, about a fifth of the step) and read 0.133. The bench now also measures the
mixer time constant on branch 3, whose gate and hold wiring is the longest in the layout, and
prints the larger of the two (145.8 ps on branch 1 and 145.3 ps on branch 3 at ss_cold).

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

The generator later grew to 966 transistors and was then cut to 756 (lo_gen, "Fewer
transistors"). The power bench's deck (whole slice, 60 ns at tt, extracted array) took 203 s of
CPU with the 966-transistor generator and 169 s with the 756-transistor one, 17 % less. The two
ran side by side on a machine with a load of about nine, so the ratio means more than the
seconds. In the timing bench at tt each code took 9.5 to 11 minutes of wall time for its two
120 ns transients, two codes at a time on that machine.

## Wake-up sequencer

The sequencer's outputs are bits of its state register, so we check them as one of four levels
per control cycle. The testbench (tests/seq/seq_test.sv) writes each scenario as three strings of
one character per cycle: the wake level, the rst_n level and the expected outputs. Both inputs
change half a cycle before a rising edge of clk_ctl and the outputs are compared 1 ns after it.

| Letter | bias_en, clk_en | cnt_rst_n | out_en, ready | States |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | OFF |
| b | 1 | 0 | 0 | BIAS, STOP |
| s | 1 | 1 | 0 | SETTLE, HOLD |
| r | 1 | 1 | 1 | ON |

A normal wake-up reads `00bbbbbsssr`: the request takes two cycles through the synchroniser, then
N_BIAS cycles of bias with the counter in reset and N_SETTLE cycles with the counter running.
Releasing wake from ready reads `rrsb00`. A request that falls and rises again is seen by the
state machine three edges after each change, which the scenarios use to place the change in the
state they test. For example, wake low for one cycle during SETTLE gives `00bbbbbssbbbbbbsssr`,
since STOP takes the new request straight back to BIAS with the counter still in reset.

Every scenario runs with the slice model as the load, with codes 0 and a 10 mV per side tone at
fc + 20 MHz on both antennas. Independently of the scenarios the bench checks at every sample that
clk_en follows bias_en, ready follows out_en, no output is unknown and out_en implies cnt_rst_n,
which implies bias_en. The model output must be exactly 0 V at every clk_i edge while out_en is
low, and it must swing at least 10 mV in the first 100 ns of any ready period that lasts so long.

The reset test (tests/seq/seq_reset_test.sv) starts two sequencers with their state registers
unknown. One sees rst_n low from time 0. The other runs three cycles with rst_n high and wake
unknown before reset is asserted. Both then wake, take a reset while ready and see short resets
between clock edges. The state register has no asynchronous reset, so the outputs can only be
known from the first rising edge of clk_ctl after rst_n falls, and the test samples from there on.

The wake bench takes the sequencer RTL into ngspice through d_cosim. Its clk_ctl rises at 3 ns
and every 8 ns after. The output delay of 200 ps set in d_cosim, plus half of the output bridge's
100 ps ramp, puts the middle of every control edge at a quarter past a whole nanosecond. That is half a
cycle of fc from clk_q falling, where the LO generator's first release flop samples cnt_rst_n.

At tt (`signoff sim signoff/delay_sampler.toml wake --corner tt --samples 0`, about 26 minutes on
a loaded machine) the controls cross half of vddd at 27.25 ns (bias_en and clk_en), 67.25 ns
(cnt_rst_n) and 91.25 ns (out_en), and the bench reads wake_ns = 120 with a final amplitude of
27.8 mV. The source-driven deck that it replaces read 120 ns as well. Note that the waveform does
not show the output preset described for reset: with the bias on and cnt_rst_n low, the output
common mode rises from 0.17 V to about 1.62 V, falls to 1.0 V only after cnt_rst_n rises, and the
difference carries about 20 mV between the release and out_en. It then drifts from 1.04 V to
0.99 V between 100 and 300 ns.

## Sequencer supply current in power-down

The datasheet used to say that the slice sleeps at under 2 uA. That figure is the pd bench, which
holds the four controls low from sources and measures vdd alone, while the sequencer keeps every
register clocked from clk_ctl in OFF so that its synchroniser can see a wake request. Nothing of
the project had measured vddd, and the benches tie it to vdd, so the sentence read as the sleep
current of the whole slice. The datasheet now gives the two supplies apart, with the vddd current
of the routed sequencer at each corner.

`make -j4 seq_supply` extracts the sequencer's GDS from `make seq_flow` with Magic
(flow/seq_extract.tcl, devices and coupling capacitance, no resistance) and runs flow/seq_supply.sp
through `signoff sim flow/seq_supply.toml` at tt, ss_cold, ss_hot and ff_hot. The deck resets the
sequencer, reads twelve cycles in OFF, wakes it, reads four cycles in ON, drops wake, stops clk_ctl
and reads 40 ns of leakage. At commit bc07926 it read 79.5 uA asleep at tt, 70.1 and 71.4 uA at the
slow corners and 93.8 uA at ff_hot, within 1.5 % of the ON figures, and 3.7 to 15.7 nA with the
clock stopped. The enables of the extracted netlist follow the RTL: bias_en 22.2 ns after the
request at tt (two flops of synchroniser and one state edge), out_en 64 ns later, and bias_en
falling 34 ns after the request drops.

Checks made on these figures, at tt only:

- The deck at a 20 ps step (plain ngspice on the same run.sp, one thread) read 79.34 uA asleep,
  78.20 uA awake and 4.64 nA stopped, against 79.54, 78.38 and 4.36 at the 50 ps step.
- The waveform of I(vddd) with clk_ctl, bias_en, out_en and wake was plotted over the whole
  400 ns and over 100 to 120 ns. The current is a spike of 1.1 to 1.4 mA at every edge of clk_ctl,
  both edges, and nothing in between except a saw-tooth of about 20 uA at the 50 ps step that
  averages out (the 20 ps run agrees). The enables switch where the RTL puts them.
- OpenROAD's report_power on the routed block (6_final.odb, the tt Liberty, the final SPEF,
  inputs held and clk_ctl at 125 MHz) gave 127 uW, or 70.7 uA at 1.8 V, about half of it in the
  clock tree and half in the registers' clock pins. The transistors read 12 % more.

Waveforms at ss_cold and ss_hot were not plotted, and no mismatch samples were run, since the
figure is switched capacitance.

In the Liberty estimate, half of the sleep current is a clock tree that CTS sized for 12 registers: a root clkbuf_8
feeding two leaf clkbuf_8 and a fourth clkbuf_8 that only balances the load. A single smaller
buffer, or a gate that stops the clock to every register but the synchroniser in OFF, would cut
it. Neither was tried, because the specification sets no limit on vddd and the sequencer's rows
are met as it stands.

## Output clamp and common mode through reset

The wake bench through d_cosim (tt, sequencer controls, `signoff sim ... wake --corner tt` at
commit 1b21a57) showed that the output common mode does not keep the level that the reset preset
was meant to give it. From power-down it rises from 0.17 V to about 1.62 V once bias_en is high
and stays there while cnt_rst_n is low; it falls to 0.95 V within about 20 ns of the release and
settles near 1.0 V. The wake figure is still met, but the waveform is not what the plan describes,
so we count it as a design failure. We have not traced the common-mode part yet. The first
suspect is the CM servo, whose 9 uA tails slew cm_out together with the 200 fF cm_ref and the
sink gates while amp_rst is high. It stays open in signoff/pending (output_cm_in_reset).

The same waveform showed a second fault with a plain cause. The out_en clamp was a single lvt
NMOS with its gate at vdd, and at a common mode of 1.6 V its gate-source voltage is under its
threshold, so the clamp was off. Between the release (67 ns) and out_en (91 ns) the tone reached
the outputs unclamped and the difference went to -24 mV. We put a PMOS (lvt, 4/0.35 um) beside
the NMOS with its gate on out_en. In the rerun at tt (the netlist of commit 88d917e, same bench) the
difference peaks at -8 mV there, and wake_ns reads 125 against 120. The clamp is about 1 kohm
across the outputs behind their two 1.65 kohm resistors, so it passes about a quarter of the
signal by design; a clamp strong enough to hold the outputs at zero would load the output pole.
The amp bench at tt read 280.7 MHz against 281.0 MHz before.

## Planted faults

Each fault is a patch in tests/cases/faults/ that signoff applies to a copy, aimed at a short
bench so that its rerun at every corner stays cheap.

| Fault | Slip | Row that catches it | Seen here |
|---|---|---|---|
| amp_feedback_cap_size | both C_F drawn at the C_S size (6 um instead of 8.5 um), which also moves the amplifier gain that the model takes from its block run | amp_bandwidth | amp bench at tt: 171.3 MHz (limit 200), gain_db -1.5 dB against -7.1 dB |
| bias_startup_drain | the start-up device's drain on vbn instead of vbp | bias_startup | startup bench at tt: 0.57 uA (limit 5) |
| seq_single_flop_sync | the wake synchroniser cut to one flop | sequencer_bench | seq_test: 106 failures |
| layout_unit_off_hold | a top-plate strip of C_H stopped short (in signoff/sampler_array.toml) | lvs | caught in the CI runs of that configuration |

The first two were run here with `signoff sim` on a patched copy at tt, and the third with the
sequencer's own script on a patched copy; every one is rerun by signoff in CI.

## Amplifier bandwidth under mismatch

The amp bench was run once with five fixed-seed mismatch samples at ss_cold
(`signoff sim signoff/delay_sampler.toml amp --corner ss_cold --samples 5`, netlist of commit
e4ba28b). The closed-loop bandwidth read 223.8, 240.1, 193.9, 223.4 and 226.7 MHz against
211.9 MHz nominal, so one sample in five is under the specification's 200 MHz. The bandwidth
follows the amplifier's power in every sample (1.91 mW in the low one, 2.23 mW in the high one,
2.02 mW nominal), so the spread comes from the bias current, which the constant-gm reference's
mismatch moves by about -6 % to +10 %, and not from the OTA itself. The locked row judges the
nominal run, where the margin is 5.9 %. Larger reference devices, or a reference trimmed against
its own mismatch, are the candidates; neither has been tried yet, and the item stays in
signoff/pending.
