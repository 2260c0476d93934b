replica ring, trim dac and divider over every code
.include $ROOT/spice/replica_ring.spice
.options method=trap reltol=1e-3 klu

* The first run steps the code with the ring stopped and the second sweeps it with the ring running.
* Each run holds the other one's sources at their first value by starting them late.
.param settle_start=0 sweep_start=1

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* code through 1 kohm with 50 ps edges: 15 16 15 16 8 16 24 for the msb carry and the search's
* largest moves, then 0 31 0 for full scale; the second run has 10000 for the start and 31 down to 0
* The sweep powers up at code 31, where the bias charges fastest.
vc4 code4_sweep 0 pwl(0 0 0.2n 0 0.25n {vdd} 175.25n {vdd} 175.3n 0) td={sweep_start}
vs4 code4_source code4_sweep pwl(0 0 35n 0 35.05n {vdd} 65n {vdd} 65.05n 0 95n 0 95.05n {vdd} 125n {vdd} 125.05n 0 155n 0 155.05n {vdd} 215n {vdd} 215.05n 0 245n 0 245.05n {vdd} 275n {vdd} 275.05n 0) td={settle_start}
rc4 code4_source code4 1k
vc3 code3_sweep 0 pwl(0 0 0.2n 0 0.25n {vdd} 8n {vdd} 8.05n 0 40n 0 40.05n {vdd} 108n {vdd} 108.05n 0 175.25n 0 175.3n {vdd} 255.25n {vdd} 255.3n 0) td={sweep_start}
vs3 code3_source code3_sweep pwl(0 0 0.2n 0 0.25n {vdd} 35n {vdd} 35.05n 0 65n 0 65.05n {vdd} 95n {vdd} 95.05n 0 125n 0 125.05n {vdd} 155n {vdd} 155.05n 0 185n 0 185.05n {vdd} 215n {vdd} 215.05n 0 245n 0 245.05n {vdd} 275n {vdd} 275.05n 0) td={settle_start}
rc3 code3_source code3 1k
vc2 code2_sweep 0 pwl(0 0 0.2n 0 0.25n {vdd} 8n {vdd} 8.05n 0 40n 0 40.05n {vdd} 76.75n {vdd} 76.8n 0 108n 0 108.05n {vdd} 140.5n {vdd} 140.55n 0 175.25n 0 175.3n {vdd} 213.25n {vdd} 213.3n 0 255.25n 0 255.3n {vdd} 302n {vdd} 302.05n 0) td={sweep_start}
vs2 code2_source code2_sweep pwl(0 0 0.2n 0 0.25n {vdd} 35n {vdd} 35.05n 0 65n 0 65.05n {vdd} 95n {vdd} 95.05n 0 245n 0 245.05n {vdd} 275n {vdd} 275.05n 0) td={settle_start}
rc2 code2_source code2 1k
vc1 code1_sweep 0 pwl(0 0 0.2n 0 0.25n {vdd} 8n {vdd} 8.05n 0 40n 0 40.05n {vdd} 61.25n {vdd} 61.3n 0 76.75n 0 76.8n {vdd} 92.25n {vdd} 92.3n 0 108n 0 108.05n {vdd} 124n {vdd} 124.05n 0 140.5n 0 140.55n {vdd} 157.5n {vdd} 157.55n 0 175.25n 0 175.3n {vdd} 194n {vdd} 194.05n 0 213.25n 0 213.3n {vdd} 233.5n {vdd} 233.55n 0 255.25n 0 255.3n {vdd} 278n {vdd} 278.05n 0 302n 0 302.05n {vdd} 327.25n {vdd} 327.3n 0) td={sweep_start}
vs1 code1_source code1_sweep pwl(0 0 0.2n 0 0.25n {vdd} 35n {vdd} 35.05n 0 65n 0 65.05n {vdd} 95n {vdd} 95.05n 0 245n 0 245.05n {vdd} 275n {vdd} 275.05n 0) td={settle_start}
rc1 code1_source code1 1k
vc0 code0_sweep 0 pwl(0 0 0.2n 0 0.25n {vdd} 8n {vdd} 8.05n 0 40n 0 40.05n {vdd} 53.75n {vdd} 53.8n 0 61.25n 0 61.3n {vdd} 69n {vdd} 69.05n 0 76.75n 0 76.8n {vdd} 84.5n {vdd} 84.55n 0 92.25n 0 92.3n {vdd} 100n {vdd} 100.05n 0 108n 0 108.05n {vdd} 116n {vdd} 116.05n 0 124n 0 124.05n {vdd} 132.25n {vdd} 132.3n 0 140.5n 0 140.55n {vdd} 149n {vdd} 149.05n 0 157.5n 0 157.55n {vdd} 166.25n {vdd} 166.3n 0 175.25n 0 175.3n {vdd} 184.5n {vdd} 184.55n 0 194n 0 194.05n {vdd} 203.5n {vdd} 203.55n 0 213.25n 0 213.3n {vdd} 223.25n {vdd} 223.3n 0 233.5n 0 233.55n {vdd} 244.25n {vdd} 244.3n 0 255.25n 0 255.3n {vdd} 266.5n {vdd} 266.55n 0 278n 0 278.05n {vdd} 289.75n {vdd} 289.8n 0 302n 0 302.05n {vdd} 314.5n {vdd} 314.55n 0 327.25n 0 327.3n {vdd} 340.5n {vdd} 340.55n 0) td={sweep_start}
vs0 code0_source code0_sweep pwl(0 0 0.2n 0 0.25n {vdd} 35n {vdd} 35.05n 0 65n 0 65.05n {vdd} 95n {vdd} 95.05n 0 245n 0 245.05n {vdd} 275n {vdd} 275.05n 0) td={settle_start}
rc0 code0_source code0 1k
xdac code4 code3 code2 code1 code0 nbias pbias vdd vss trim_dac

* ring cleared until its enable, run with the chains and through the sweep
vclear clear_source 0 pwl(0 {vdd} 19n {vdd} 19.05n 0) td={sweep_start}
rclear clear_source ring_clear 200
ven enable_source 0 pwl(0 0 20n 0 20.05n {vdd} 354.25n {vdd} 354.3n 0) td={sweep_start}
ren enable_source ring_en 200
xring ring_en ring_clear nbias pbias ring_div div_state2 div_state1 div_state0 vdd vss replica_ring

* both chains as in the core, launched by five periods of a 250 mhz edge
vlaunch_a launch_a_source 0 pwl(0 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0 34n 0 34.05n {vdd} 36n {vdd} 36.05n 0 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0) td={sweep_start}
vlaunch_b launch_b_source 0 pwl(0 {vdd} 22n {vdd} 22.05n 0 24n 0 24.05n {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd} 30n {vdd} 30.05n 0 32n 0 32.05n {vdd} 34n {vdd} 34.05n 0 36n 0 36.05n {vdd} 38n {vdd} 38.05n 0 40n 0 40.05n {vdd}) td={sweep_start}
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
cw_a0 a0 vss 1.5f
cw_a1 a1 vss 1.5f
cw_a2 a2 vss 1.5f
cw_a3 a3 vss 1.5f
cw_b0 b0 vss 1.5f
cw_b1 b1 vss 1.5f
cw_b2 b2 vss 1.5f
cw_b3 b3 vss 1.5f

* the core's own bias decoupling
xdecouple_n nbias vss cap_cmim w=8u l=8u m=1
xdecouple_p pbias vdd cap_cmim w=8u l=8u m=1

.control
set num_threads=1
save vdd nbias pbias ring_en ring_div div_state2 div_state1 div_state0 xring.stage1 xring.stage2

* nothing switches in the first run but the code, so it keeps a 200 ps step limit
tran 20p 305n 0 200p uic
let half = v(vdd)[length(v(vdd))-1]/2
let settle = 0
let settle_full_scale = 0
foreach step 35n 65n 95n 125n 155n 185n 215n 245n 275n
  let later = $step + 10n
  let final = $step + 30n
  meas tran n_later find v(nbias) at=$&later
  meas tran n_final find v(nbias) at=$&final
  meas tran p_later find v(pbias) at=$&later
  meas tran p_final find v(pbias) at=$&final
  let n_error = 100*abs(n_later - n_final)/n_final
  let p_error = 100*abs(p_later - p_final)/(2*half - p_final)
  let error = n_error
  if p_error gt error
    let error = p_error
  end
  if $step gt 200n
    if error gt settle_full_scale
      let settle_full_scale = error
    end
  else
    if error gt settle
      let settle = error
    end
  end
end
echo "bias_settle_pct = $&settle"
echo "bias_settle_full_scale_pct = $&settle_full_scale"

alterparam settle_start=1
alterparam sweep_start=0
reset

* The dac's output current is read inside the kit's mos subcircuit, so the name follows
* the kit, and it is saved again because a reset drops saved device quantities.
save vdd nbias pbias ring_en ring_div div_state2 div_state1 div_state0 xring.stage1 xring.stage2 @n.xdac.xmnd.nsg13_lv_nmos[ids]
tran 20p 359.35n uic
let half = v(vdd)[length(v(vdd))-1]/2

* first full swing at the divider input after the enable, at code 10000 as in the first window
let high = 1.8*half
meas tran enable_at when v(ring_en)=$&half rise=1
meas tran swing_at when v(xring.stage1)=$&high rise=1 from=$&enable_at
let start_ns = (swing_at - enable_at)*1e9
echo "start_ns = $&start_ns"

* period over the whole cycles at the end of each code's segment, which holds at least
* 2.4 periods at the slowest corner
compose measure_from values 345n 331.75n 319n 306.5n 294.25n 282.5n 271n 259.75n 248.75n 238n 227.75n 217.75n 208n 198.5n 189n 179.75n 170.75n 162n 153.5n 145n 136.75n 128.5n 120.5n 112.5n 104.5n 96.75n 89n 81.25n 73.5n 65.75n 58.25n 50.75n
compose measure_to values 354.25n 340.5n 327.25n 314.5n 302n 289.75n 278n 266.5n 255.25n 244.25n 233.5n 223.25n 213.25n 203.5n 194n 184.5n 175.25n 166.25n 157.5n 149n 140.5n 132.25n 124n 116n 108n 100n 92.25n 84.5n 76.75n 69n 61.25n 53.75n
let counts = vector(32)
let currents = vector(32)
let dac_output = abs(@n.xdac.xmnd.nsg13_lv_nmos[ids])
let code = 0
while code < 32
  let from = measure_from[code]
  let to = measure_to[code]
  meas tran dac_mean avg dac_output from=$&from to=$&to
  let currents[code] = dac_mean*1e6
  meas tran first when v(xring.stage1)=$&half fall=1 from=$&from to=$&to
  meas tran second when v(xring.stage1)=$&half fall=2 from=$&from to=$&to
  meas tran final when v(xring.stage1)=$&half fall=LAST from=$&from to=$&to
  let cycles = floor((final - first)/(second - first) + 0.5)
  let counts[code] = 160n*cycles/(final - first)
  let code = code + 1
end

echo "* code and cycles in a 160 ns window" > ring_table.txt
echo "* code and dac output current in ua, mean over the code's segment" > dac_table.txt
let code = 0
while code < 32
  let count = counts[code]
  let current = currents[code]
  echo "ring_count_per_code = $&count"
  echo "$&code $&count" >> ring_table.txt
  echo "$&code $&current" >> dac_table.txt
  let code = code + 1
end
let trim_range = counts[31]/counts[0]
echo "trim_range = $&trim_range"
foreach code 0 16 31
  let ring_div_mhz = counts[$code]/160n/8/1e6
  echo "ring_div_mhz = $&ring_div_mhz"
end

* rise and fall of one stage at code 16
let from = measure_from[16]
meas tran input_rise when v(xring.stage1)=$&half rise=1 from=$&from
meas tran output_fall when v(xring.stage2)=$&half fall=1 from=$&input_rise
meas tran input_fall when v(xring.stage1)=$&half fall=1 from=$&from
meas tran output_rise when v(xring.stage2)=$&half rise=1 from=$&input_fall
let fall_ps = (output_fall - input_rise)*1e12
let rise_ps = (output_rise - input_fall)*1e12
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"

* full-swing cycles at the divider input against the count, read after the ring has stopped
* A stop can leave a partial pulse, which is no ring cycle, so a cycle must reach 90 % of vdd.
let read_at = 359.25n
let stage_high = v(xring.stage1) gt high
let divided_above = v(ring_div) gt half
let last = length(stage_high) - 1
let edge_time = time[1,last]
let counted = (edge_time ge enable_at) and (edge_time le read_at)
let stage_cycles = (stage_high[1,last] gt stage_high[0,last-1]) and counted
let divided_falls = (divided_above[0,last-1] gt divided_above[1,last]) and counted
* counts as mean times length, rounded to whole cycles
let cycles = floor(mean(stage_cycles)*length(stage_cycles) + 0.5)
let wraps = floor(mean(divided_falls)*length(divided_falls) + 0.5)
meas tran state2 find v(div_state2) at=$&read_at
meas tran state1 find v(div_state1) at=$&read_at
meas tran state0 find v(div_state0) at=$&read_at
let state = 4*(state2 gt half) + 2*(state1 gt half) + (state0 gt half)
let count_error = 8*wraps + state - cycles
echo "ring_cycles = $&cycles"
echo "count_error = $&count_error"

* bias while the ring and both chains switch, at code 10000
meas tran n_high max v(nbias) from=30n to=38n
meas tran n_low min v(nbias) from=30n to=38n
meas tran p_high max v(pbias) from=30n to=38n
meas tran p_low min v(pbias) from=30n to=38n
let n_ripple = 200*(n_high - n_low)/(n_high + n_low)
let p_ripple = 200*(p_high - p_low)/(4*half - p_high - p_low)
let ripple = n_ripple
if p_ripple gt ripple
  let ripple = p_ripple
end
echo "bias_ripple_pct = $&ripple"
.endc
.end
