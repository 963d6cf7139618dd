* Slice test rig: the base rig and control inputs from sources
.include slice_base.sp

* Controls: each starts at its *_start level (0 or 1) and rises at its *_time
* The decks release cnt_rst_n at 3 ns, a quarter of a cycle or more from the edges of the LO
* generator's first release flop (clk_q falling), so that the synchroniser never samples it mid-edge.
vbias_en bias_en 0 pulse({vdd*bias_start} {vdd} {bias_time} 100p 100p 1 2)
vclk_en clk_en 0 pulse({vdd*bias_start} {vdd} {bias_time} 100p 100p 1 2)
vcnt_rst_n cnt_rst_n 0 pulse({vdd*release_start} {vdd} {release_time} 100p 100p 1 2)
vout_en out_en 0 pulse({vdd*out_start} {vdd} {out_time} 100p 100p 1 2)
