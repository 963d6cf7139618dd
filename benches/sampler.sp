* Sampler array testbench
.include ../circuits/sampler_array.sp
.param vdd=1.8

xdut vss rfa_p rfa_n rfb_p rfb_n lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3 rs0 rs1 rs2 rs3
+ res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sampler_array
vvss vss 0 0

* RF sources through 50 ohm
* The 10 ps step on rfa keeps the 10-90 % time within 1 % of 2.2 tau.
* In the memory phase both sides of each antenna get the same hold voltage, so the new sample is
* zero and only the old C_R voltage differs. The phase runs twice, with the old sample at +20 mV
* and then at -20 mV. The difference of the two cancels the resampler's charge injection, whose
* mismatch between the sides would otherwise read as memory. A new sample of zero also keeps the
* injection's signal-dependent part (about a fifth of a 20 mV step on C_R) out of the figure.
vsa_p sa_p 0 pwl(0 0.45 1.5n 0.45 1.51n 0.46 6.5n 0.46 6.55n 0.44 20n 0.44 20.01n 0.46)
vsa_n sa_n 0 pwl(0 0.45 1.5n 0.45 1.51n 0.44 10.5n 0.44 10.55n 0.46 14.5n 0.46 14.55n 0.44)
vsb_p sb_p 0 pwl(0 0.45 3.2n 0.45 3.25n 0.46 10.5n 0.46 10.55n 0.44 14.5n 0.44 14.55n 0.46)
vsb_n sb_n 0 pwl(0 0.45 3.2n 0.45 3.25n 0.44 6.5n 0.44 6.55n 0.46)
rsa_p sa_p rfa_p 50
rsa_n sa_n rfa_n 50
rsb_p sb_p rfb_p 50
rsb_n sb_n rfb_n 50

* mixer time constants, branch 1 and branch 3 (the longest gate and hold wiring in the layout)
vlo_ap1 lo_ap1 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 40n)
vlo_ap3 lo_ap3 0 pulse(0 {vdd} 19n 50p 50p 2.95n 40n)

* memory, branch 0
vlo_ap0 lo_ap0 0 pwl(0 0 3.5n 0 3.55n {vdd} 9.5n {vdd} 9.55n 0 11.5n 0 11.55n {vdd} 17.5n {vdd} 17.55n 0)
vlo_bp0 lo_bp0 0 pwl(0 0 3.5n 0 3.55n {vdd} 9.5n {vdd} 9.55n 0 11.5n 0 11.55n {vdd} 17.5n {vdd} 17.55n 0)
vrs0 rs0 0 pwl(0 0 3.5n 0 3.55n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 10.15n {vdd} 10.2n 0
+ 11.5n 0 11.55n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd} 18.15n {vdd} 18.2n 0)

* resampler on resistance, branch 2
* These are held on from the operating point, so the drop is a DC figure. hold_ap2 floats,
* so the whole 20 uA flows through xres_bp2.
vlo_bp2 lo_bp2 0 {vdd}
vrs2 rs2 0 {vdd}
iron res_p2 0 20u

* idle gates
vlo_idle lo_idle 0 0
vlo_ap2 lo_ap2 lo_idle 0
vlo_an0 lo_an0 lo_idle 0
vlo_an1 lo_an1 lo_idle 0
vlo_an2 lo_an2 lo_idle 0
vlo_an3 lo_an3 lo_idle 0
vlo_bp1 lo_bp1 lo_idle 0
vlo_bp3 lo_bp3 lo_idle 0
vlo_bn0 lo_bn0 lo_idle 0
vlo_bn1 lo_bn1 lo_idle 0
vlo_bn2 lo_bn2 lo_idle 0
vlo_bn3 lo_bn3 lo_idle 0
vrs1 rs1 lo_idle 0
vrs3 rs3 lo_idle 0

* buffer inputs of the summing amplifier
cbuf_p0 res_p0 0 10f
cbuf_n0 res_n0 0 10f
cbuf_p1 res_p1 0 10f
cbuf_n1 res_n1 0 10f
cbuf_p2 res_p2 0 10f
cbuf_n2 res_n2 0 10f
cbuf_p3 res_p3 0 10f
cbuf_n3 res_n3 0 10f

.control
tran 1p 22n 0 5p

* mixer step response on hold_ap1
meas tran vstart find v(xdut.hold_ap1) at=1.49n > /dev/null
meas tran vend find v(xdut.hold_ap1) at=2.95n > /dev/null
let v10 = vstart + 0.1*(vend - vstart)
let v90 = vstart + 0.9*(vend - vstart)
meas tran t10 when v(xdut.hold_ap1)=v10 rise=1 from=1.49n > /dev/null
meas tran t90 when v(xdut.hold_ap1)=v90 rise=1 from=1.49n > /dev/null
meas tran vstart3 find v(xdut.hold_ap3) at=19.99n > /dev/null
meas tran vend3 find v(xdut.hold_ap3) at=21.9n > /dev/null
let v10_3 = vstart3 + 0.1*(vend3 - vstart3)
let v90_3 = vstart3 + 0.9*(vend3 - vstart3)
meas tran t10_3 when v(xdut.hold_ap3)=v10_3 rise=1 from=19.99n > /dev/null
meas tran t90_3 when v(xdut.hold_ap3)=v90_3 rise=1 from=19.99n > /dev/null

* resampler drop at 20 uA
let drop = v(xdut.hold_bp2) - v(res_p2)
meas tran vdrop avg drop from=0.5n to=1.5n > /dev/null

* resamples of branch 0, differential, in both orders
let dres = v(res_p0) - v(res_n0)
let dhold = (v(xdut.hold_ap0) + v(xdut.hold_bp0) - v(xdut.hold_an0) - v(xdut.hold_bn0))/2
meas tran vold find dres at=9.95n > /dev/null
meas tran vshare find dhold at=9.95n > /dev/null
meas tran vafter find dres at=10.8n > /dev/null
meas tran vold2 find dres at=17.95n > /dev/null
meas tran vshare2 find dhold at=17.95n > /dev/null
meas tran vafter2 find dres at=18.8n > /dev/null

let mixer_tau1_ps = (t90 - t10)/2.2*1e12
let mixer_tau3_ps = (t90_3 - t10_3)/2.2*1e12
let mixer_tau_ps = mixer_tau1_ps
if mixer_tau3_ps > mixer_tau1_ps
  let mixer_tau_ps = mixer_tau3_ps
end
let ron_rs_ohm = vdrop/20e-6
let memory = ((vafter - vshare) - (vafter2 - vshare2))/((vold - vshare) - (vold2 - vshare2))
echo "mixer_tau1_ps = $&mixer_tau1_ps"
echo "mixer_tau3_ps = $&mixer_tau3_ps"
echo "mixer_tau_ps = $&mixer_tau_ps"
echo "ron_rs_ohm = $&ron_rs_ohm"
echo "memory = $&memory"

* leakage with every gate low, before the first pulse
* The new operating point leaves the floating hold and res nodes at their leakage balance,
* as after a long sleep.
alter vlo_bp2 dc=0
alter vrs2 dc=0
alter iron dc=0
tran 1p 0.4n
let ioff = abs(i(vsa_p)) + abs(i(vsa_n)) + abs(i(vsb_p)) + abs(i(vsb_n))
meas tran ileak avg ioff from=0.1n to=0.4n > /dev/null
let idd_off_na = ileak*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
