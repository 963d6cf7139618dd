sum_amp differential and common-mode loop gain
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

* Tian probes
* Each break has a series voltage source and a shunt current source on its driving side, so the
* loads on both sides stay in place. Both are zero at DC, which keeps the loops closed for the op.
vprobe_p in_p sum_p dc 0 ac 0
vprobe_n in_n sum_n dc 0 ac 0
iprobe_p 0 sum_p dc 0 ac 0
iprobe_n 0 sum_n dc 0 ac 0
vprobe_cm cm_gate cm_out dc 0 ac 0
iprobe_cm 0 cm_out dc 0 ac 0

.control
save sum_p sum_n in_p in_n cm_out cm_gate i(vprobe_p) i(vprobe_n) i(vprobe_cm)
op

* differential loop, voltage then current injection
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 40 1k 20g
let tv = -(v(sum_p) - v(sum_n))/(v(in_p) - v(in_n))
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 40 1k 20g
let di = i(vprobe_p) - i(vprobe_n)
let ti = -(di + 1)/di
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let freq = real(frequency)
let n = length(freq)
let k = vector(n)

* Crossings are found on the vectors, so that a missing one gives a note instead of a void run.
* Unity gain is the last fall through 0 dB, the phase crossing the first fall through -180 deg.
let k0 = vecmax((loop_db gt 0)*k)
if k0 lt n - 1
  let a = loop_db[k0]/(loop_db[k0] - loop_db[k0 + 1])
  let ugf_mhz = (freq[k0] + a*(freq[k0 + 1] - freq[k0]))/1e6
  let pm = 180 + loop_deg[k0] + a*(loop_deg[k0 + 1] - loop_deg[k0])
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "note: the differential loop gain stays above 0 dB up to 20 GHz"
end
if vecmin(loop_deg) lt -180
  let k1 = vecmin((loop_deg lt -180)*k + (loop_deg ge -180)*n)
  let a = (loop_deg[k1 - 1] + 180)/(loop_deg[k1 - 1] - loop_deg[k1])
  let f180_mhz = (freq[k1 - 1] + a*(freq[k1] - freq[k1 - 1]))/1e6
  let gm = -(loop_db[k1 - 1] + a*(loop_db[k1] - loop_db[k1 - 1]))
  echo "gm_db = $&gm"
  echo "f180_mhz = $&f180_mhz"
else
  echo "note: the differential loop phase stays above -180 deg up to 20 GHz"
end

* common-mode loop, voltage then current injection
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_cm[acmag] = 1
ac dec 40 1k 20g
let tv_cm = -v(cm_out)/v(cm_gate)
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 40 1k 20g
let ti_cm = -(i(vprobe_cm) + 1)/i(vprobe_cm)
let cm_loop = (ac3.tv_cm*ti_cm - 1)/(ac3.tv_cm + ti_cm + 2)
let cm_loop_db = db(cm_loop)
let cm_loop_deg = 180/pi*cph(cm_loop)
let freq = real(frequency)
let n = length(freq)
let k = vector(n)
let k0 = vecmax((cm_loop_db gt 0)*k)
if k0 lt n - 1
  let a = cm_loop_db[k0]/(cm_loop_db[k0] - cm_loop_db[k0 + 1])
  let cm_ugf_mhz = (freq[k0] + a*(freq[k0 + 1] - freq[k0]))/1e6
  let cm_pm = 180 + cm_loop_deg[k0] + a*(cm_loop_deg[k0 + 1] - cm_loop_deg[k0])
  echo "cm_pm_deg = $&cm_pm"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
else
  echo "note: the common-mode loop gain stays above 0 dB up to 20 GHz"
end
if vecmin(cm_loop_deg) lt -180
  let k1 = vecmin((cm_loop_deg lt -180)*k + (cm_loop_deg ge -180)*n)
  let a = (cm_loop_deg[k1 - 1] + 180)/(cm_loop_deg[k1 - 1] - cm_loop_deg[k1])
  let cm_f180_mhz = (freq[k1 - 1] + a*(freq[k1] - freq[k1 - 1]))/1e6
  let cm_gm = -(cm_loop_db[k1 - 1] + a*(cm_loop_db[k1] - cm_loop_db[k1 - 1]))
  echo "cm_gm_db = $&cm_gm"
  echo "cm_f180_mhz = $&cm_f180_mhz"
else
  echo "note: the common-mode loop phase stays above -180 deg up to 20 GHz"
end

set wr_singlescale
wrdata loop_gain.txt ac2.loop_db ac2.loop_deg cm_loop_db cm_loop_deg
.endc
.end
