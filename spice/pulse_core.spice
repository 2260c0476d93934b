.subckt pulse_core tx_clk tx_en trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 vdd vss

xin tx_clk tx_en a0 b0 vdd vss input_stage

* chain a, eighth cell is a dummy load
xa1 a0 a1 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa2 a1 a2 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa3 a2 a3 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa4 a3 a4 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa5 a4 a5 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa6 a5 a6 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa7 a6 a7 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xa8 a7 a8 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell

* chain b
xb1 b0 b1 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb2 b1 b2 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb3 b2 b3 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb4 b3 b4 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb5 b4 b5 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb6 b5 b6 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb7 b6 b7 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
xb8 b7 b8 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell

xform a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6
+ edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 vdd vss pulse_former

* estimated tap wiring
ca0 a0 vss 1.5f
ca1 a1 vss 1.5f
ca2 a2 vss 1.5f
ca3 a3 vss 1.5f
ca4 a4 vss 1.5f
ca5 a5 vss 1.5f
ca6 a6 vss 1.5f
cb0 b0 vss 1.5f
cb1 b1 vss 1.5f
cb2 b2 vss 1.5f
cb3 b3 vss 1.5f
cb4 b4 vss 1.5f
cb5 b5 vss 1.5f
cb6 b6 vss 1.5f
.ends
