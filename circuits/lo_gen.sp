* lo_gen: pulse-skipping LO generator, quadrature clocks in, 16 antenna and 4 resample switch gates out

* Gate cells. Junction areas follow a 0.29 um diffusion strip beside each gate.
.subckt lo_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* input a sits next to the output
.subckt lo_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt lo_nor2 a b y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* first rotator stage, rj = not(s ? p(j+1) : pj)
* Four clocked inverters per select state with the enables next to the outputs, so an idle input
* is cut off from its output whatever its phase does. Each phase has one data pair, shared by the
* two outputs that can select it; only one of their enables conducts, so every phase sees the
* same single gate load for every code.
.subckt lo_rot1 p0 p1 p2 p3 s s_n r0 r1 r2 r3 vdd vss wn=1 wp=3
* data pairs next to the rails
xd0n n0 p0 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xd0p u0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xd1n n1 p1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xd1p u1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xd2n n2 p2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xd2p u2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xd3n n3 p3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xd3p u3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
* enables, s low: rj takes pj
xe00n r0 s_n n0 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe00p r0 s u0 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xe11n r1 s_n n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe11p r1 s u1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xe22n r2 s_n n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe22p r2 s u2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xe33n r3 s_n n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe33p r3 s u3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
* enables, s high: rj takes p(j+1)
xe01n r0 s n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe01p r0 s_n u1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xe12n r1 s n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe12p r1 s_n u2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xe23n r2 s n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe23p r2 s_n u3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xe30n r3 s n0 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xe30p r3 s_n u0 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* inverting 2:1 multiplexer, y = not(s ? d1 : d0), for the second rotator stage
* Each data transistor sits next to the output, its inner node held at the rail by its enable, so
* the gate is faster and draws less than the first stage. Here the idle input is always the
* selected one's complement, so the two select states see the same idle branch.
.subckt lo_mux2i d0 d1 s s_n y vdd vss wn=0.84 wp=1.68
xn0d y d0 n0 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xn0e n0 s_n vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp0d y d0 p0 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp0e p0 s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn1d y d1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xn1e n1 s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp1d y d1 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xp1e p1 s_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* inverter with an always-on device in series on each side, the selected half of a multiplexer
* with its select tied; it keeps the resample phases' delays scaling like the rotators' with corner
.subckt lo_cinv a y vdd vss wn=1 wp=3
xnd y a n vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xne n vdd vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpd y a p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpe p vss vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* pulse gate: the phases sit next to the output, the window bits at the bottom
* A pulse starts as s rises and ends as e falls, so only the e pull-up shapes it. The window pull-ups
* and, in the antenna gates, the s pull-up only hold an idle output high and are minimum size; a
* full-size s pull-up fights the pull-down at the start of every pulse and loads s at 1 GHz. The
* resample gates keep a full-size s pull-up (ws), since their narrow pulse is timed with it.
.subckt lo_nand4 s e w1 w0 y vdd vss wn=2 wp=3 ws=0.42
xns y s m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xne m1 e m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnw1 m2 w1 m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnw0 m3 w0 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xps y s vdd vdd sky130_fd_pr__pfet_01v8 w={ws} l=0.15 ad={ws*0.29} as={ws*0.29} pd={2*ws+0.58} ps={2*ws+0.58}
xpe y e vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpw1 y w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw0 y w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* switch driver: y = not(a and rst_n), so every switch is closed while rst_n is low
* The hvt header already removes its leakage in power-down, so the pull-up is standard Vt.
.subckt lo_drv a rst_n y vdd vss wn=12 wp=12
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid rst_n vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpr y rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch on in reset only
.ends

* transmission gate, on while en is high
.subckt lo_tg a y en en_n vdd vss wn=0.42 wp=0.84
xn y en a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y en_n a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* static latch, transparent while en is high; q follows d
.subckt lo_latch d q q_n en en_n vdd vss wn=0.42 wp=0.84
xin d x en en_n vdd vss lo_tg
xfwd x q_n vdd vss lo_inv wn={wn} wp={2*wn}
xout q_n q vdd vss lo_inv wn={wn} wp={2*wn}
xfb q x en_n en vdd vss lo_tg
.ends

* static rising-edge flop on ck, with ck_n its complement; q_n is one stage behind q
.subckt lo_dff d q q_n ck ck_n vdd vss wn=1 wp=2 wm=0.42 ws=0.84
xmin d m ck_n ck vdd vss lo_tg
xminv m mb vdd vss lo_inv wn={wm} wp={2*wm}
xmfbi mb mf vdd vss lo_inv
xmfb mf m ck ck_n vdd vss lo_tg
xsin mb s ck ck_n vdd vss lo_tg wn={ws} wp={2*ws}
xsinv s q vdd vss lo_inv wn={wn} wp={wp}
xsfbi q q_n vdd vss lo_inv wn={wn} wp={wp}
xsfb q_n s ck_n ck vdd vss lo_tg
.ends

* Dynamic cells for nodes refreshed every carrier cycle. Their clocks run whenever vddl is up, so
* no stored node floats for more than half a cycle.

* latch transparent while en is high, y = not d
.subckt lo_latchd d y en en_n vdd vss wn=1 wp=2
xin d x en en_n vdd vss lo_tg
xout x y vdd vss lo_inv wn={wn} wp={wp}
.ends

* rising-edge flop on ck; q_n is one stage behind q
.subckt lo_dffd d q q_n ck ck_n vdd vss wn=2 wp=4 ws=1
xmin d m ck_n ck vdd vss lo_tg wn={ws} wp={2*ws}
xminv m mb vdd vss lo_inv wn={ws} wp={2*ws}
xsin mb s ck ck_n vdd vss lo_tg wn={ws} wp={2*ws}
xsinv s q vdd vss lo_inv wn={wn} wp={wp}
xsbuf q q_n vdd vss lo_inv wn={wn} wp={wp}
.ends

* rising-edge flop that also drives its master, mq = d latched while ck is low
* The master holds the ring's next state from the falling clock edge on, which is the window of
* the positive pulses, so a ring needs no second register for them.
.subckt lo_dffw d mq mq_n q q_n ck ck_n vdd vss wn=2 wp=4 ws=1
xmin d m ck_n ck vdd vss lo_tg wn={ws} wp={2*ws}
xminv m mq_n vdd vss lo_inv wn={wn} wp={wp}
xmbuf mq_n mq vdd vss lo_inv wn={wn} wp={wp}
xsin mq_n s ck ck_n vdd vss lo_tg wn={ws} wp={2*ws}
xsinv s q vdd vss lo_inv wn={wn} wp={wp}
xsbuf q q_n vdd vss lo_inv wn={wn} wp={wp}
.ends

.subckt lo_gen vdd vss clk_ip clk_in clk_qp clk_qn clk_en cnt_rst_n
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3
+ lo_ap0 lo_ap1 lo_ap2 lo_ap3 lo_an0 lo_an1 lo_an2 lo_an3
+ lo_bp0 lo_bp1 lo_bp2 lo_bp3 lo_bn0 lo_bn1 lo_bn2 lo_bn3
+ rs0 rs1 rs2 rs3 cm_ph1 cm_ph2 amp_rst

* power switch
* Everything after the clock input gates runs from vddl. In power-down the hvt header opens it
* and the clamps hold every switch gate and amplifier control low.
xpd clk_en pd vdd vss lo_inv wn=0.42 wp=0.84 $ static, gates of the header and clamps
* three 400 um hvt devices, about 2 ohm together at ss_cold; the kit's bins end below 1200 um
xhdr1 vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 $ about 5 mA peak each through a third of the header
xhdr2 vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 $ about 5 mA peak each through a third of the header
xhdr3 vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58 $ about 5 mA peak each through a third of the header
xdecap1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, rides out the edge currents
xdecap2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second 1.8 pF

* clock input gates, on the ungated supply
* Each output is also the early tap of the opposite phase.
xin_ip clk_ip clk_en e2 vdd vss lo_nand2 wn=4 wp=4 $ drives a phase buffer and flop clocks
xin_qp clk_qp clk_en e3 vdd vss lo_nand2 wn=4 wp=4 $ drives a phase buffer and flop clocks
xin_in clk_in clk_en e0 vdd vss lo_nand2 wn=4 wp=4 $ drives a phase buffer and flop clocks
xin_qn clk_qn clk_en e1 vdd vss lo_nand2 wn=4 wp=4 $ drives a phase buffer and flop clocks

* phase buffers: ph0 to ph3 are I, Q, /I, /Q
* Every buffer carries one data pair of each antenna's rotator and one resample tap whatever the
* codes.
xbuf0 e2 ph0 vddl vss lo_inv wn=4 wp=8 $ two rotator data pairs and a resample tap
xbuf1 e3 ph1 vddl vss lo_inv wn=4 wp=8 $ two rotator data pairs and a resample tap
xbuf2 e0 ph2 vddl vss lo_inv wn=4 wp=8 $ two rotator data pairs and a resample tap
xbuf3 e1 ph3 vddl vss lo_inv wn=4 wp=8 $ two rotator data pairs and a resample tap

* resample taps, one inverter on each phase
* Only the taps on I and Q are used; the other two load /I and /Q alike.
xtap0 ph0 tap0 vddl vss lo_inv wn=1 wp=3 $ start of the resample's /I, the size of a rotator data pair
xtap1 ph1 tap1 vddl vss lo_inv wn=1 wp=3 $ start of the resample's /Q, the size of a rotator data pair
xtap2 ph2 tap2 vddl vss lo_inv wn=1 wp=3 $ same as xtap0, a phase buffer load; output unused
xtap3 ph3 tap3 vddl vss lo_inv wn=1 wp=3 $ same as xtap0, a phase buffer load; output unused

* reset input and code capture
xrst_in cnt_rst_n rst vddl vss lo_inv $ static, minimum
xrst_bf rst rst_n vddl vss lo_inv $ static, minimum

* Codes 13 to 15 read as 12: the quarter is forced to 0 when both cycle bits are set.
* The select lines are driven hard, because the rotator's switching inputs couple onto them and
* a weak select line at ss_cold let the rotator's outputs lose their duty cycle.
xclamp_a code_a3 code_a2 below12_a vddl vss lo_nand2 $ static code logic, minimum
xqa0_n code_a0 below12_a qa0_in vddl vss lo_nand2 $ static code logic, minimum
xqa1_n code_a1 below12_a qa1_in vddl vss lo_nand2 $ static code logic, minimum
xlat_a0 qa0_in qa0_n qa0 rst rst_n vddl vss lo_latch wn=2 $ select lines of the rotator
xlat_a1 qa1_in qa1_n qa1 rst rst_n vddl vss lo_latch wn=2 $ select lines of the rotator

xclamp_b code_b3 code_b2 below12_b vddl vss lo_nand2 $ static code logic, minimum
xqb0_n code_b0 below12_b qb0_in vddl vss lo_nand2 $ static code logic, minimum
xqb1_n code_b1 below12_b qb1_in vddl vss lo_nand2 $ static code logic, minimum
xlat_b0 qb0_in qb0_n qb0 rst rst_n vddl vss lo_latch wn=2 $ select lines of the rotator
xlat_b1 qb1_in qb1_n qb1 rst rst_n vddl vss lo_latch wn=2 $ select lines of the rotator

* release chain
* The counter release passes a first flop on /Q (sync1) and is then taken on Q (rel_q), on /I
* (rel_i) and on I half a cycle after rel_i (rel_h). A ring's clock runs 0.25 to 0.4 of a cycle
* behind its ending phase (tt to ss_cold), so a ring on I or /Q (q = 1 or 0) takes rel_q, the
* resample ring takes rel_i, and a ring on Q or /I (q = 2 or 3) takes rel_h. Each ring takes its
* release on the same edge as it would from rel_i, but in the mismatch sample that missed with
* rel_i the q = 0 ring's shift input now settles 555 ps before that edge and 445 ps after the one
* before (ss_cold), where rel_i behind the select pass gate and inverter left it 200 ps.
* rel_g is rel_i forced low while cnt_rst_n is low, so the amplifier's reset and the closed
* switches start at once whatever state the flops power up in, and end only through the flops.
* The rings keep the flop outputs, whose timing the margins above assume; a ring that powers up
* released reloads its preset once the chain has flushed, before cnt_rst_n rises.
* These stages run from the early taps, so the phase buffers carry no flop clocks. The first flop
* is static because it samples cnt_rst_n with no timing relation to the clocks, and the second so
* that each early tap pair carries one static flop and one latch. rel_q and rel_h are latches, open
* in the half cycle after the flop that feeds them has settled, and come out inverted.
xsync1 rst_n sync1 sync1_n e3 e1 vddl vss lo_dff $ release chain, timing set by the early taps
xsync2 sync1 rel_i rel_i_n e2 e0 vddl vss lo_dff $ release chain, timing set by the early taps
xhand rel_i rel_h_n e0 e2 vddl vss lo_latchd $ rel_h inverted, open while I is high
xrel_g rel_i_n rst rel_g vddl vss lo_nor2 $ static gate, one inverter input
xrel_gn rel_g amp_rst vddl vss lo_inv wn=1 wp=2 $ the driver-reset buffer and the amplifier's reset switches
xsyncq sync1 rel_q_n e1 e3 vddl vss lo_latchd $ rel_q inverted, open while Q is high

* antenna A phase rotator, two stages of inverting multiplexers
* Stage one turns by q0 and stage two by 2 q1, so sa, eba, sba and ea are phases q, q+1, q+2, q-1.
* Every phase buffer sees the same gate load here whatever the code, and every phase passes the
* same two gates in the same transistor positions for every code. PMOS three times the NMOS keeps
* the duty cycle at ss_cold, where the series PMOS pair is the slow edge. The S and S-bar outputs
* carry only the pulse gates' pull-downs and holders, so their second stage is smaller than the
* E one.
xra1 ph0 ph1 ph2 ph3 qa0 qa0_n ra10 ra11 ra12 ra13 vddl vss lo_rot1 wn=1 wp=3 $ two second-stage inputs on each output
xra20 ra10 ra12 qa1 qa1_n sa vddl vss lo_mux2i wn=1 wp=3 $ four pulse-gate s inputs of 1.5 um
xra21 ra11 ra13 qa1 qa1_n eba vddl vss lo_mux2i wn=1.2 wp=3.6 $ four pulse-gate e inputs of 2.6 um and a clock inverter
xra22 ra12 ra10 qa1 qa1_n sba vddl vss lo_mux2i wn=1 wp=3 $ four pulse-gate s inputs of 1.5 um
xra23 ra13 ra11 qa1 qa1_n ea vddl vss lo_mux2i wn=1.2 wp=3.6 $ four pulse-gate e inputs of 2.6 um and a clock inverter

* antenna B phase rotator
xrb1 ph0 ph1 ph2 ph3 qb0 qb0_n rb10 rb11 rb12 rb13 vddl vss lo_rot1 wn=1 wp=3 $ two second-stage inputs on each output
xrb20 rb10 rb12 qb1 qb1_n sb vddl vss lo_mux2i wn=1 wp=3 $ four pulse-gate s inputs of 1.5 um
xrb21 rb11 rb13 qb1 qb1_n ebb vddl vss lo_mux2i wn=1.2 wp=3.6 $ four pulse-gate e inputs of 2.6 um and a clock inverter
xrb22 rb12 rb10 qb1 qb1_n sbb vddl vss lo_mux2i wn=1 wp=3 $ four pulse-gate s inputs of 1.5 um
xrb23 rb13 rb11 qb1 qb1_n eb vddl vss lo_mux2i wn=1.2 wp=3.6 $ four pulse-gate e inputs of 2.6 um and a clock inverter

* resample phases
* sr is /Q one inverter late and er is /I, so the resample pulse is the fourth quarter, less one
* inverter delay at its start, its guard against the end of a code-12 negative pulse. Each starts
* from the phase edge that bounds the neighbouring antenna pulse (Q falling, I rising), and each of
* its stages switches in the same direction as the antenna path's stage at the same depth, so the
* two paths keep their order when the NMOS and PMOS speeds move apart. The series stacks in the sr
* path scale with the corner like the rotator's; with plain inverters there the start guard read
* -21 ps at tt and -111 ps at ss_cold.
xsr1 tap1 sq vddl vss lo_cinv wn=0.8 wp=2.4 $ sets the start, 150 ps at tt
xsr sq sr vddl vss lo_cinv wn=4 wp=12 $ four resample gates
xer1 tap0 ei vddl vss lo_inv wn=0.42 wp=0.84 $ sets the end, 110 ps at tt
xer ei er vddl vss lo_inv wn=2.5 wp=7.5 $ four resample gates and the resample ring's clock

* cycle rings, two-bit Johnson counters (00, 01, 11, 10 for branches 0 to 3)
* Each ring steps as its antenna's ending phase E rises and holds the window of the negative
* pulses, which it changes right after the last one ends. Its flops' masters take the next state
* as E falls, right after the last positive pulse, and hold the window of the positive pulses.
* Every window therefore changes three quarters of a cycle before the pulse it gates.
* While rel is low each ring reloads its preset on every edge. The preset is branch -m, which
* with the release edges above puts branch k in cycle k + m of the frame for every q.
* The clock pair is /E and E through one inverter each, so the two E outputs carry equal loads
* and the pair has no skew. The ring steps one inverter after /E falls and the masters follow one
* inverter after /E rises, so each window changes only after the pulses it ended have ended at
* their own gates.
xcka_i eba cka vddl vss lo_inv wn=1 wp=2 $ pass gates of two flops
xcka_n ea cka_n vddl vss lo_inv wn=1 wp=2 $ pass gates of two flops
xrel_a rel_h_n rel_a_n qa1 qa1_n vddl vss lo_tg $ static release select, minimum
xrel_a2 rel_q_n rel_a_n qa1_n qa1 vddl vss lo_tg $ static release select, minimum
xrel_an rel_a_n rel_a vddl vss lo_inv $ two pass gates
xma2_n code_a2 ma0_n vddl vss lo_inv $ static preset logic, minimum
xma3_n code_a3 ma1_n vddl vss lo_inv $ static preset logic, minimum
xma3 ma1_n ma1 vddl vss lo_inv $ static preset logic, minimum
xmxa_0 ma1_n mxa code_a2 ma0_n vddl vss lo_tg $ static preset logic, minimum
xmxa_1 ma1 mxa ma0_n code_a2 vddl vss lo_tg $ static preset logic, minimum
xda0_r ja1_n da0 rel_a rel_a_n vddl vss lo_tg $ load or shift select, minimum
xda0_p ma1 da0 rel_a_n rel_a vddl vss lo_tg $ load or shift select, minimum
xda1_r ja0 da1 rel_a rel_a_n vddl vss lo_tg $ load or shift select, minimum
xda1_p mxa da1 rel_a_n rel_a vddl vss lo_tg $ load or shift select, minimum
xfa0 da0 wpa0 wpa0_n ja0 ja0_n cka cka_n vddl vss lo_dffw $ each output two pulse-gate window inputs
xfa1 da1 wpa1 wpa1_n ja1 ja1_n cka cka_n vddl vss lo_dffw $ each output two pulse-gate window inputs

xckb_i ebb ckb vddl vss lo_inv wn=1 wp=2 $ pass gates of two flops
xckb_n eb ckb_n vddl vss lo_inv wn=1 wp=2 $ pass gates of two flops
xrel_b rel_h_n rel_b_n qb1 qb1_n vddl vss lo_tg $ static release select, minimum
xrel_b2 rel_q_n rel_b_n qb1_n qb1 vddl vss lo_tg $ static release select, minimum
xrel_bn rel_b_n rel_b vddl vss lo_inv $ two pass gates
xmb2_n code_b2 mb0_n vddl vss lo_inv $ static preset logic, minimum
xmb3_n code_b3 mb1_n vddl vss lo_inv $ static preset logic, minimum
xmb3 mb1_n mb1 vddl vss lo_inv $ static preset logic, minimum
xmxb_0 mb1_n mxb code_b2 mb0_n vddl vss lo_tg $ static preset logic, minimum
xmxb_1 mb1 mxb mb0_n code_b2 vddl vss lo_tg $ static preset logic, minimum
xdb0_r jb1_n db0 rel_b rel_b_n vddl vss lo_tg $ load or shift select, minimum
xdb0_p mb1 db0 rel_b_n rel_b vddl vss lo_tg $ load or shift select, minimum
xdb1_r jb0 db1 rel_b rel_b_n vddl vss lo_tg $ load or shift select, minimum
xdb1_p mxb db1 rel_b_n rel_b vddl vss lo_tg $ load or shift select, minimum
xfb0 db0 wpb0 wpb0_n jb0 jb0_n ckb ckb_n vddl vss lo_dffw $ each output two pulse-gate window inputs
xfb1 db1 wpb1 wpb1_n jb1 jb1_n ckb ckb_n vddl vss lo_dffw $ each output two pulse-gate window inputs

* resample ring, preset to branch 1 (m = 3)
* It steps when er falls, right after a resample pulse, three quarters of a cycle before the next.
* Its clock is then near clk_i's edge, so it takes the release from rel_i.
xrck er rck vddl vss lo_inv wn=1 wp=2 $ pass gates of two flops and an inverter
xrck_n rck rck_n vddl vss lo_inv wn=1 wp=2 $ pass gates of two flops
xdr0_r jr1_n dr0 rel_i rel_i_n vddl vss lo_tg $ load or shift select, minimum
xdr0_p vddl dr0 rel_i_n rel_i vddl vss lo_tg $ load or shift select, minimum
xdr1_r jr0 dr1 rel_i rel_i_n vddl vss lo_tg $ load or shift select, minimum
xdr1_p vss dr1 rel_i_n rel_i vddl vss lo_tg $ load or shift select, minimum
xfr0 dr0 jr0 jr0_n rck rck_n vddl vss lo_dffd ws=1.5 $ resample windows and CMFB phases
xfr1 dr1 jr1 jr1_n rck rck_n vddl vss lo_dffd ws=1.5 $ resample windows and CMFB phases

* CMFB phases, the resample ring's states 1 and 3
xcm1 jr1 jr0_n cm_ph1 vddl vss lo_nor2 wn=1 wp=4 $ two 1 um CMFB switches and a resample window
xcm2 jr1_n jr0 cm_ph2 vddl vss lo_nor2 wn=1 wp=4 $ two 1 um CMFB switches and a resample window

* antenna pulse gates and drivers
* The pulse gates stay small to keep the 1 GHz phase load low, so each drives a two-stage taper
* into its switch driver.
xga_p0 sa ea wpa1_n wpa0_n ga_p0 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_n0 sba eba ja1_n ja0_n ga_n0 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_p1 sa ea wpa1_n wpa0 ga_p1 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_n1 sba eba ja1_n ja0 ga_n1 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_p2 sa ea wpa1 wpa0 ga_p2 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_n2 sba eba ja1 ja0 ga_n2 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_p3 sa ea wpa1 wpa0_n ga_p3 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xga_n3 sba eba ja1 ja0_n ga_n3 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_p0 sb eb wpb1_n wpb0_n gb_p0 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_n0 sbb ebb jb1_n jb0_n gb_n0 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_p1 sb eb wpb1_n wpb0 gb_p1 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_n1 sbb ebb jb1_n jb0 gb_n1 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_p2 sb eb wpb1 wpb0 gb_p2 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_n2 sbb ebb jb1 jb0 gb_n2 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_p3 sb eb wpb1 wpb0_n gb_p3 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low
xgb_n3 sbb ebb jb1 jb0_n gb_n3 vddl vss lo_nand4 wn=1.1 wp=1.5 $ drives a 2/2 um taper gate; small, to keep the 1 GHz phase load low

* The antenna drivers' pull-up is wider than their pull-down on purpose. A sharp start and a soft
* end keep each mixer switch fully on for longer, which sets the mixer's memory: at ss_hot a 16 um
* pull-up gave 55.6 MHz of bandwidth against 48.7 MHz with 12 um, while a stronger pull-down
* lowered it.
* An antenna switch's reset enters at its first taper stage, so that its driver pulls down through
* one device instead of a stack behind the reset. The hvt header already removes the drivers'
* leakage in power-down, so they are standard Vt.
xrst_drv amp_rst drv_rst_n vddl vss lo_inv wn=2 wp=4 $ sixteen taper gates and four resample drivers
xda_p0_b1 ga_p0 drv_rst_n ga_p0_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_p0_b2 ga_p0_1 ga_p0_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_p0 ga_p0_2 lo_ap0 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_p1_b1 ga_p1 drv_rst_n ga_p1_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_p1_b2 ga_p1_1 ga_p1_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_p1 ga_p1_2 lo_ap1 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_p2_b1 ga_p2 drv_rst_n ga_p2_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_p2_b2 ga_p2_1 ga_p2_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_p2 ga_p2_2 lo_ap2 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_p3_b1 ga_p3 drv_rst_n ga_p3_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_p3_b2 ga_p3_1 ga_p3_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_p3 ga_p3_2 lo_ap3 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_n0_b1 ga_n0 drv_rst_n ga_n0_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_n0_b2 ga_n0_1 ga_n0_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_n0 ga_n0_2 lo_an0 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_n1_b1 ga_n1 drv_rst_n ga_n1_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_n1_b2 ga_n1_1 ga_n1_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_n1 ga_n1_2 lo_an1 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_n2_b1 ga_n2 drv_rst_n ga_n2_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_n2_b2 ga_n2_1 ga_n2_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_n2 ga_n2_2 lo_an2 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xda_n3_b1 ga_n3 drv_rst_n ga_n3_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xda_n3_b2 ga_n3_1 ga_n3_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xda_n3 ga_n3_2 lo_an3 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_p0_b1 gb_p0 drv_rst_n gb_p0_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_p0_b2 gb_p0_1 gb_p0_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_p0 gb_p0_2 lo_bp0 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_p1_b1 gb_p1 drv_rst_n gb_p1_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_p1_b2 gb_p1_1 gb_p1_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_p1 gb_p1_2 lo_bp1 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_p2_b1 gb_p2 drv_rst_n gb_p2_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_p2_b2 gb_p2_1 gb_p2_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_p2 gb_p2_2 lo_bp2 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_p3_b1 gb_p3 drv_rst_n gb_p3_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_p3_b2 gb_p3_1 gb_p3_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_p3 gb_p3_2 lo_bp3 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_n0_b1 gb_n0 drv_rst_n gb_n0_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_n0_b2 gb_n0_1 gb_n0_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_n0 gb_n0_2 lo_bn0 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_n1_b1 gb_n1 drv_rst_n gb_n1_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_n1_b2 gb_n1_1 gb_n1_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_n1 gb_n1_2 lo_bn1 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_n2_b1 gb_n2 drv_rst_n gb_n2_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_n2_b2 gb_n2_1 gb_n2_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_n2 gb_n2_2 lo_bn2 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse
xdb_n3_b1 gb_n3 drv_rst_n gb_n3_1 vddl vss lo_nand2 wn=2 wp=2 $ taper, first stage; closes the switch in reset
xdb_n3_b2 gb_n3_1 gb_n3_2 vddl vss lo_inv wn=3 wp=6 $ taper, drives the driver
xdb_n3 gb_n3_2 lo_bn3 vddl vss lo_inv wn=8 wp=16 $ two 28 um mixer gates; the pull-down ends the pulse

* resample pulse gates and drivers
* The resample path is the antenna path at twice the width, for twice the load. Scaled down like
* the antenna path, its pulse died at ss_hot, so it keeps these sizes and the reset stack.
xgr0 sr er jr1_n jr0_n gr0 vddl vss lo_nand4 wn=6 wp=8 ws=8 $ larger than the antenna gate, for twice the load
xgr1 sr er jr1_n jr0 gr1 vddl vss lo_nand4 wn=6 wp=8 ws=8 $ larger than the antenna gate, for twice the load
xgr2 sr er jr1 jr0 gr2 vddl vss lo_nand4 wn=6 wp=8 ws=8 $ larger than the antenna gate, for twice the load
xgr3 sr er jr1 jr0_n gr3 vddl vss lo_nand4 wn=6 wp=8 ws=8 $ larger than the antenna gate, for twice the load
xdr0_b1 gr0 gr0_1 vddl vss lo_inv wn=3 wp=6 $ taper, first stage
xdr0_b2 gr0_1 gr0_2 vddl vss lo_inv wn=10 wp=20 $ taper, drives the driver
xdr0 gr0_2 drv_rst_n rs0 vddl vss lo_drv wn=24 wp=48 $ four 32 um resample gates
xdr1_b1 gr1 gr1_1 vddl vss lo_inv wn=3 wp=6 $ taper, first stage
xdr1_b2 gr1_1 gr1_2 vddl vss lo_inv wn=10 wp=20 $ taper, drives the driver
xdr1 gr1_2 drv_rst_n rs1 vddl vss lo_drv wn=24 wp=48 $ four 32 um resample gates
xdr2_b1 gr2 gr2_1 vddl vss lo_inv wn=3 wp=6 $ taper, first stage
xdr2_b2 gr2_1 gr2_2 vddl vss lo_inv wn=10 wp=20 $ taper, drives the driver
xdr2 gr2_2 drv_rst_n rs2 vddl vss lo_drv wn=24 wp=48 $ four 32 um resample gates
xdr3_b1 gr3 gr3_1 vddl vss lo_inv wn=3 wp=6 $ taper, first stage
xdr3_b2 gr3_1 gr3_2 vddl vss lo_inv wn=10 wp=20 $ taper, drives the driver
xdr3 gr3_2 drv_rst_n rs3 vddl vss lo_drv wn=24 wp=48 $ four 32 um resample gates

* power-down clamps
xcl_ap0 lo_ap0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_ap1 lo_ap1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_ap2 lo_ap2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_ap3 lo_ap3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_an0 lo_an0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_an1 lo_an1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_an2 lo_an2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_an3 lo_an3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bp0 lo_bp0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bp1 lo_bp1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bp2 lo_bp2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bp3 lo_bp3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bn0 lo_bn0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bn1 lo_bn1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bn2 lo_bn2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_bn3 lo_bn3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_rs0 rs0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_rs1 rs1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_rs2 rs2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_rs3 rs3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_ph1 cm_ph1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_ph2 cm_ph2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only
xcl_rst amp_rst pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the gate low only

* wire loads
cw_ph0 ph0 vss 15f $ 75 um to both rotators and the resample tap
cw_ph1 ph1 vss 15f $ 75 um
cw_ph2 ph2 vss 15f $ 75 um
cw_ph3 ph3 vss 15f $ 75 um
cw_e0 e0 vss 6f $ 30 um
cw_e1 e1 vss 6f $ 30 um
cw_e2 e2 vss 6f $ 30 um
cw_e3 e3 vss 6f $ 30 um
cw_sa sa vss 12f $ 60 um along the pulse gates
cw_ea ea vss 12f $ 60 um
cw_sba sba vss 12f $ 60 um
cw_eba eba vss 12f $ 60 um
cw_sb sb vss 12f $ 60 um
cw_eb eb vss 12f $ 60 um
cw_sbb sbb vss 12f $ 60 um
cw_ebb ebb vss 12f $ 60 um
cw_sr sr vss 24f $ twice the antenna phase wire, for the scaled copy
cw_er er vss 24f $ twice the antenna phase wire, for the scaled copy
cw_ja0 ja0 vss 10f $ 50 um
cw_ja0_n ja0_n vss 10f $ 50 um
cw_ja1 ja1 vss 10f $ 50 um
cw_ja1_n ja1_n vss 10f $ 50 um
cw_jb0 jb0 vss 10f $ 50 um
cw_jb0_n jb0_n vss 10f $ 50 um
cw_jb1 jb1 vss 10f $ 50 um
cw_jb1_n jb1_n vss 10f $ 50 um
cw_wpa0 wpa0 vss 10f $ 50 um
cw_wpa0_n wpa0_n vss 10f $ 50 um
cw_wpa1 wpa1 vss 10f $ 50 um
cw_wpa1_n wpa1_n vss 10f $ 50 um
cw_wpb0 wpb0 vss 10f $ 50 um
cw_wpb0_n wpb0_n vss 10f $ 50 um
cw_wpb1 wpb1 vss 10f $ 50 um
cw_wpb1_n wpb1_n vss 10f $ 50 um
cw_jr0 jr0 vss 10f $ 50 um
cw_jr0_n jr0_n vss 10f $ 50 um
cw_jr1 jr1 vss 10f $ 50 um
cw_jr1_n jr1_n vss 10f $ 50 um
cw_drv_rst_n drv_rst_n vss 20f $ 100 um to the antenna tapers and resample drivers
.ends lo_gen
