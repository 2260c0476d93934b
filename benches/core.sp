pulse core at the calibrated code, loaded by the crossbar and driver
.include $ROOT/spice/pulse_core.spice
.options method=trap reltol=1e-3

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* code through the trim buffer, set by the search below
.param c4=1 c3=0 c2=0 c1=0 c0=0
vc4 code4 0 {c4*vdd}
vc3 code3 0 {c3*vdd}
vc2 code2 0 {c2*vdd}
vc1 code1 0 {c1*vdd}
vc0 code0 0 {c0*vdd}
xtrim code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ vdd vss trim_buffer

* tx_clk 250 mhz through 50 ohm, tx_en and tx_data high
vtx tx_s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rtx tx_s tx_clk 50
ven en_s 0 {vdd}
ren en_s tx_en 1k
vdata data_s 0 {vdd}
rdata data_s tx_data 1k

xcore tx_clk tx_en trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 vdd vss pulse_core
xbpsk edge_a0 edge_a1 edge_a2 edge_a3 edge_a4 edge_a5 edge_a6 edge_b0 edge_b1 edge_b2 edge_b3 edge_b4 edge_b5 edge_b6 tx_data tx_clk
+ up_a_n1 up_a_n2 up_a_p1 up_a_p2 dn_a_n1 dn_a_n2 dn_a_p1 dn_a_p2 up_b_n1 up_b_n2 up_b_p1 up_b_p2 dn_b_n1 dn_b_n2 dn_b_p1 dn_b_p2 up_c_n1 up_c_n2 up_c_p1 up_c_p2 dn_c_n1 dn_c_n2 dn_c_p1 dn_c_p2 vdd vss bpsk_crossbar
xdrv up_a_n1 up_a_n2 up_a_p1 up_a_p2 dn_a_n1 dn_a_n2 dn_a_p1 dn_a_p2 up_b_n1 up_b_n2 up_b_p1 up_b_p2 dn_b_n1 dn_b_n2 dn_b_p1 dn_b_p2 up_c_n1 up_c_n2 up_c_p1 up_c_p2 dn_c_n1 dn_c_n2 dn_c_p1 dn_c_p2
+ padp padn vdd vss tx_driver
cpadp padp 0 60f
cpadn padn 0 60f
rant padp padn 100
lant padp padn 4.72n
cant padp padn 118f


.control
set num_threads=1
save vdd xcore.a1 xcore.a5 xdrv.dn_c_n1_gate xdrv.dn_c_n2_gate xdrv.up_b_n1_gate xdrv.up_b_n2_gate
+ xdrv.dn_a_n1_gate xdrv.dn_a_n2_gate xdrv.up_a_n1_gate xdrv.up_a_n2_gate xdrv.dn_b_n1_gate xdrv.dn_b_n2_gate
+ xdrv.up_c_n1_gate xdrv.up_c_n2_gate xdrv.dn_c_p1_gate xdrv.dn_c_p2_gate xdrv.up_b_p1_gate xdrv.up_b_p2_gate
+ xdrv.dn_a_p1_gate xdrv.dn_a_p2_gate xdrv.up_a_p1_gate xdrv.up_a_p2_gate xdrv.dn_b_p1_gate xdrv.dn_b_p2_gate
+ xdrv.up_c_p1_gate xdrv.up_c_p2_gate

* the same search as the logic, on the chain's stage delay: the ring target of 170 cycles
* in 160 ns is 1.0625 ghz, so 67.2 ps for each of its 14 edges
set code = 0
foreach bit 16 8 4 2 1 0
  let trial = $code + $bit
  let b4 = floor(trial/16)
  let rest = trial - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  tran 20p 7n uic
  let half = v(vdd)[length(v(vdd))-1]/2
  meas tran first when v(xcore.a1)=$&half cross=1 from=5n
  meas tran fifth when v(xcore.a5)=$&half cross=1 from=5n
  let stage = (fifth - first)/4
  if $bit > 0
    if stage ge 67.2e-12
      set code = $&trial
    end
  end
end

* the last run is at the chosen code
echo "core_code = $code"
let stage_ps = stage*1e12
echo "stage_ps = $&stage_ps"

* lobes 1 to 6 at the switch gates for tx_data high, second pulse after power-up
meas tran nopen1 when v(xdrv.dn_c_n1_gate)=$&half rise=1 from=5n
meas tran nclose1 when v(xdrv.dn_c_n2_gate)=$&half fall=1 from=5n
meas tran popen1 when v(xdrv.dn_c_p1_gate)=$&half fall=1 from=5n
meas tran pclose1 when v(xdrv.dn_c_p2_gate)=$&half rise=1 from=5n
meas tran nopen2 when v(xdrv.up_b_n1_gate)=$&half rise=1 from=5n
meas tran nclose2 when v(xdrv.up_b_n2_gate)=$&half fall=1 from=5n
meas tran popen2 when v(xdrv.up_b_p1_gate)=$&half fall=1 from=5n
meas tran pclose2 when v(xdrv.up_b_p2_gate)=$&half rise=1 from=5n
meas tran nopen3 when v(xdrv.dn_a_n1_gate)=$&half rise=1 from=5n
meas tran nclose3 when v(xdrv.dn_a_n2_gate)=$&half fall=1 from=5n
meas tran popen3 when v(xdrv.dn_a_p1_gate)=$&half fall=1 from=5n
meas tran pclose3 when v(xdrv.dn_a_p2_gate)=$&half rise=1 from=5n
meas tran nopen4 when v(xdrv.up_a_n1_gate)=$&half rise=1 from=5n
meas tran nclose4 when v(xdrv.up_a_n2_gate)=$&half fall=1 from=5n
meas tran popen4 when v(xdrv.up_a_p1_gate)=$&half fall=1 from=5n
meas tran pclose4 when v(xdrv.up_a_p2_gate)=$&half rise=1 from=5n
meas tran nopen5 when v(xdrv.dn_b_n1_gate)=$&half rise=1 from=5n
meas tran nclose5 when v(xdrv.dn_b_n2_gate)=$&half fall=1 from=5n
meas tran popen5 when v(xdrv.dn_b_p1_gate)=$&half fall=1 from=5n
meas tran pclose5 when v(xdrv.dn_b_p2_gate)=$&half rise=1 from=5n
meas tran nopen6 when v(xdrv.up_c_n1_gate)=$&half rise=1 from=5n
meas tran nclose6 when v(xdrv.up_c_n2_gate)=$&half fall=1 from=5n
meas tran popen6 when v(xdrv.up_c_p1_gate)=$&half fall=1 from=5n
meas tran pclose6 when v(xdrv.up_c_p2_gate)=$&half rise=1 from=5n
foreach k 1 2 3 4 5 6
  let width = (nclose$k - nopen$k)*1e12
  echo "lobe_width_ps = $&width"
  let width = (pclose$k - popen$k)*1e12
  echo "lobe_width_ps = $&width"
  let skew = (popen$k - nopen$k)*1e12
  echo "window_skew_ps = $&skew"
end
foreach k 1 2 3 4 5
  let next = $k + 1
  let gap = (nopen$&next - nclose$k)*1e12
  echo "lobe_gap_ps = $&gap"
  let gap = (popen$&next - pclose$k)*1e12
  echo "lobe_gap_ps = $&gap"
end
.endc
.end
