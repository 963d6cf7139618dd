* delay_slice: the JulDelaySampler slice, wiring of the four blocks
.include sampler_array.sp
.include lo_gen.sp
.include sum_amp.sp
.include bias_gen.sp

.subckt delay_slice vdd vss rfa_p rfa_n rfb_p rfb_n clk_ip clk_in clk_qp clk_qn
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3
+ bias_en clk_en cnt_rst_n out_en out_p out_n

xlo vdd vss clk_ip clk_in clk_qp clk_qn clk_en cnt_rst_n
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3
+ lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3
+ rs0 rs1 rs2 rs3 cm_ph1 cm_ph2 amp_rst lo_gen

xsampler vss rfa_p rfa_n rfb_p rfb_n
+ lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3
+ rs0 rs1 rs2 rs3 res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sampler_array

* Summing junction and CMFB loop are closed here, so the stability bench can open them
xamp vdd vss bias_en res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sum_p sum_n sum_p sum_n
+ cm_ctl cm_ctl cm_ph1 cm_ph2 amp_rst out_en out_p out_n ibias vbp vcasp vcasn vcm sum_amp

xbias vdd vss bias_en ibias vbp vcasp vcasn vcm bias_gen

* Top-level routes between the blocks
cw_sum_p sum_p vss 4f $ 20 um
cw_sum_n sum_n vss 4f $ 20 um
cw_cm_ctl cm_ctl vss 4f $ 20 um
cw_ibias ibias vss 20f $ 100 um
cw_vbp vbp vss 20f $ 100 um
cw_vcasp vcasp vss 20f $ 100 um
cw_vcasn vcasn vss 20f $ 100 um
cw_vcm vcm vss 20f $ 100 um
cw_cm_ph1 cm_ph1 vss 20f $ 100 um
cw_cm_ph2 cm_ph2 vss 20f $ 100 um
cw_amp_rst amp_rst vss 20f $ 100 um
.ends delay_slice
