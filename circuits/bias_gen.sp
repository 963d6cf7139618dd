* bias_gen: constant-gm reference with start-up and enable
.subckt bias_gen vdd vss en ibias vbp vcasp vcasn vcm

* enable inverter
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* supply header
* The lvt mirrors leak about 15 nA/um at ff_hot with their gates at vdd, so an hvt header cuts them off.
xhdr vddb enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA, under 10 mV drop

* constant-gm core, K = 8
* The NMOS pair runs in weak inversion, like the amplifier input pair, so that gm tracks over corners.
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit diode
xm2 vbp vbn nres vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 8x unit
xm3 vbn vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, 20 uA
xm4 vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, 20 uA
xrs nres vss vss sky130_fd_pr__res_high_po w=0.35 l=4 $ about 4.6 kohm, sets 20 uA at tt

* reference copies
xm5 ibias vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 40 uA into sum_amp, charges ibias twice as fast at wake-up
xm6 vcasn vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit
xm7 vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak diode, leaves about 0.25 V on the sinks
xm8 vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS unit
xm9 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak diode, leaves about 0.3 V on the PMOS sources

* output common-mode reference, 0.55 vdd
xrt vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 0.45 of about 100 kohm
xrb vcm ndiv vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 0.55 of about 100 kohm
xmdiv ndiv en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* power-down clamps
xoffp vbp en vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xoffc vcasn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* start-up
* kick is pulled high while the core is off and pulls vbp down through xsu_i.
* Once xm1 conducts, xsu_s wins against the pull-up and xsu_i turns off. The pull-up is strong
* enough to raise kick in a few ns, because the first cut took 65 ns at tt and 114 ns at ss_cold
* to bias the amplifier.
xsu_p kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 6 uA, under a third of what xsu_s sinks once started
xsu_s kick vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NMOS unit
xsu_c kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds kick low in power-down
xsu_i vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ start current

* wire loads
cw_en en vss 2f $ 10 um
cw_enb enb vss 2f $ 10 um
cw_vddb vddb vss 4f $ 20 um
cw_vbn vbn vss 6f $ 30 um
cw_vbp vbp vss 20f $ 100 um, runs to sum_amp
cw_nres nres vss 2f $ 10 um
cw_ibias ibias vss 20f $ 100 um, runs to sum_amp
cw_vcasn vcasn vss 20f $ 100 um, runs to sum_amp
cw_vcasp vcasp vss 20f $ 100 um, runs to sum_amp
cw_vcm vcm vss 20f $ 100 um, runs to sum_amp
cw_ndiv ndiv vss 1f $ 5 um
cw_kick kick vss 2f $ 10 um
.ends bias_gen
