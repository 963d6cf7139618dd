* power: active power of the slice, both antennas at code 0 with tones at fc + 10 MHz
.include ../circuits/delay_slice.sp
.include slice_rig.sp

.param vdd=1.8
.param code_a=0 code_b=7 skew=1.75n
.param on_a=1 on_b=1
.param tone1=10m df1=10meg tone2=0 df2=30meg tone3=0 df3=50meg tone4=0 df4=70meg tone5=0 df5=90meg
.param bias_start=1 bias_time=1 release_start=0 release_time=3n out_start=1 out_time=1

.option klu
.tran 25p 60n 0 25p
.meas tran idd_avg avg i(vsupply) from=20n to=60n
.meas tran power_mw param='abs(idd_avg)*vdd*1e3'
.end
