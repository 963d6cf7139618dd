* sum_amp: folded-cascode summing amplifier with switched-capacitor CMFB
.subckt sum_amp vdd vss en res_p0 res_n0 res_p1 res_n1 res_p2 res_n2 res_p3 res_n3 sum_p sum_n in_p in_n
+ cm_out cm_gate cm_ph1 cm_ph2 amp_rst out_en out_p out_n ibias vbp vcasp vcasn vcm

* enable and supply header
* The lvt current sources leak about 15 nA/um at ff_hot with their gates at vdd, so an hvt header cuts them off.
xeinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the header gate
xeinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the header gate
xhdr vddi enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 $ 1.9 mA, about 16 mV drop
xoffp vbp en vddi vddi sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xoffn ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the mirrors multiplying leakage
xoffc cm_out enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the sinks off

* NMOS bias from the reference copy
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 40 uA, so that ibias charges its 1 pF of gates in time

* source followers, positive side
xsp0 fol_p0 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xsp1 fol_p1 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xsp2 fol_p2 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xsp3 fol_p3 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xfp0 vss res_p0 fol_p0 fol_p0 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well
xfp1 vss res_p1 fol_p1 fol_p1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well
xfp2 vss res_p2 fol_p2 fol_p2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well
xfp3 vss res_p3 fol_p3 fol_p3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well

* source followers, negative side
xsn0 fol_n0 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xsn1 fol_n1 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xsn2 fol_n2 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xsn3 fol_n3 vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x unit, about 36 uA: more breaks 13 mW with the drawn array, less costs amp bandwidth at ss_cold
xfn0 vss res_n0 fol_n0 fol_n0 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well
xfn1 vss res_n1 fol_n1 fol_n1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well
xfn2 vss res_n2 fol_n2 fol_n2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well
xfn3 vss res_n3 fol_n3 fol_n3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ body on source, own n-well

* summing capacitors, about 72 fF, top plate on the summing node
xcsp0 sum_p fol_p0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsp1 sum_p fol_p1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsp2 sum_p fol_p2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsp3 sum_p fol_p3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn0 sum_n fol_n0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn1 sum_n fol_n1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn2 sum_n fol_n2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn3 sum_n fol_n3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* feedback network, C_F about 144 fF for a gain of 2
xcfp sum_p ota_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcfn sum_n ota_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xrfp sum_p ota_p vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ about 1.8 Mohm, high-pass below 1 MHz at ff_hot
xrfn sum_n ota_n vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ about 1.8 Mohm, high-pass below 1 MHz at ff_hot
xrstp sum_p amp_rst ota_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts C_F in reset
xrstn sum_n amp_rst ota_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts C_F in reset

* input pair and tail
* Every device of a mirror family is drawn in fingers of the 4 um unit, because the kit bins its
* models on the finger width, and a single 220 um stripe ran 3 % above 55 unit diodes.
xinp fold_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 540 uA, gm sets the bandwidth
xinn fold_n in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 540 uA, gm sets the bandwidth
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=224 l=0.5 nf=56 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 56 units, 1080 uA

* folded cascode
xtopp fold_p vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=48 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 48 units, 750 uA, 0.38 V across it
xtopn fold_n vbp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=192 l=0.5 nf=48 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 48 units, 750 uA, 0.38 V across it
xcpp ota_p vcasp fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ 210 uA, wide for headroom at ff_hot
xcpn ota_n vcasp fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ 210 uA, wide for headroom at ff_hot
xcnp ota_p vcasn sink_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 210 uA, output resistance
xcnn ota_n vcasn sink_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 210 uA, output resistance
xskp sink_p cm_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 units, 210 uA, gate from the CMFB
xskn sink_n cm_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 units, 210 uA, gate from the CMFB

* output pole with the 0.5 pF load
* The feedback and the CMFB sense the OTA's own outputs ahead of it, so the loops do not see it.
* The pole sets 5 to 6 dB of the alias rejection at 260 MHz and costs 0.3 to 0.4 dB at 50 MHz. The
* resistor must stay above about 1.5 kohm, because below it the OTA sees the load and its own
* closed-loop bandwidth falls under 210 MHz at the slow corners.
xrop ota_p out_p vss sky130_fd_pr__res_high_po w=1 l=4.0 $ about 1.65 kohm, 110 MHz at ss_hot with its poly at its highest
xron ota_n out_n vss sky130_fd_pr__res_high_po w=1 l=4.0 $ about 1.65 kohm, 110 MHz at ss_hot with its poly at its highest

* CMFB sensing capacitors, about 32 fF
xc1p ota_p cm_out sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n ota_n cm_out sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* CMFB switched capacitors, about 32 fF
* C2 is charged to cm_held - cm_ref on cm_ph1, which is where C1 sat at the end of reset.
* Minimum switches on a C2 as large as C1 keep their charge from offsetting the CM by more than a
* few mV, since the reset state is taken with the phases standing.
xc2p top_p bot_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2n top_n bot_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs1tp top_p cm_ph1 cm_held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs1bp bot_p cm_ph1 cm_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs2tp top_p cm_ph2 ota_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs2bp bot_p cm_ph2 cm_out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs1tn top_n cm_ph1 cm_held vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs1bn bot_n cm_ph1 cm_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs2tn top_n cm_ph2 ota_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xs2bn bot_n cm_ph2 cm_out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch

* CMFB references, held from reset
* In reset cm_held samples the output CM that the servo below has set, and cm_ref the sink gate
* voltage that holds it. After reset both hold for C2, so the switched capacitors start in their own
* steady state and do not pull against the servo's offset after release.
* C2 needs no preset of its own: cm_ph1 stands high through reset in the slice, and a running ph2
* would short the outputs to the references through such a preset.
xref cm_ref vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ about 200 fF, so that switch charge moves it by 1 to 2 mV
xprc cm_out amp_rst cm_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its charge lands on cm_ref
xheld cm_held vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ about 200 fF
xhnp cm_held amp_rst ota_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ samples ota_p
xhnn cm_held amp_rst ota_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ samples ota_n
xhpp cm_held rstb ota_p vddi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the CM at ss_cold, cancels charge
xhpn cm_held rstb ota_n vddi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the CM at ss_cold, cancels charge
xvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ about 200 fF, steadies vcm against the servo gate charge

* CM servo
* A degenerated pair compares the output CM with vcm and integrates the error on cm_out. Its inputs
* are gates, so vcm carries no preset current. Degeneration keeps its gain under the C1 path of the
* CM loop for stability, while the tails still give 9 uA to slew cm_out up from power-down. It stays
* on after reset, so a reset that ends before the bias has settled costs CM settling time, not a
* wrong CM for the whole burst.
xsvap srv_a ota_p srv_sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ senses ota_p
xsvan srv_a ota_n srv_sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ senses ota_n
xsvbp cm_out vcm srv_sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsvap
xsvbn cm_out vcm srv_sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xsvan
xsvrd srv_sa srv_sb vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm
xsvta srv_sa ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 9 uA
xsvtb srv_sb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 9 uA
xsvla srv_a srv_a vddi vddi sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, long so that its drain sits near cm_out
xsvlb cm_out srv_a vddi vddi sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
xrinv_p rstb amp_rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, it sits off through power-down
xrinv_n rstb amp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* output clamp while out_en is low
xoinv_p out_enb out_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xoinv_n out_enb out_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
xclamp out_p out_enb out_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm across the outputs
* The output CM stands near 1.6 V through reset until the servo takes it down after release, which
* cuts the NMOS off, so a PMOS carries the clamp there.
xclampp out_p out_en out_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the kit's shortest lvt PMOS, twice the NMOS width for its lower mobility

* wire loads
cw_vbp vbp vss 20f $ 100 um
cw_fol_p0 fol_p0 vss 6f $ 10 um plus the follower n-well
cw_fol_p1 fol_p1 vss 6f $ 10 um plus the follower n-well
cw_fol_p2 fol_p2 vss 6f $ 10 um plus the follower n-well
cw_fol_p3 fol_p3 vss 6f $ 10 um plus the follower n-well
cw_fol_n0 fol_n0 vss 6f $ 10 um plus the follower n-well
cw_fol_n1 fol_n1 vss 6f $ 10 um plus the follower n-well
cw_fol_n2 fol_n2 vss 6f $ 10 um plus the follower n-well
cw_fol_n3 fol_n3 vss 6f $ 10 um plus the follower n-well
cw_res_p0 res_p0 vss 2f $ 10 um
cw_res_p1 res_p1 vss 2f $ 10 um
cw_res_p2 res_p2 vss 2f $ 10 um
cw_res_p3 res_p3 vss 2f $ 10 um
cw_res_n0 res_n0 vss 2f $ 10 um
cw_res_n1 res_n1 vss 2f $ 10 um
cw_res_n2 res_n2 vss 2f $ 10 um
cw_res_n3 res_n3 vss 2f $ 10 um
cw_sum_p sum_p vss 8f $ 40 um
cw_sum_n sum_n vss 8f $ 40 um
cw_in_p in_p vss 2f $ 10 um
cw_in_n in_n vss 2f $ 10 um
cw_tail tail vss 2f $ 10 um
cw_fold_p fold_p vss 4f $ 20 um
cw_fold_n fold_n vss 4f $ 20 um
cw_sink_p sink_p vss 2f $ 10 um
cw_sink_n sink_n vss 2f $ 10 um
cw_ota_p ota_p vss 8f $ 40 um
cw_ota_n ota_n vss 8f $ 40 um
cw_out_p out_p vss 4f $ 20 um
cw_out_n out_n vss 4f $ 20 um
cw_cm_out cm_out vss 4f $ 20 um
cw_cm_gate cm_gate vss 4f $ 20 um
cw_cm_ref cm_ref vss 4f $ 20 um
cw_cm_held cm_held vss 4f $ 20 um
cw_srv_a srv_a vss 2f $ 10 um
cw_srv_sa srv_sa vss 1f $ 5 um
cw_srv_sb srv_sb vss 1f $ 5 um
cw_rstb rstb vss 2f $ 10 um
cw_top_p top_p vss 1f $ 5 um
cw_top_n top_n vss 1f $ 5 um
cw_bot_p bot_p vss 1f $ 5 um
cw_bot_n bot_n vss 1f $ 5 um
cw_out_enb out_enb vss 2f $ 10 um
cw_vcasp vcasp vss 4f $ 20 um
cw_vcasn vcasn vss 4f $ 20 um
cw_vcm vcm vss 4f $ 20 um
cw_ibias ibias vss 4f $ 20 um
cw_cm_ph1 cm_ph1 vss 4f $ 20 um
cw_cm_ph2 cm_ph2 vss 4f $ 20 um
cw_amp_rst amp_rst vss 4f $ 20 um
cw_out_en out_en vss 2f $ 10 um
cw_en en vss 2f $ 10 um
cw_enb enb vss 10f $ 50 um
cw_vddi vddi vss 20f $ 100 um
.ends sum_amp
