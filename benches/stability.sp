sum_amp differential and common-mode loop gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/sum_amp.sp
.include ../circuits/bias_gen.sp
.param vdd=1.8

* supplies and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst amp_rst 0 0
voen out_en 0 {vdd}

* The AC state holds cm_ph2 high, so C2 sits across C1 and the CM loop has its highest gain.
vph1 cm_ph1 0 0
vph2 cm_ph2 0 {vdd}

* blocks and loads
xbias vdd 0 en ibias vbp vcasp vcasn vcm bias_gen
xamp vdd 0 en res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sum_p sum_n in_p in_n
+ cm_out cm_gate cm_ph1 cm_ph2 amp_rst out_en out_p out_n ibias vbp vcasp vcasn vcm sum_amp
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p

* held samples, all four C_S on each summing node
vres hold 0 0.45
rres_p0 hold res_p0 1k
rres_n0 hold res_n0 1k
rres_p1 hold res_p1 1k
rres_n1 hold res_n1 1k
rres_p2 hold res_p2 1k
rres_n2 hold res_n2 1k
rres_p3 hold res_p3 1k
rres_n3 hold res_n3 1k

* differential loop break
lbreak_p sum_p in_p 1k
lbreak_n sum_n in_n 1k
cinj_p in_p inj_p 1
cinj_n in_n inj_n 1
vinj_p inj_p 0 dc 0 ac 0.5
vinj_n inj_n 0 dc 0 ac -0.5
* The break takes the OTA gates (cgg about 40 fF at every corner) off the summing nodes, so we put them back.
cgate_p sum_p 0 40f
cgate_n sum_n 0 40f

* common-mode loop break
lbreak_cm cm_out cm_gate 1k
cinj_cm cm_gate inj_cm 1
vinj_cm inj_cm 0 dc 0 ac 0
* The two sink gates (about 75 fF each) leave cm_out with the break.
cgate_cm cm_out 0 150f

* cm_out has no DC path in a static phase. This stand-in gives it the level that the
* switched capacitors settle to, through 1 Gohm so that it is open at loop frequencies.
ecm_dc cm_dc 0 vol='v(ibias) + (v(out_p) + v(out_n))/2 - v(vcm)'
rcm_dc cm_dc cm_out 1g

.control
op
ac dec 40 1k 10g
let loop = -(v(sum_p) - v(sum_n))/(v(in_p) - v(in_n))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 > /dev/null
meas ac phase_at_ugf find loop_deg when loop_db=0 > /dev/null
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"

alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @vinj_cm[acmag] = 1
ac dec 40 1k 10g
let cm_loop = -v(cm_out)/v(cm_gate)
let cm_loop_db = db(cm_loop)
let cm_loop_deg = 180/pi*cph(cm_loop)
meas ac cm_ugf when cm_loop_db=0 > /dev/null
meas ac cm_phase_at_ugf find cm_loop_deg when cm_loop_db=0 > /dev/null
let cm_pm = 180 + cm_phase_at_ugf
let cm_ugf_mhz = cm_ugf/1e6

echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
