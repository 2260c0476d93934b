.subckt pulse_core tx_clk tx_en nbias pbias e0 e1 e2 e3 e4 e5 e6 vdd vss

xlaunch tx_clk tx_en launch_a launch_b vdd vss input_stage

* two starved cells ahead of each chain, so that a0 and b0 have the slow edges of the
* other taps and e0 keeps the interpolator delay of the other direct edges
xpa1 launch_a pre_a vdd vss nbias pbias vdd vss delay_cell
xpa2 pre_a a0 vdd vss nbias pbias vdd vss delay_cell
xpb1 launch_b pre_b vdd vss nbias pbias vdd vss delay_cell
xpb2 pre_b b0 vdd vss nbias pbias vdd vss delay_cell

* chain a, fourth cell a dummy load
xa1 a0 a1 vdd vss nbias pbias vdd vss delay_cell
xa2 a1 a2 vdd vss nbias pbias vdd vss delay_cell
xa3 a2 a3 vdd vss nbias pbias vdd vss delay_cell
xa4 a3 a4 vdd vss nbias pbias vdd vss delay_cell

* chain b
xb1 b0 b1 vdd vss nbias pbias vdd vss delay_cell
xb2 b1 b2 vdd vss nbias pbias vdd vss delay_cell
xb3 b2 b3 vdd vss nbias pbias vdd vss delay_cell
xb4 b3 b4 vdd vss nbias pbias vdd vss delay_cell

xform a0 a1 a2 a3 b0 b1 b2 b3 e0 e1 e2 e3 e4 e5 e6 vdd vss pulse_former

* loads of the taps that the former does not use
xload_b0 b0 vdd vss tap_load
xload_a1 a1 vdd vss tap_load
xload_b2 b2 vdd vss tap_load
xload_a3 a3 vdd vss tap_load
xload_a4 a4 vdd vss tap_load
xload_b4 b4 vdd vss tap_load
xload_pre_a pre_a vdd vss tap_load
xload_pre_b pre_b vdd vss tap_load

* bias decoupling at the ends of the drawn chain rows
xdecouple_n nbias vss cap_cmim w=8u l=8u m=1
xdecouple_p pbias vdd cap_cmim w=8u l=8u m=1

* estimated tap wiring
cw_pre_a pre_a vss 1.5f
cw_pre_b pre_b vss 1.5f
cw_a0 a0 vss 1.5f
cw_a1 a1 vss 1.5f
cw_a2 a2 vss 1.5f
cw_a3 a3 vss 1.5f
cw_a4 a4 vss 1.5f
cw_b0 b0 vss 1.5f
cw_b1 b1 vss 1.5f
cw_b2 b2 vss 1.5f
cw_b3 b3 vss 1.5f
cw_b4 b4 vss 1.5f
.ends
