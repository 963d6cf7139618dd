* pd: supply current in power-down, clocks running and gated at their first gate
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.98
.param code_a=0 code_b=7 skew=0
.param on_a=1 on_b=1
.param tone1=10m df1=10meg tone2=0 df2=30meg tone3=0 df3=50meg tone4=0 df4=70meg tone5=0 df5=90meg
.param bias_start=0 bias_time=1 release_start=0 release_time=1 out_start=0 out_time=1

.option klu
.tran 25p 40n 0 25p
.meas tran idd_avg avg i(vsupply) from=20n to=40n
.meas tran idd_ua param='abs(idd_avg)*1e6'
.end
