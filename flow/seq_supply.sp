* seq_supply: vddd current of the routed sequencer, extracted, asleep and awake

.param vddd=1.8
.param period=8n edge=100p

* Supplies and inputs
* clk_ctl stops low after its 40th cycle, with the sequencer back in OFF
Vddd vddd 0 {vddd}
Vclk clk_ctl 0 pulse(0 {vddd} 1n {edge} {edge} {period/2-edge} {period} 40)
Vrst rst_n 0 pwl(0 0 30n 0 30.1n {vddd})
Vwake wake 0 pwl(0 0 140n 0 140.1n {vddd} 264n {vddd} 264.1n 0)

Xseq vddd 0 bias_en clk_ctl clk_en cnt_rst_n out_en ready wake rst_n sequencer

* Output loads of the flow's constraints
Cbias bias_en 0 20f
Cclk clk_en 0 20f
Crel cnt_rst_n 0 20f
Cout out_en 0 20f
Cready ready 0 20f

.option klu
.tran 50p 400n

* Asleep in OFF with clk_ctl running, twelve cycles
.meas tran sleep_avg avg i(Vddd) from=40n to=136n
.meas tran sleep_iddd_ua param='abs(sleep_avg)*1e6'
.meas tran sleep_bias_en_v max v(bias_en) from=40n to=136n

* Awake in ON, four cycles
.meas tran on_avg avg i(Vddd) from=232n to=264n
.meas tran on_iddd_ua param='abs(on_avg)*1e6'

* Back in OFF with clk_ctl stopped
.meas tran stopped_avg avg i(Vddd) from=360n to=400n
.meas tran stopped_iddd_na param='abs(stopped_avg)*1e9'
.meas tran stopped_bias_en_v max v(bias_en) from=360n to=400n

* Enables against the wake request
.meas tran bias_ns trig v(wake) val='vddd/2' rise=1 targ v(bias_en) val='vddd/2' rise=last
.meas tran out_ns trig v(wake) val='vddd/2' rise=1 targ v(out_en) val='vddd/2' rise=last
.meas tran off_ns trig v(wake) val='vddd/2' fall=1 targ v(bias_en) val='vddd/2' fall=last
.end
