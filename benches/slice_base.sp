* Slice test rig without its control inputs: supply, clocks, antennas, codes, output loads

* Supply
vsupply vdd 0 {vdd}

* Quadrature clocks through 50 ohm, 40 ps 10-90 %, clk_ip rising at 1 ns
vclk_ip sclk_ip 0 pulse(0 {vdd} 975p 50p 50p 450p 1n)
vclk_in sclk_in 0 pulse({vdd} 0 975p 50p 50p 450p 1n)
vclk_qp sclk_qp 0 pulse(0 {vdd} 1225p 50p 50p 450p 1n)
vclk_qn sclk_qn 0 pulse({vdd} 0 1225p 50p 50p 450p 1n)
rclk_ip sclk_ip clk_ip 50
rclk_in sclk_in clk_in 50
rclk_qp sclk_qp clk_qp 50
rclk_qn sclk_qn clk_qn 50

* Antennas: up to five tones at fc + df_n, B delayed by skew, 50 ohm per side, 0.45 V from the driver
.param fc=1e9 twopi=6.283185307179586
bant_a_p sant_a_p 0 v = 0.45 + v(ant_on_a) * ( {tone1}*sin({twopi*(fc+df1)}*time) + {tone2}*sin({twopi*(fc+df2)}*time) + {tone3}*sin({twopi*(fc+df3)}*time) + {tone4}*sin({twopi*(fc+df4)}*time) + {tone5}*sin({twopi*(fc+df5)}*time) )
bant_a_n sant_a_n 0 v = 0.45 - v(ant_on_a) * ( {tone1}*sin({twopi*(fc+df1)}*time) + {tone2}*sin({twopi*(fc+df2)}*time) + {tone3}*sin({twopi*(fc+df3)}*time) + {tone4}*sin({twopi*(fc+df4)}*time) + {tone5}*sin({twopi*(fc+df5)}*time) )
bant_b_p sant_b_p 0 v = 0.45 + v(ant_on_b) * ( {tone1}*sin({twopi*(fc+df1)}*(time-{skew})) + {tone2}*sin({twopi*(fc+df2)}*(time-{skew})) + {tone3}*sin({twopi*(fc+df3)}*(time-{skew})) + {tone4}*sin({twopi*(fc+df4)}*(time-{skew})) + {tone5}*sin({twopi*(fc+df5)}*(time-{skew})) )
bant_b_n sant_b_n 0 v = 0.45 - v(ant_on_b) * ( {tone1}*sin({twopi*(fc+df1)}*(time-{skew})) + {tone2}*sin({twopi*(fc+df2)}*(time-{skew})) + {tone3}*sin({twopi*(fc+df3)}*(time-{skew})) + {tone4}*sin({twopi*(fc+df4)}*(time-{skew})) + {tone5}*sin({twopi*(fc+df5)}*(time-{skew})) )
* Antenna enables, altered between runs of one deck so the netlist is parsed once
vant_on_a ant_on_a 0 dc {on_a}
vant_on_b ant_on_b 0 dc {on_b}
rant_on_a ant_on_a 0 1meg
rant_on_b ant_on_b 0 1meg
rant_a_p sant_a_p rfa_p 50
rant_a_n sant_a_n rfa_n 50
rant_b_p sant_b_p rfb_p 50
rant_b_n sant_b_n rfb_n 50

* Delay codes
vcode_a0 code_a0 0 {vdd*(code_a-2*floor(code_a/2))}
vcode_a1 code_a1 0 {vdd*(floor(code_a/2)-2*floor(code_a/4))}
vcode_a2 code_a2 0 {vdd*(floor(code_a/4)-2*floor(code_a/8))}
vcode_a3 code_a3 0 {vdd*(floor(code_a/8)-2*floor(code_a/16))}
vcode_b0 code_b0 0 {vdd*(code_b-2*floor(code_b/2))}
vcode_b1 code_b1 0 {vdd*(floor(code_b/2)-2*floor(code_b/4))}
vcode_b2 code_b2 0 {vdd*(floor(code_b/4)-2*floor(code_b/8))}
vcode_b3 code_b3 0 {vdd*(floor(code_b/8)-2*floor(code_b/16))}

* Slice and its output load
xslice vdd 0 rfa_p rfa_n rfb_p rfb_n clk_ip clk_in clk_qp clk_qn
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3
+ bias_en clk_en cnt_rst_n out_en out_p out_n delay_slice
cload_p out_p 0 0.5p
cload_n out_n 0 0.5p
