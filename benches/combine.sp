* combine: combining gain at code_b 12, antenna B skewed 3 ns, tone at fc + 10 MHz
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.8
.param code_a=0 code_b=12 skew=3n
.param on_a=1 on_b=1
.param tone1=10m df1=10meg tone2=0 df2=20meg tone3=0 df3=30meg tone4=0 df4=40meg tone5=0 df5=50meg
.param bias_start=1 bias_time=1 release_start=0 release_time=3n out_start=1 out_time=1

.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
tran 15p 70n 0 15p
wrdata both.txt v(out_p) v(out_n)
alter vant_on_b dc=0
tran 15p 70n 0 15p
wrdata alone_a.txt v(out_p) v(out_n)
alter vant_on_a dc=0
alter vant_on_b dc=1
tran 15p 70n 0 15p
wrdata alone_b.txt v(out_p) v(out_n)
.endc
.end
