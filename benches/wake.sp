* wake: from power-down through the sequencer RTL in d_cosim, tone at fc + 20 MHz
.include ../circuits/delay_slice.sp
.include slice_base.sp

.param vdd=1.8 vddd=1.8
.param code_a=0 code_b=0 skew=0
.param on_a=1 on_b=1
.param tone1=10m df1=20meg tone2=0 df2=30meg tone3=0 df3=50meg tone4=0 df4=70meg tone5=0 df5=90meg

* Control clock, reset and wake request
* clk_ctl rises at 3 ns and every 8 ns after, so the wake request at 10 ns is taken at 11 ns.
vclk_ctl clk_ctl_a 0 pulse(0 1 2.9995n 1p 1p 3.999n 8n)
vrst_n rst_n_a 0 dc 1
vwake wake_a 0 pulse(0 1 9.9995n 1p 1p 1 2)
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ato_logic [clk_ctl_a rst_n_a wake_a] [clk_ctl rst_n wake] to_logic

* Sequencer
* The 200 ps output delay stands in for the flops' clock-to-output. With the clock edges at whole
* nanoseconds it puts the middle of every cnt_rst_n edge at x.25 ns, half a cycle of fc from the
* LO generator's first release flop, which samples on clk_q falling (x.75 ns).
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=200p
aseq [clk_ctl rst_n wake] [bias_en_d clk_en_d cnt_rst_n_d out_en_d ready] sequencer_rtl

* Outputs at the digital supply
.model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
ato_vddd [bias_en_d clk_en_d cnt_rst_n_d out_en_d] [bias_en clk_en cnt_rst_n out_en] to_vddd

* Control edges, printed with the figures
.meas tran bias_on when v(bias_en)='vddd/2' rise=1
.meas tran clk_on when v(clk_en)='vddd/2' rise=1
.meas tran release_on when v(cnt_rst_n)='vddd/2' rise=1
.meas tran out_on when v(out_en)='vddd/2' rise=1

.option klu

.control
shell iverilog -g2012 -c $ROOT/benches/sequencer.f -o sequencer.vvp $ROOT/rtl/sequencer.sv

set wr_singlescale
set wr_vecnames
save out_p out_n bias_en clk_en cnt_rst_n out_en
tran 15p 300n 0 15p
wrdata wake_out.txt v(out_p) v(out_n)
wrdata wake_controls.txt v(bias_en) v(clk_en) v(cnt_rst_n) v(out_en)

.endc
.end
