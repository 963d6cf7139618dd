* lo_pulses: switch-gate pulses of one code pair for the slice model, sampler array as the load
.include ../circuits/lo_gen.sp
.include ../circuits/sampler_array.sp
.param vdd=1.8
.param code_a=0 code_b=12

* supply and controls
vsupply vdd 0 {vdd}
vclk_en clk_en 0 {vdd}
vcnt_rst_n cnt_rst_n 0 pwl(0 0 3n 0 3.1n {vdd})

* quadrature clocks through 50 ohm, 40 ps 10-90 %, clk_ip crossing mid-rail at whole ns
vclk_ip sclk_ip 0 pulse(0 {vdd} 975p 50p 50p 450p 1n)
vclk_in sclk_in 0 pulse({vdd} 0 975p 50p 50p 450p 1n)
vclk_qp sclk_qp 0 pulse(0 {vdd} 1225p 50p 50p 450p 1n)
vclk_qn sclk_qn 0 pulse({vdd} 0 1225p 50p 50p 450p 1n)
rclk_ip sclk_ip clk_ip 50
rclk_in sclk_in clk_in 50
rclk_qp sclk_qp clk_qp 50
rclk_qn sclk_qn clk_qn 50

* delay codes
vcode_a0 code_a0 0 {vdd*(code_a-2*floor(code_a/2))}
vcode_a1 code_a1 0 {vdd*(floor(code_a/2)-2*floor(code_a/4))}
vcode_a2 code_a2 0 {vdd*(floor(code_a/4)-2*floor(code_a/8))}
vcode_a3 code_a3 0 {vdd*(floor(code_a/8)-2*floor(code_a/16))}
vcode_b0 code_b0 0 {vdd*(code_b-2*floor(code_b/2))}
vcode_b1 code_b1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
vcode_b2 code_b2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
vcode_b3 code_b3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}

xlo vdd 0 clk_ip clk_in clk_qp clk_qn clk_en cnt_rst_n
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3
+ lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3
+ rs0 rs1 rs2 rs3 cm_ph1 cm_ph2 amp_rst lo_gen

* sampler array as the load, antennas idle at 0.45 V through 50 ohm
vrf rf 0 0.45
rrfa_p rf rfa_p 50
rrfa_n rf rfa_n 50
rrfb_p rf rfb_p 50
rrfb_n rf rfb_n 50
xsampler 0 rfa_p rfa_n rfb_p rfb_n lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3 rs0 rs1 rs2 rs3
+ res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sampler_array

* follower inputs and CMFB switch gates
cbuf_p0 res_p0 0 10f
cbuf_n0 res_n0 0 10f
cbuf_p1 res_p1 0 10f
cbuf_n1 res_n1 0 10f
cbuf_p2 res_p2 0 10f
cbuf_n2 res_n2 0 10f
cbuf_p3 res_p3 0 10f
cbuf_n3 res_n3 0 10f
ccm_ph1 cm_ph1 0 10f
ccm_ph2 cm_ph2 0 10f
camp_rst amp_rst 0 20f

.option klu

.control
set wr_singlescale
set wr_vecnames
save lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3 rs0 rs1 rs2 rs3
tran 10p 20n 0 10p
wrdata lo_pulses.txt v(lo_ap0) v(lo_ap1) v(lo_ap2) v(lo_ap3) v(lo_an0) v(lo_an1) v(lo_an2) v(lo_an3)
+ v(lo_bp0) v(lo_bp1) v(lo_bp2) v(lo_bp3) v(lo_bn0) v(lo_bn1) v(lo_bn2) v(lo_bn3)
+ v(rs0) v(rs1) v(rs2) v(rs3)
.endc
.end
