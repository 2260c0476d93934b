.subckt miyupulse clk_ref rst_n tx_clk tx_data padp padn cal_done trim4 trim3 trim2 trim1 trim0 vdd vss

* calibration logic, co-simulated
xcal clk_ref rst_n ring_div div_state0 div_state1 div_state2 code0 code1 code2 code3 code4
+ ring_en ring_clear tx_en cal_done_l vdd vss cal_logic

* trim bus, shared by both chains and the ring
xtrim code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ vdd vss trim_buffer

* control buffers
xmp_clr1 ring_clear_b ring_clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_clr1 ring_clear_b ring_clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp_clr2 ring_clear_i ring_clear_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn_clr2 ring_clear_i ring_clear_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp_txe1 tx_en_b tx_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_txe1 tx_en_b tx_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp_txe2 tx_en_i tx_en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_txe2 tx_en_i tx_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp_done1 cal_done_b cal_done_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_done1 cal_done_b cal_done_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp_done2 cal_done cal_done_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn_done2 cal_done cal_done_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

xring ring_en ring_clear_i trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

xcore tx_clk tx_en_i trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 vdd vss pulse_core

xbpsk edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 tx_data tx_clk
+ up_a_n1 up_a_n2 up_a_p1 up_a_p2 dn_a_n1 dn_a_n2 dn_a_p1 dn_a_p2 up_b_n1 up_b_n2 up_b_p1 up_b_p2 dn_b_n1 dn_b_n2 dn_b_p1 dn_b_p2 up_c_n1 up_c_n2 up_c_p1 up_c_p2 dn_c_n1 dn_c_n2 dn_c_p1 dn_c_p2 vdd vss bpsk_crossbar

xdrv up_a_n1 up_a_n2 up_a_p1 up_a_p2 dn_a_n1 dn_a_n2 dn_a_p1 dn_a_p2 up_b_n1 up_b_n2 up_b_p1 up_b_p2 dn_b_n1 dn_b_n2 dn_b_p1 dn_b_p2 up_c_n1 up_c_n2 up_c_p1 up_c_p2 dn_c_n1 dn_c_n2 dn_c_p1 dn_c_p2
+ padp padn vdd vss tx_driver
.ends
