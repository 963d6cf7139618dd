* timing: inter-path timing error; A alone, then B alone skewed to match, tones at fc + 10 and fc + 40 MHz
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.8
.param code=3
.param code_a=0 code_b={code} skew={code*0.25n}
.param on_a=1 on_b=0
.param tone1=10m df1=10meg tone2=10m df2=40meg tone3=0 df3=20meg tone4=0 df4=30meg tone5=0 df5=50meg
.param bias_start=1 bias_time=1 release_start=0 release_time=3n out_start=1 out_time=1

.option klu

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
tran 15p 70n 0 15p
wrdata alone_a.txt v(out_p) v(out_n)
alter vant_on_a dc=0
alter vant_on_b dc=1
tran 15p 70n 0 15p
wrdata alone_b.txt v(out_p) v(out_n)
.endc
.end
