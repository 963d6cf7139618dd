sum_amp closed-loop gain, bandwidth, power and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/sum_amp.sp
.include ../circuits/bias_gen.sp
.param vdd=1.8

* supplies and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst amp_rst 0 0
voen out_en 0 {vdd}
vph1 cm_ph1 0 pulse(0 {vdd} 0.1n 50p 50p 1.85n 4n)
vph2 cm_ph2 0 pulse(0 {vdd} 2.1n 50p 50p 1.85n 4n)

* blocks, loop closed as in the slice
xbias vdd 0 en ibias vbp vcasp vcasn vcm bias_gen
xamp vdd 0 en res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sum_p sum_n sum_p sum_n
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

* cm_out has no DC path while the phases stand still (AC). This stand-in gives it the level
* that the switched capacitors settle to, through 1 Gohm so that it is open at signal frequencies.
ecm_dc cm_dc 0 vol='v(ibias) + (v(out_p) + v(out_n))/2 - v(vcm)'
rcm_dc cm_dc cm_out 1g

.control
save v(out_p) v(out_n) i(vdd) v(vdd)
op
ac dec 40 1k 10g
let gain = db(v(out_p) - v(out_n))
meas ac gain_mid find gain at=10meg > /dev/null
let gain_3db = gain_mid - 3
meas ac f_high when gain=gain_3db fall=last > /dev/null
meas ac f_low when gain=gain_3db rise=1 > /dev/null
let bw_mhz = f_high/1e6
let hp_khz = f_low/1e3
echo "gain_db = $&gain_mid"
echo "bw_mhz = $&bw_mhz"
echo "hp_khz = $&hp_khz"

* active, CMFB switching
tran 20p 150n 0 10p
meas tran idd_on avg i(vdd) from=50n to=150n > /dev/null
meas tran vdd_on avg v(vdd) from=50n to=150n > /dev/null
let power_mw = -idd_on*vdd_on*1e3
echo "power_mw = $&power_mw"

* power-down, phases stopped and output released
alter @ven[dc] = 0
alter @voen[dc] = 0
alter @vph1[pulse] = [ 0 0 0.1n 50p 50p 1.85n 4n ]
alter @vph2[pulse] = [ 0 0 2.1n 50p 50p 1.85n 4n ]
tran 100p 100n
meas tran idd_off avg i(vdd) from=50n to=100n > /dev/null
let idd_off_ua = abs(idd_off)*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
