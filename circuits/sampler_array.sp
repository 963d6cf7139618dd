* sampler_array: mixer and resampler switches with hold and resampling capacitors
.subckt sampler_array vss rfa_p rfa_n rfb_p rfb_n lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3 rs0 rs1 rs2 rs3
+ res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3

* antenna A mixers
* 28 um keeps (50 ohm + R_on) C_H under 0.15 ns at ss_cold, shared drain on the hold node
xmix_ap0_p hold_ap0 lo_ap0 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap0_n hold_an0 lo_ap0 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an0_p hold_an0 lo_an0 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an0_n hold_ap0 lo_an0 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap1_p hold_ap1 lo_ap1 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap1_n hold_an1 lo_ap1 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an1_p hold_an1 lo_an1 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an1_n hold_ap1 lo_an1 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap2_p hold_ap2 lo_ap2 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap2_n hold_an2 lo_ap2 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an2_p hold_an2 lo_an2 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an2_n hold_ap2 lo_an2 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap3_p hold_ap3 lo_ap3 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_ap3_n hold_an3 lo_ap3 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an3_p hold_an3 lo_an3 rfa_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_an3_n hold_ap3 lo_an3 rfa_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16

* antenna B mixers
* 28 um keeps (50 ohm + R_on) C_H under 0.15 ns at ss_cold, shared drain on the hold node
xmix_bp0_p hold_bp0 lo_bp0 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp0_n hold_bn0 lo_bp0 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn0_p hold_bn0 lo_bn0 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn0_n hold_bp0 lo_bn0 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp1_p hold_bp1 lo_bp1 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp1_n hold_bn1 lo_bp1 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn1_p hold_bn1 lo_bn1 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn1_n hold_bp1 lo_bn1 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp2_p hold_bp2 lo_bp2 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp2_n hold_bn2 lo_bp2 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn2_p hold_bn2 lo_bn2 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn2_n hold_bp2 lo_bn2 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp3_p hold_bp3 lo_bp3 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bp3_n hold_bn3 lo_bp3 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn3_p hold_bn3 lo_bn3 rfb_p vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
xmix_bn3_n hold_bp3 lo_bn3 rfb_n vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16

* resamplers
* 32 um for R_on under 55 ohm at ss_cold, shared drain on the res node
xres_ap0 res_p0 rs0 hold_ap0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_an0 res_n0 rs0 hold_an0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bp0 res_p0 rs0 hold_bp0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bn0 res_n0 rs0 hold_bn0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_ap1 res_p1 rs1 hold_ap1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_an1 res_n1 rs1 hold_an1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bp1 res_p1 rs1 hold_bp1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bn1 res_n1 rs1 hold_bn1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_ap2 res_p2 rs2 hold_ap2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_an2 res_n2 rs2 hold_an2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bp2 res_p2 rs2 hold_bp2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bn2 res_n2 rs2 hold_bn2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_ap3 res_p3 rs3 hold_ap3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_an3 res_n3 rs3 hold_an3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bp3 res_p3 rs3 hold_bp3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xres_bn3 res_n3 rs3 hold_bn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* hold capacitors, 16 units of 62.5 fF (C_H = 1.00 pF) in the common-centroid array
xch_ap0 hold_ap0 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_an0 hold_an0 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_ap1 hold_ap1 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_an1 hold_an1 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_ap2 hold_ap2 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_an2 hold_an2 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_ap3 hold_ap3 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_an3 hold_an3 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bp0 hold_bp0 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bn0 hold_bn0 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bp1 hold_bp1 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bn1 hold_bn1 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bp2 hold_bp2 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bn2 hold_bn2 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bp3 hold_bp3 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xch_bn3 hold_bn3 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16

* resampling capacitors, one unit each
* A single unit keeps C_R / (2 C_H + C_R) near 0.05 with the buffer input and the switch junctions.
xcr_p0 res_p0 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_n0 res_n0 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_p1 res_p1 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_n1 res_n1 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_p2 res_p2 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_n2 res_n2 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_p3 res_p3 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr_n3 res_n3 vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

* The array's dummy units have both plates on vss; LVS drops them as shorted, so they are not listed.
* Wiring capacitance comes from the extracted layout.
.ends sampler_array
