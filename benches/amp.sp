sum_amp closed-loop gain, bandwidth, reset release, power and power-down current
.include ../circuits/sum_amp.sp
.include ../circuits/bias_gen.sp
.param vdd=1.8
.param t_release=20n

* supplies, one per block
vdd_amp vdd_amp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
ven en 0 {vdd}
voen out_en 0 {vdd}
vrst amp_rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)

* CMFB phases, 1 ns high every 4 ns with one 1 ns cycle between them
* ph1 starts high, so that the operating point at t = 0 has C2 on its held references as in the slice.
* ph1_hold and run_gate give the slice's reset state instead (ph1 high, ph2 low) when switched in.
vph1_run ph1_run 0 pulse({vdd} 0 1.1n 50p 50p 2.95n 4n)
vph2_run ph2_run 0 pulse(0 {vdd} 2.1n 50p 50p 0.95n 4n)
vph1_hold ph1_hold 0 pwl(0 0 1 0)
vrun_gate run_gate 0 pwl(0 {vdd} 1 {vdd})
bph1 cm_ph1 0 v=max(v(ph1_run), v(ph1_hold))
bph2 cm_ph2 0 v=min(v(ph2_run), v(run_gate))

* blocks, loop closed as in the slice
xbias vdd_bias 0 en ibias vbp vcasp vcasn vcm bias_gen
xamp vdd_amp 0 en res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sum_p sum_n sum_p sum_n
+ cm_out cm_out cm_ph1 cm_ph2 amp_rst out_en out_p out_n ibias vbp vcasp vcasn vcm sum_amp
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p

* branch 0 driven differentially, the others held at 0.45 V
vsig_p sig_p 0 dc 0.45 ac 0.5
vsig_n sig_n 0 dc 0.45 ac -0.5
rres_p0 sig_p res_p0 1k
rres_n0 sig_n res_n0 1k
vres hold 0 0.45
rres_p1 hold res_p1 1k
rres_n1 hold res_n1 1k
rres_p2 hold res_p2 1k
rres_n2 hold res_n2 1k
rres_p3 hold res_p3 1k
rres_n3 hold res_n3 1k

.control
save vdd_amp out_p out_n xamp.ota_p xamp.ota_n cm_out xamp.cm_ref vcm i(vdd_amp) i(vdd_bias)

* closed loop from branch 0, reset released and the phases standing
alter @vrst[pwl] = [ 0 0 1 0 ]
op
let vsup = v(vdd_amp)
set supply = "$&vsup"
ac dec 40 1k 10g
let gain = db(v(xamp.ota_p) - v(xamp.ota_n))
let out_gain = db(v(out_p) - v(out_n))
let gain_mid = 0
let gain_50 = 0
let out_gain_50 = 0
let out_gain_260 = 0
let gain_260 = 0
let f_high = 0
let f_low = 0
let out_f_high = 0
meas ac gain_mid find gain at=10meg > /dev/null
meas ac gain_50 find gain at=50meg > /dev/null
meas ac out_gain_50 find out_gain at=50meg > /dev/null
meas ac out_gain_260 find out_gain at=260meg > /dev/null
meas ac gain_260 find gain at=260meg > /dev/null
let gain_3db = gain_mid - 3
meas ac f_high when gain=gain_3db fall=last > /dev/null
meas ac f_low when gain=gain_3db rise=1 > /dev/null
meas ac out_f_high when out_gain=gain_3db fall=last > /dev/null
let bw_mhz = f_high/1e6
let hp_khz = f_low/1e3
let out_bw_mhz = out_f_high/1e6
* loss of the output pole alone, OTA output to port
let out_loss_50 = gain_50 - out_gain_50
let out_loss_260 = gain_260 - out_gain_260
echo "gain_db = $&gain_mid"
if f_high gt 0
  echo "bw_mhz = $&bw_mhz"
end
if f_low gt 0
  echo "hp_khz = $&hp_khz"
end
if out_f_high gt 0
  echo "out_bw_mhz = $&out_bw_mhz"
end
echo "out_loss_50mhz_db = $&out_loss_50"
echo "out_loss_260mhz_db = $&out_loss_260"

* reset release, phases running through reset
alter @vrst[pwl] = [ 0 $supply 20n $supply 20.05n 0 ]
tran 20p 150n 0 10p
let cm = (v(out_p) + v(out_n))/2
let cm_ota = (v(xamp.ota_p) + v(xamp.ota_n))/2
let cm_top = 0
let cm_bottom = 0
meas tran cm_top max cm from=130n to=150n > /dev/null
meas tran cm_bottom min cm from=130n to=150n > /dev/null
let cm_ripple_mv = (cm_top - cm_bottom)*1e3
set cm_ripple = "$&cm_ripple_mv"
let vcm_mean = mean(v(vcm))
meas tran idd_amp avg i(vdd_amp) from=70n to=150n > /dev/null
meas tran idd_bias avg i(vdd_bias) from=70n to=150n > /dev/null
let power_amp_mw = -idd_amp*$supply*1e3
let power_bias_mw = -idd_bias*$supply*1e3
let power_mw = power_amp_mw + power_bias_mw
echo "power_mw = $&power_mw"
echo "power_amp_mw = $&power_amp_mw"
echo "power_bias_mw = $&power_bias_mw"
set vcm_mean = "$&vcm_mean"
set wr_singlescale
wrdata release_running.txt cm cm_ota v(cm_out) v(xamp.cm_ref) v(vcm)

* CM level, averaged over each 4 ns CMFB period, centred on the time it is given at
linearize cm
let area = integ(cm)
let n = length(area)
let cm_level = (area[200, n - 1] - area[0, n - 201])/4n
let t_level = time[200, n - 1] - 2n
let cm_final = cm_level[length(cm_level) - 1]
let after = t_level ge 20n
let cm_error = abs(cm_level - cm_final)*after
let cm_step_mv = vecmax(cm_error)*1e3
let cm_settle_ns = (vecmax((cm_error gt 5m)*t_level) - 20n)*1e9
if cm_settle_ns lt 0
  let cm_settle_ns = 0
end
echo "cm_step_mv = $&cm_step_mv"
echo "cm_settle_ns = $&cm_settle_ns"
let cm_offset_mv = (cm_final - $vcm_mean)*1e3
echo "cm_ripple_mv = $cm_ripple"
echo "cm_offset_mv = $&cm_offset_mv"

* reset release as in the slice, ph1 held high and ph2 low through reset
alter @vph1_hold[pwl] = [ 0 $supply 20.5n $supply 20.55n 0 ]
alter @vrun_gate[pwl] = [ 0 0 20n 0 20.05n $supply ]
tran 20p 150n 0 10p
let cm = (v(out_p) + v(out_n))/2
let cm_ota = (v(xamp.ota_p) + v(xamp.ota_n))/2
wrdata release_held.txt cm cm_ota v(cm_out) v(xamp.cm_ref) v(vcm)
linearize cm
let area = integ(cm)
let n = length(area)
let cm_level = (area[200, n - 1] - area[0, n - 201])/4n
let t_level = time[200, n - 1] - 2n
let cm_final = cm_level[length(cm_level) - 1]
let after = t_level ge 20n
let cm_error = abs(cm_level - cm_final)*after
let cm_step_held_mv = vecmax(cm_error)*1e3
let cm_settle_held_ns = (vecmax((cm_error gt 5m)*t_level) - 20n)*1e9
if cm_settle_held_ns lt 0
  let cm_settle_held_ns = 0
end
echo "cm_step_held_mv = $&cm_step_held_mv"
echo "cm_settle_held_ns = $&cm_settle_held_ns"

* power-down in the slice's state, reset asserted, ph1 high, output clamped
alter @ven[dc] = 0
alter @voen[dc] = 0
alter @vrst[pwl] = [ 0 $supply 1 $supply ]
alter @vph1_hold[pwl] = [ 0 $supply 1 $supply ]
alter @vrun_gate[pwl] = [ 0 0 1 0 ]
tran 1n 2u
let idd_off_amp = 0
let idd_off_bias = 0
meas tran idd_off_amp avg i(vdd_amp) from=1u to=2u > /dev/null
meas tran idd_off_bias avg i(vdd_bias) from=1u to=2u > /dev/null
let idd_off_ua = -(idd_off_amp + idd_off_bias)*1e6
let idd_off_amp_ua = -idd_off_amp*1e6
let idd_off_bias_ua = -idd_off_bias*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_amp_ua = $&idd_off_amp_ua"
echo "idd_off_bias_ua = $&idd_off_bias_ua"
.endc
.end
