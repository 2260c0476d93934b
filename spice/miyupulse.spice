.subckt miyupulse clk_ref rst_n tx_clk tx_data padp padn cal_done trim4 trim3 trim2 trim1 trim0 vdd vss

* calibration logic, co-simulated
xcal clk_ref rst_n ring_div div_state0 div_state1 div_state2 code0 code1 code2 code3 code4
+ ring_en ring_clear tx_en cal_done_l vdd vss cal_logic

* held code, buffered once for the dac and the trim port
xbuf4 code4 trim4 vdd vss logic_buffer
xbuf3 code3 trim3 vdd vss logic_buffer
xbuf2 code2 trim2 vdd vss logic_buffer
xbuf1 code1 trim1 vdd vss logic_buffer
xbuf0 code0 trim0 vdd vss logic_buffer

* one dac biases both chains and the ring
xdac trim4 trim3 trim2 trim1 trim0 nbias pbias vdd vss trim_dac

* control buffers
xbuf_clear ring_clear ring_clear_i vdd vss logic_buffer
xbuf_tx_en tx_en tx_en_i vdd vss logic_buffer
xbuf_done cal_done_l cal_done vdd vss logic_buffer

xring ring_en ring_clear_i nbias pbias ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

xcore tx_clk tx_en_i nbias pbias e0 e1 e2 e3 e4 e5 e6 vdd vss pulse_core

xbpsk e0 e1 e2 e3 e4 e5 e6 tx_data tx_clk
+ up_a_open up_a_close dn_a_open dn_a_close up_b_open up_b_close dn_b_open dn_b_close
+ up_c_open up_c_close dn_c_open dn_c_close vdd vss bpsk_crossbar

xdrv up_a_open up_a_close dn_a_open dn_a_close up_b_open up_b_close dn_b_open dn_b_close
+ up_c_open up_c_close dn_c_open dn_c_close padp padn vdd vss tx_driver
.ends
