pulse centre over replica ring frequency at one code
.include $ROOT/spice/pulse_core.spice
.include $ROOT/spice/replica_ring.spice
.param ratio_code=16
.options method=trap reltol=1e-3 klu

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* code bits through 1 kohm
vc4 c4s 0 {vdd*floor(ratio_code/16)}
vc3 c3s 0 {vdd*(floor(ratio_code/8) - 2*floor(ratio_code/16))}
vc2 c2s 0 {vdd*(floor(ratio_code/4) - 2*floor(ratio_code/8))}
vc1 c1s 0 {vdd*(floor(ratio_code/2) - 2*floor(ratio_code/4))}
vc0 c0s 0 {vdd*(ratio_code - 2*floor(ratio_code/2))}
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k
xdac code4 code3 code2 code1 code0 nbias pbias vdd vss trim_dac

* the dac bias settles from power-up for 40 ns, as before the first window after
* reset; then the ring is cleared and runs from 42 ns
vclr clr_s 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
rclr clr_s ring_clear 200
ven en_s 0 pwl(0 0 42n 0 42.05n {vdd})
ren en_s ring_en 200
xring ring_en ring_clear nbias pbias ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

* two pulses, 0 and 180 degrees, on the edges at 45 ns and 49 ns
vtx tx_s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rtx tx_s tx_clk 50
vtxen txen_s 0 pwl(0 0 42n 0 42.05n {vdd})
rtxen txen_s tx_en 1k
vdata data_s 0 pwl(0 {vdd} 47n {vdd} 47.05n 0)
rdata data_s tx_data 50
xcore tx_clk tx_en nbias pbias e0 e1 e2 e3 e4 e5 e6 vdd vss pulse_core
xbpsk e0 e1 e2 e3 e4 e5 e6 tx_data tx_clk
+ up_a_open up_a_close dn_a_open dn_a_close up_b_open up_b_close dn_b_open dn_b_close
+ up_c_open up_c_close dn_c_open dn_c_close vdd vss bpsk_crossbar
xdrv up_a_open up_a_close dn_a_open dn_a_close up_b_open up_b_close dn_b_open dn_b_close
+ up_c_open up_c_close dn_c_open dn_c_close padp padn vdd vss tx_driver

* pad and antenna model
cpadp padp 0 60f
cpadn padn 0 60f
rant padp padn 100
lant padp padn 4.72n
cant padp padn 118f

.tran 20p 53n uic

.control
set num_threads=1
save vdd xring.stage1 padp padn
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran ring_period trig v(xring.stage1) val=$&half td=42n fall=2 targ v(xring.stage1) val=$&half td=42n fall=6
let ring_ghz = 4/ring_period/1e9
echo "ring_ghz = $&ring_ghz"
echo "$&ring_ghz" > ring_ghz.txt
let vdiff = v(padp) - v(padn)
set numdgt=12
wrdata ratio_wave.txt vdiff
.endc
.end
