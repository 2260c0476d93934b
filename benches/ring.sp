replica ring, trim dac and divider over every code
.include $ROOT/spice/replica_ring.spice
.options method=trap reltol=1e-3

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* code through 1 kohm with 50 ps edges: the largest step both ways, then codes 0 to 31
vc4 code4_source 0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0 414.25n 0 414.3n {vdd})
vc3 code3_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0 283n 0 283.05n {vdd} 414.25n {vdd} 414.3n 0 535n 0 535.05n {vdd} 651n {vdd} 651.05n 0)
vc2 code2_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0 209n 0 209.05n {vdd} 283n {vdd} 283.05n 0 350.5n 0 350.55n {vdd} 414.25n {vdd} 414.3n 0 475.5n 0 475.55n {vdd} 535n {vdd} 535.05n 0 593.5n 0 593.55n {vdd} 651n {vdd} 651.05n 0)
vc1 code1_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0 167.5n 0 167.55n {vdd} 209n {vdd} 209.05n 0 247n 0 247.05n {vdd} 283n {vdd} 283.05n 0 317.25n 0 317.3n {vdd} 350.5n {vdd} 350.55n 0 382.75n 0 382.8n {vdd} 414.25n {vdd} 414.3n 0 445n 0 445.05n {vdd} 475.5n {vdd} 475.55n 0 505.5n 0 505.55n {vdd} 535n {vdd} 535.05n 0 564.5n 0 564.55n {vdd} 593.5n {vdd} 593.55n 0 622.5n 0 622.55n {vdd} 651n {vdd} 651.05n 0)
vc0 code0_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0 144.75n 0 144.8n {vdd} 167.5n {vdd} 167.55n 0 188.75n 0 188.8n {vdd} 209n {vdd} 209.05n 0 228.25n 0 228.3n {vdd} 247n {vdd} 247.05n 0 265.25n 0 265.3n {vdd} 283n {vdd} 283.05n 0 300.25n 0 300.3n {vdd} 317.25n {vdd} 317.3n 0 334n 0 334.05n {vdd} 350.5n {vdd} 350.55n 0 366.75n 0 366.8n {vdd} 382.75n {vdd} 382.8n 0 398.5n 0 398.55n {vdd} 414.25n {vdd} 414.3n 0 429.75n 0 429.8n {vdd} 445n {vdd} 445.05n 0 460.25n 0 460.3n {vdd} 475.5n {vdd} 475.55n 0 490.5n 0 490.55n {vdd} 505.5n {vdd} 505.55n 0 520.25n 0 520.3n {vdd} 535n {vdd} 535.05n 0 549.75n 0 549.8n {vdd} 564.5n {vdd} 564.55n 0 579n 0 579.05n {vdd} 593.5n {vdd} 593.55n 0 608n 0 608.05n {vdd} 622.5n {vdd} 622.55n 0 636.75n 0 636.8n {vdd} 651n {vdd} 651.05n 0)
rc4 code4_source code4 1k
rc3 code3_source code3 1k
rc2 code2_source code2 1k
rc1 code1_source code1 1k
rc0 code0_source code0 1k
xdac code4 code3 code2 code1 code0 nbias pbias vdd vss trim_dac

* the ring runs 10 ns after each code change, as in a calibration step, and again with the chains
vclear clear_source 0 pwl(0 {vdd} 121n {vdd} 121.05n 0 654n 0 654.05n {vdd} 655.5n {vdd} 655.55n 0)
rclear clear_source ring_clear 200
ven enable_source 0 pwl(0 0 130n 0 130.05n {vdd} 144.25n {vdd} 144.3n 0 154.75n 0 154.8n {vdd} 167n {vdd} 167.05n 0 177.5n 0 177.55n {vdd} 188.25n {vdd} 188.3n 0 198.75n 0 198.8n {vdd} 208.5n {vdd} 208.55n 0 219n 0 219.05n {vdd} 227.75n {vdd} 227.8n 0 238.25n 0 238.3n {vdd} 246.5n {vdd} 246.55n 0 257n 0 257.05n {vdd} 264.75n {vdd} 264.8n 0 275.25n 0 275.3n {vdd} 282.5n {vdd} 282.55n 0 293n 0 293.05n {vdd} 299.75n {vdd} 299.8n 0 310.25n 0 310.3n {vdd} 316.75n {vdd} 316.8n 0 327.25n 0 327.3n {vdd} 333.5n {vdd} 333.55n 0 344n 0 344.05n {vdd} 350n {vdd} 350.05n 0 360.5n 0 360.55n {vdd} 366.25n {vdd} 366.3n 0 376.75n 0 376.8n {vdd} 382.25n {vdd} 382.3n 0 392.75n 0 392.8n {vdd} 398n {vdd} 398.05n 0 408.5n 0 408.55n {vdd} 413.75n {vdd} 413.8n 0 424.25n 0 424.3n {vdd} 429.25n {vdd} 429.3n 0 439.75n 0 439.8n {vdd} 444.5n {vdd} 444.55n 0 455n 0 455.05n {vdd} 459.75n {vdd} 459.8n 0 470.25n 0 470.3n {vdd} 475n {vdd} 475.05n 0 485.5n 0 485.55n {vdd} 490n {vdd} 490.05n 0 500.5n 0 500.55n {vdd} 505n {vdd} 505.05n 0 515.5n 0 515.55n {vdd} 519.75n {vdd} 519.8n 0 530.25n 0 530.3n {vdd} 534.5n {vdd} 534.55n 0 545n 0 545.05n {vdd} 549.25n {vdd} 549.3n 0 559.75n 0 559.8n {vdd} 564n {vdd} 564.05n 0 574.5n 0 574.55n {vdd} 578.5n {vdd} 578.55n 0 589n 0 589.05n {vdd} 593n {vdd} 593.05n 0 603.5n 0 603.55n {vdd} 607.5n {vdd} 607.55n 0 618n 0 618.05n {vdd} 622n {vdd} 622.05n 0 632.5n 0 632.55n {vdd} 636.25n {vdd} 636.3n 0 646.75n 0 646.8n {vdd} 650.5n {vdd} 650.55n 0 656.5n 0 656.55n {vdd})
ren enable_source ring_en 200
xring ring_en ring_clear nbias pbias ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

* both chains as in the core, launched by a 250 mhz edge in the last phase
vlaunch_a launch_a_source 0 pulse(0 {vdd} 656.5n 50p 50p 1.95n 4n)
vlaunch_b launch_b_source 0 pulse({vdd} 0 656.5n 50p 50p 1.95n 4n)
rlaunch_a launch_a_source a0 200
rlaunch_b launch_b_source b0 200
xa1 a0 a1 vdd vss nbias pbias vdd vss delay_cell
xa2 a1 a2 vdd vss nbias pbias vdd vss delay_cell
xa3 a2 a3 vdd vss nbias pbias vdd vss delay_cell
xa4 a3 a4 vdd vss nbias pbias vdd vss delay_cell
xb1 b0 b1 vdd vss nbias pbias vdd vss delay_cell
xb2 b1 b2 vdd vss nbias pbias vdd vss delay_cell
xb3 b2 b3 vdd vss nbias pbias vdd vss delay_cell
xb4 b3 b4 vdd vss nbias pbias vdd vss delay_cell
xload_a1 a1 vdd vss tap_load
xload_a2 a2 vdd vss tap_load
xload_a3 a3 vdd vss tap_load
xload_b1 b1 vdd vss tap_load
xload_b2 b2 vdd vss tap_load
xload_b3 b3 vdd vss tap_load
ca0 a0 vss 1.5f
ca1 a1 vss 1.5f
ca2 a2 vss 1.5f
ca3 a3 vss 1.5f
cb0 b0 vss 1.5f
cb1 b1 vss 1.5f
cb2 b2 vss 1.5f
cb3 b3 vss 1.5f

.control
set num_threads=1
save vdd nbias pbias ring_en ring_div div_state2 div_state1 div_state0 xring.stage1 xring.stage2 xring.stage3
tran 20p 673n uic
let half = v(vdd)[length(v(vdd))-1]/2

* bias 10 ns after the largest step, against its value 40 ns after it
let settle = 0
foreach step 40n 80n
  let later = $step + 10n
  let final = $step + 40n
  meas tran n_later find v(nbias) at=$&later
  meas tran n_final find v(nbias) at=$&final
  meas tran p_later find v(pbias) at=$&later
  meas tran p_final find v(pbias) at=$&final
  let n_error = 100*abs(n_later - n_final)/n_final
  let p_error = 100*abs(p_later - p_final)/(2*half - p_final)
  if n_error gt settle
    let settle = n_error
  end
  if p_error gt settle
    let settle = p_error
  end
end
echo "bias_settle_pct = $&settle"

* first full swing at the divider input after the enable
let high = 1.8*half
meas tran enable_at when v(ring_en)=$&half rise=1
meas tran swing_at when v(xring.stage1)=$&high rise=1 from=$&enable_at
let start_ns = (swing_at - enable_at)*1e9
echo "start_ns = $&start_ns"

* period over the whole cycles of each run, skipping the first
compose run_from values 130n 154.75n 177.5n 198.75n 219n 238.25n 257n 275.25n 293n 310.25n 327.25n 344n 360.5n 376.75n 392.75n 408.5n 424.25n 439.75n 455n 470.25n 485.5n 500.5n 515.5n 530.25n 545n 559.75n 574.5n 589n 603.5n 618n 632.5n 646.75n
compose run_to values 144.25n 167n 188.25n 208.5n 227.75n 246.5n 264.75n 282.5n 299.75n 316.75n 333.5n 350n 366.25n 382.25n 398n 413.75n 429.25n 444.5n 459.75n 475n 490n 505n 519.75n 534.5n 549.25n 564n 578.5n 593n 607.5n 622n 636.25n 650.5n
let counts = vector(32)
let code = 0
while code < 32
  let from = run_from[code]
  let to = run_to[code]
  meas tran first when v(xring.stage1)=$&half fall=1 from=$&from to=$&to
  meas tran second when v(xring.stage1)=$&half fall=2 from=$&from to=$&to
  meas tran final when v(xring.stage1)=$&half fall=LAST from=$&from to=$&to
  let cycles = floor((final - first)/(second - first) + 0.5)
  let counts[code] = 160n*cycles/(final - first)
  let code = code + 1
end

echo "* code and cycles in a 160 ns window" > ring_table.txt
let code = 0
while code < 32
  let count = counts[code]
  echo "ring_count_per_code = $&count"
  echo "$&code $&count" >> ring_table.txt
  let code = code + 1
end
let trim_range = counts[31]/counts[0]
echo "trim_range = $&trim_range"
foreach code 0 16 31
  let ring_div_mhz = counts[$code]/160n/8/1e6
  echo "ring_div_mhz = $&ring_div_mhz"
end

* rise and fall of one stage at code 16
let from = run_from[16]
meas tran input_rise when v(xring.stage1)=$&half rise=1 from=$&from
meas tran output_fall when v(xring.stage2)=$&half fall=1 from=$&input_rise
meas tran input_fall when v(xring.stage1)=$&half fall=1 from=$&from
meas tran output_rise when v(xring.stage2)=$&half rise=1 from=$&input_fall
let fall_ps = (output_fall - input_rise)*1e12
let rise_ps = (output_rise - input_fall)*1e12
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"

* falling edges at the divider input against the count, read after the ring has stopped
let read_at = 653.5n
let stage_above = v(xring.stage1) gt half
let divided_above = v(ring_div) gt half
let last = length(stage_above) - 1
let edge_time = time[1,last]
let counted = (edge_time ge enable_at) and (edge_time le read_at)
let stage_falls = (stage_above[0,last-1] gt stage_above[1,last]) and counted
let divided_falls = (divided_above[0,last-1] gt divided_above[1,last]) and counted
let cycles = mean(stage_falls)*length(stage_falls)
let wraps = mean(divided_falls)*length(divided_falls)
meas tran state2 find v(div_state2) at=$&read_at
meas tran state1 find v(div_state1) at=$&read_at
meas tran state0 find v(div_state0) at=$&read_at
let state = 4*(state2 gt half) + 2*(state1 gt half) + (state0 gt half)
let count_error = 8*wraps + state - cycles
echo "ring_cycles = $&cycles"
echo "count_error = $&count_error"

* bias while the ring and both chains switch
meas tran n_high max v(nbias) from=664.5n to=672.5n
meas tran n_low min v(nbias) from=664.5n to=672.5n
meas tran p_high max v(pbias) from=664.5n to=672.5n
meas tran p_low min v(pbias) from=664.5n to=672.5n
let n_ripple = 200*(n_high - n_low)/(n_high + n_low)
let p_ripple = 200*(p_high - p_low)/(4*half - p_high - p_low)
let ripple = n_ripple
if p_ripple gt ripple
  let ripple = p_ripple
end
echo "bias_ripple_pct = $&ripple"
.endc
.end
