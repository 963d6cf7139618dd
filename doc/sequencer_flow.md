# Wake-up sequencer layout

The wake-up sequencer (rtl/sequencer.sv) is the only logic in the slice. It runs on clk_ctl, the free-running 125 MHz control clock of the digital domain (supply vddd), and turns a wake request into the enables of the analog slice in a fixed order. We take it through the stock OpenROAD flow on sky130hd with `make seq_flow`, and the routed block comes out at 12 registers and about 750 um² of cells in a 60 um by 60 um die.

![Routed sequencer](sequencer_layout.png)

## Ports and constraints

| Port | Direction | Constraint |
|---|---|---|
| clk_ctl | in | 8 ns clock, 0.2 ns setup and 0.05 ns hold uncertainty |
| wake | in | asynchronous, at most 8 ns to the synchroniser, no hold check |
| rst_n | in | asynchronous, at most 8 ns to every register it clears, no hold or removal check |
| bias_en, clk_en, cnt_rst_n, out_en, ready | out | settled 4 ns after the mean register clock, 20 fF load |

Neither input has a phase to clk_ctl, and a hold check on them would only make the flow pad a path that the synchronisers already cover. We keep a one-period bound on them instead, which holds the release of rst_n at the four registers it reaches within one cycle. The outputs are bits of the state register and step one cycle apart. Half a period is plenty for the analog side to see them in order. The port budgets count from the mean clock arrival at the registers, and the flow sources the constraints again after clock tree synthesis so that timing repair sees them.

All timing carries a 5 % derate on cells and nets (0.95 early, 1.05 late).

## Corners

The flow repairs at two corners, and the script then times the routed layout at each of them in its own session with the parasitics of the final extraction.

| Corner | Liberty | Stands for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | ss_cold and ss_hot |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff_hot |

At 1.60 V the cold slow library is about 150 ps slower on the worst path than the hot one (ss_100C_1v60), so it covers both slow corners. The kit has no fast library above 1.95 V, and the fast corner is therefore timed 30 mV under the specification's 1.98 V.

## Results

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns | 1.778 | at least 0 |
| hold_slack_ns | 0.156 | at least 0 |
| violations | 0 | at most 0 |

The worst setup path runs from a state register to out_en at the slow corner, and the worst hold path is the second stage of the wake synchroniser at the fast corner. Violations are the markers in the detailed router's DRC report plus the nets that still break the antenna rule after repair. The script fails when the router's own count and its report disagree.

## Running it

`flow/seq_flow.sh FOLDER` runs the flow in FOLDER/orfs and leaves the timing reports beside it (timing_slow.rpt and timing_fast.rpt, with the paths in the matching .log). Without a folder it uses $SIGNOFF_DIR, or build/flow. The signoff bench seq_flow runs the same script, which takes about three minutes on a loaded machine:

```
signoff sim signoff/delay_sampler.toml seq_flow --out build/seq_flow
```

`make -j4 seq_supply` extracts the routed GDS with Magic (flow/seq_extract.tcl, devices and wiring capacitance) into build/flow/extract and runs flow/seq_supply.sp at the four corners of the specification through `signoff sim flow/seq_supply.toml`, one run folder a corner under build/seq_supply. The deck reads the vddd current in OFF with clk_ctl running, in ON, and in OFF with clk_ctl stopped. Its figures are in the datasheet's Supply domains section.

`make doc/sequencer_layout.png` redraws the picture from build/flow. The script leaves out the flow's `make lvs`, which fails as installed on sky130hd.
