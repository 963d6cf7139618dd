* alias: wanted tone at fc + 20 MHz and an equal tone at fc + fc/4 + 10 MHz, both antennas at code 0
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.8
.param code_a=0 code_b=0 skew=0
.param on_a=1 on_b=1
.param tone1=10m df1=20meg tone2=10m df2=260meg tone3=0 df3=30meg tone4=0 df4=40meg tone5=0 df5=50meg
.param bias_start=1 bias_time=1 release_start=0 release_time=3n out_start=1 out_time=1

.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
tran 15p 90n 0 15p
wrdata alias_out.txt v(out_p) v(out_n)
.endc
.end
