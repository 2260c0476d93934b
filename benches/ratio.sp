pulse centre over replica ring frequency at code 16
.include $ROOT/spice/pulse_core.spice
.include $ROOT/spice/replica_ring.spice
.options method=trap reltol=1e-3

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* code 16 through the trim buffer
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xtrim code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ vdd vss trim_buffer

* ring cleared, then running from 2 ns
vclr clr_s 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rclr clr_s ring_clear 200
ven en_s 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_s ring_en 200
xring ring_en ring_clear trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

* two pulses, 0 and 180 degrees, on the edges at 5 ns and 9 ns
vtx tx_s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rtx tx_s tx_clk 50
vtxen txen_s 0 {vdd}
rtxen txen_s tx_en 1k
vdata data_s 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
rdata data_s tx_data 50
xcore tx_clk tx_en trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 vdd vss pulse_core
xbpsk edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 tx_data tx_clk
+ up_a_n1 up_a_n2 up_a_p1 up_a_p2 dn_a_n1 dn_a_n2 dn_a_p1 dn_a_p2 up_b_n1 up_b_n2 up_b_p1 up_b_p2 dn_b_n1 dn_b_n2 dn_b_p1 dn_b_p2 up_c_n1 up_c_n2 up_c_p1 up_c_p2 dn_c_n1 dn_c_n2 dn_c_p1 dn_c_p2 vdd vss bpsk_crossbar
xdrv up_a_n1 up_a_n2 up_a_p1 up_a_p2 dn_a_n1 dn_a_n2 dn_a_p1 dn_a_p2 up_b_n1 up_b_n2 up_b_p1 up_b_p2 dn_b_n1 dn_b_n2 dn_b_p1 dn_b_p2 up_c_n1 up_c_n2 up_c_p1 up_c_p2 dn_c_n1 dn_c_n2 dn_c_p1 dn_c_p2
+ padp padn vdd vss tx_driver

* pad and antenna model
cpadp padp 0 60f
cpadn padn 0 60f
rant padp padn 100
lant padp padn 4.72n
cant padp padn 118f

.tran 20p 13n uic

.control
set num_threads=1
save vdd xring.r1 padp padn
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran ring_period trig v(xring.r1) val=$&half fall=2 targ v(xring.r1) val=$&half fall=6
let ring_ghz = 4/ring_period/1e9
echo "ring_ghz = $&ring_ghz"
echo "$&ring_ghz" > ring_ghz.txt
let vdiff = v(padp) - v(padn)
set numdgt=12
wrdata ratio_wave.txt vdiff
.endc
.end
