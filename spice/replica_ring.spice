.subckt replica_ring ring_en ring_clear trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ ring_div div_state2 div_state1 div_state0 vdd vss

* enable buffer
xmp_enb ring_en_b ring_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_enb ring_en_b ring_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp_en ring_en_i ring_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn_en ring_en_i ring_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ring, stage 7 drives the held node
x1 r7 r1 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
x2 r1 r2 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
x3 r2 r3 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
x4 r3 r4 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
x5 r4 r5 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
x6 r5 r6 vdd vss trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell
x7 r6 r7 ring_en_i ring_en_b trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss delay_cell

* hold, r7 low while stopped so no stage fights it
xmn_hold r7 ring_en_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* tap loads, one squarer on every stage, with r1 on the divider instead
xload vss r2 r3 r4 r5 r6 r7 vss vss vss vss vss vss vss
+ load_a0 load_a1 load_a2 load_a3 load_a4 load_a5 load_a6 load_b0 load_b1 load_b2 load_b3 load_b4 load_b5 load_b6
+ vdd vss pulse_former
xdiv r1 ring_clear ring_div div_state2 div_state1 div_state0 vdd vss ring_divider

* estimated tap wiring, equal to a chain tap
c1 r1 vss 1.5f
c2 r2 vss 1.5f
c3 r3 vss 1.5f
c4 r4 vss 1.5f
c5 r5 vss 1.5f
c6 r6 vss 1.5f
c7 r7 vss 1.5f
.ends
