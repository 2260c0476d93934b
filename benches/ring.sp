replica ring and divider, enabled by the bench
.include $ROOT/spice/replica_ring.spice
.param c4=1 c3=0 c2=0 c1=0 c0=0
.options method=trap reltol=1e-3

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* code through the trim buffer
vc4 c4s 0 {c4*vdd}
vc3 c3s 0 {c3*vdd}
vc2 c2s 0 {c2*vdd}
vc1 c1s 0 {c1*vdd}
vc0 c0s 0 {c0*vdd}
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k
xtrim code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vdd vss trim_buffer

* clear, then enable, through 200 ohm with 50 ps edges
vclr clrs 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
rclr clrs ring_clear 200
ven ens 0 pwl(0 0 5n 0 5.05n {vdd} 45n {vdd} 45.05n 0)
ren ens ring_en 200

xring ring_en ring_clear trim4 trim3 trim2 trim1 trim0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

.control
set num_threads=1
save vdd ring_en xring.r1 ring_div div_state2 div_state1 div_state0
foreach code 0 31 16
  let b4 = floor($code/16)
  let rest = $code - 16*b4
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
  tran 20p 48n uic
  let half = v(vdd)[length(v(vdd))-1]/2
  let low = v(vdd)[length(v(vdd))-1]/10
  meas tran start trig v(ring_en) val=$&half rise=1 targ v(xring.r1) val=$&low fall=1
  meas tran ring_period trig v(xring.r1) val=$&half fall=2 targ v(xring.r1) val=$&half fall=7
  let ring_ghz = 5/ring_period/1e9
  let div_mhz = ring_ghz*1e3/8
  echo "ring_div_mhz = $&div_mhz"
  set ring_ghz_$code = $&ring_ghz
end

* the last run is at code 16
let start_ns = start*1e9
echo "start_ns = $&start_ns"
let range = $ring_ghz_31/$ring_ghz_0
echo "trim_range = $&range"

* ring cycles against the divider, read after the ring has stopped at 45 ns
let cycles = 0
let found = 1
while found > 0
  let next = cycles + 1
  let edge = 0
  meas tran edge when v(xring.r1)=$&half fall=$&next from=4n
  if edge > 0
    let cycles = next
  else
    let found = 0
  end
end
let wraps = 0
let found = 1
while found > 0
  let next = wraps + 1
  let edge = 0
  meas tran edge when v(ring_div)=$&half fall=$&next from=4n
  if edge > 0
    let wraps = next
  else
    let found = 0
  end
end
let last = length(v(div_state0)) - 1
let state = 4*(v(div_state2)[last] gt half) + 2*(v(div_state1)[last] gt half) + (v(div_state0)[last] gt half)
let count_error = 8*wraps + state - cycles
echo "ring_cycles = $&cycles"
echo "count_error = $&count_error"
.endc
.end
