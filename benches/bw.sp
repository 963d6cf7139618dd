* bw: baseband response from tones at fc + 10, 30, 50, 70 and 90 MHz in one run, both antennas at code 0
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.8
.param code_a=0 code_b=0 skew=0
.param on_a=1 on_b=1
.param tone1=10m df1=10meg tone2=10m df2=30meg tone3=10m df3=50meg tone4=10m df4=70meg tone5=10m df5=90meg
.param bias_start=1 bias_time=1 release_start=0 release_time=3n out_start=1 out_time=1

.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
tran 15p 90n 0 15p
wrdata bw_out.txt v(out_p) v(out_n)
.endc
.end
