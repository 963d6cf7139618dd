bias_gen start-up from a supply ramp and from power-down
.include ../circuits/sum_amp.sp
.include ../circuits/bias_gen.sp
.param vdd=1.8

* first the supply ramps from zero with en tied to it, then en rises with the supply on
vdd vdd_dc 0 {vdd}
vramp vdd vdd_dc pwl(0 {-vdd} 200n 0)
ben en 0 v = v(vdd)*v(en_ctl)
ven_ctl en_ctl 0 pwl(0 1 1 1)
vrst amp_rst 0 0
voen out_en 0 0
vph1 cm_ph1 0 0
vph2 cm_ph2 0 0

* blocks; viref carries the copy of the reference into sum_amp, two units of it
xbias vdd 0 en ibias vbp vcasp vcasn vcm bias_gen
viref ibias ibias_amp 0
xamp vdd 0 en hold hold hold hold hold hold hold hold sum_p sum_n sum_p sum_n
+ cm_out cm_out cm_ph1 cm_ph2 amp_rst out_en out_p out_n ibias_amp vbp vcasp vcasn vcm sum_amp
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p
vres hold_src 0 0.45
rres hold_src hold 1k

.control
save i(viref) ibias
tran 1n 600n
meas tran iref_ramp avg i(viref) from=500n to=600n > /dev/null
let iref_ua = iref_ramp*1e6/2
let icopy_ua = iref_ramp*1e6
echo "iref_ua = $&iref_ua"
echo "icopy_ua = $&icopy_ua"

alter @vramp[pwl] = [ 0 0 1 0 ]
alter @ven_ctl[pwl] = [ 0 0 100n 0 100.05n 1 ]
tran 1n 500n
meas tran iref_enable avg i(viref) from=400n to=500n > /dev/null
let iref_ua = iref_enable*1e6/2
let icopy_ua = iref_enable*1e6
* start time from the ibias node, because the branch current rings from step to step
let vb_final = 0
meas tran vb_final avg v(ibias) from=400n to=500n > /dev/null
let start_ns = (vecmax((abs(v(ibias) - vb_final) gt 0.02*vb_final)*time) - 100n)*1e9
echo "iref_ua = $&iref_ua"
echo "icopy_ua = $&icopy_ua"
echo "start_ns = $&start_ns"
.endc
.end
