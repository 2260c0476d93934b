.subckt cal_logic clk_ref rst_n ring_div div_state0 div_state1 div_state2
+ code0 code1 code2 code3 code4 ring_en ring_clear tx_en cal_done vdd vss

* inputs, most significant bit first
ain [%vd(div_state2 vss) %vd(div_state1 vss) %vd(div_state0 vss) %vd(ring_div vss)
+ %vd(rst_n vss) %vd(clk_ref vss)] [din5 din4 din3 din2 din1 din0] cal_in
.model cal_in adc_bridge in_low={vdd/3} in_high={2*vdd/3} rise_delay=10p fall_delay=10p

acal [din5 din4 din3 din2 din1 din0] [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ cal_sv
.model cal_sv d_cosim simulation="$ROOT/build/cosim/miyupulse_cal_cosim.so" delay=20p

* outputs
aout [dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [%vd(cal_done vss) %vd(tx_en vss) %vd(ring_clear vss) %vd(ring_en vss)
+ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p

.ends cal_logic
