.subckt replica_ring ring_en ring_clear nbias pbias ring_div div_state2 div_state1 div_state0 vdd vss

* enable buffer
xmp_enable_b ring_en_b ring_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_enable_b ring_en_b ring_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmp_enable ring_en_i ring_en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_enable ring_en_i ring_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* five cells, the fifth drives the node held while stopped
x1 stage5 stage1 vdd vss nbias pbias vdd vss delay_cell
x2 stage1 stage2 vdd vss nbias pbias vdd vss delay_cell
x3 stage2 stage3 vdd vss nbias pbias vdd vss delay_cell
x4 stage3 stage4 vdd vss nbias pbias vdd vss delay_cell
x5 stage4 stage5 ring_en_i ring_en_b nbias pbias vdd vss delay_cell

* tap loads as in the chains, with the divider in place of one
xdiv stage1 ring_clear ring_div div_state2 div_state1 div_state0 vdd vss ring_divider
xload2 stage2 vdd vss tap_load
xload3 stage3 vdd vss tap_load
xload4 stage4 vdd vss tap_load
xload5 stage5 vdd vss tap_load

* estimated tap wiring, equal to a chain tap
c1 stage1 vss 1.5f
c2 stage2 vss 1.5f
c3 stage3 vss 1.5f
c4 stage4 vss 1.5f
c5 stage5 vss 1.5f
.ends
