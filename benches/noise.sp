* noise: noise figure estimate from .noise, antenna A positive switches and resampler of branch 0 held on
.include ../circuits/sampler_array.sp
.include ../circuits/sum_amp.sp
.include ../circuits/bias_gen.sp
.param vdd=1.8

* ngspice has no periodic noise analysis, so this is an estimate: one branch's path from
* antenna A to the output is held on, and the output noise is referred to the antenna through
* that static path's gain. Noise folding of the sampled path is not counted.
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vout_en out_en 0 {vdd}
vrst amp_rst 0 0

* One static CMFB phase
vph1 cm_ph1 0 0
vph2 cm_ph2 0 {vdd}

* Antenna A from one differential source, 50 ohm per side; antenna B idle at 0.45 V
vin in 0 dc 0 ac 1
ea_p sa_p 0 vol='0.45 + v(in)/2'
ea_n sa_n 0 vol='0.45 - v(in)/2'
ra_p sa_p rfa_p 50
ra_n sa_n rfa_n 50
vb sb 0 0.45
rb_p sb rfb_p 50
rb_n sb rfb_n 50

* Gates: branch 0 antenna A positive switches and resampler on, all others off
von on 0 {vdd}
voff off 0 0
xsampler 0 rfa_p rfa_n rfb_p rfb_n on off off off off off off off off off off off off off off off
+ on off off off res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sampler_array
xamp vdd 0 en res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sum_p sum_n sum_p sum_n
+ cm_ctl cm_ctl cm_ph1 cm_ph2 amp_rst out_en out_p out_n ibias vbp vcasp vcasn vcm sum_amp
xbias vdd 0 en ibias vbp vcasp vcasn vcm bias_gen
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p

* Held branches 1 to 3 rest at the input common mode through their own switches in operation
rhold_p1 res_p1 sb 1g
rhold_n1 res_n1 sb 1g
rhold_p2 res_p2 sb 1g
rhold_n2 res_n2 sb 1g
rhold_p3 res_p3 sb 1g
rhold_n3 res_n3 sb 1g

* Kelvin temperature of the run
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg

.control
op
let tk = v(kelvin)
noise v(out_p, out_n) vin dec 20 1meg 100meg
* point 20 of 20 a decade from 1 MHz is 10 MHz
let frequency_10 = noise1.frequency[20]
let nf = 10*log10(noise1.inoise_spectrum[20]^2/(4*1.380649e-23*op1.tk*100))
echo "note: nf_db is an estimate from .noise through the static path of one branch, at $&frequency_10 Hz"
echo "nf_db = $&nf"
.endc
.end
