* amp_ac: sum_amp small-signal response from one branch's res nodes, for the slice model
.include ../circuits/sum_amp.sp
.include ../circuits/bias_gen.sp
.param vdd=1.8

* supplies and controls, reset released, ph1 standing high as at the start of a burst
vdd_amp vdd_amp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
ven en 0 {vdd}
voen out_en 0 {vdd}
vrst amp_rst 0 0
vph1 cm_ph1 0 {vdd}
vph2 cm_ph2 0 0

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
save res_p0 res_n0 xamp.fol_p0 xamp.fol_n0 xamp.ota_p xamp.ota_n out_p out_n
op
ac dec 40 100k 10g

* every response is taken against the res nodes themselves, so the 1 kohm feed drops out
let input = v(res_p0) - v(res_n0)
let follower = (v(xamp.fol_p0) - v(xamp.fol_n0))/input
let closed = (v(xamp.ota_p) - v(xamp.ota_n))/input
let port = (v(out_p) - v(out_n))/input
let closed_db = db(closed)
let port_db = db(port)
let follower_mag = mag(follower)
let closed_mag = mag(closed)
let closed_phase = cph(closed)*180/pi

meas ac follower_gain find follower_mag at=10meg > /dev/null
meas ac amp_gain find closed_mag at=10meg > /dev/null
meas ac amp_phase_deg find closed_phase at=10meg > /dev/null
meas ac closed_mid find closed_db at=10meg > /dev/null
meas ac closed_50 find closed_db at=50meg > /dev/null
meas ac port_50 find port_db at=50meg > /dev/null
let closed_3db = closed_mid - 3
meas ac f_high when closed_db=closed_3db fall=last > /dev/null
meas ac f_low when closed_db=closed_3db rise=1 > /dev/null

* the port's extra loss at 50 MHz gives the output pole
let output_loss_db = closed_50 - port_50
let output_pole_hz = 50e6/sqrt(10^(output_loss_db/10) - 1)
let bw_mhz = f_high/1e6
let hp_khz = f_low/1e3
let output_pole_mhz = output_pole_hz/1e6
echo "follower_gain = $&follower_gain"
echo "amp_gain = $&amp_gain"
echo "amp_phase_deg = $&amp_phase_deg"
echo "bw_mhz = $&bw_mhz"
echo "hp_khz = $&hp_khz"
echo "output_loss_db = $&output_loss_db"
echo "output_pole_mhz = $&output_pole_mhz"
.endc
.end
