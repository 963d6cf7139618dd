* wake: from the power-down operating point through the sequencer's order, tone at fc + 20 MHz
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.8
.param code_a=0 code_b=0 skew=0
.param on_a=1 on_b=1
.param tone1=10m df1=20meg tone2=0 df2=30meg tone3=0 df3=50meg tone4=0 df4=70meg tone5=0 df5=90meg

* Wake request at 10 ns; synchroniser 2, N_BIAS 5 and N_SETTLE 3 cycles of the 125 MHz control clock.
* cnt_rst_n is placed half a cycle away from clk_i's edge.
.param bias_start=0 bias_time=26n release_start=0 release_time=66n out_start=0 out_time=90n

.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
tran 25p 300n 0 25p
wrdata wake_out.txt v(out_p) v(out_n)
.endc
.end
