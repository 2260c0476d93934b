pulse core with the trim dac, searched to the calibration table
.include $ROOT/spice/pulse_core.spice
.include $ROOT/spice/cal_table.spice
.options method=trap reltol=1e-3

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* trim code, changed by the search while the transient is stopped
vc4 code4_s 0 {vdd}
vc3 code3_s 0 0
vc2 code2_s 0 0
vc1 code1_s 0 0
vc0 code0_s 0 0
rc4 code4_s code4 1k
rc3 code3_s code3 1k
rc2 code2_s code2 1k
rc1 code1_s code1 1k
rc0 code0_s code0 1k
xdac code4 code3 code2 code1 code0 nbias pbias vdd vss trim_dac

* tx_clk 250 mhz through 50 ohm, tx_en high
vtx tx_s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rtx tx_s tx_clk 50
ven en_s 0 {vdd}
ren en_s tx_en 1k

* after the search, symbols 1 0 1 0 1 from 85 ns; tx_data moves 0, 0.1, 0.25 and 0.5 ns
* after the falling edges at 91, 95, 99 and 103 ns, and the edge at 87 ns has no change
vdata data_s 0 pwl(0 {vdd} 91n {vdd} 91.05n 0 95.1n 0 95.15n {vdd} 99.25n {vdd} 99.3n 0
+ 103.5n 0 103.55n {vdd})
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

.control
set num_threads=1
save vdd padp padn xcore.launch_a xcore.launch_b xcore.a0 xcore.a1 xcore.a2 xcore.b0 xcore.b1 xcore.b2 e0 e1 e2 e3 e4 e5 e6
+ xdrv.xslice_a.up_nmos_open xdrv.xslice_a.up_nmos_close xdrv.xslice_a.up_pmos_open xdrv.xslice_a.up_pmos_close
+ xdrv.xslice_a.dn_nmos_open xdrv.xslice_a.dn_nmos_close xdrv.xslice_a.dn_pmos_open xdrv.xslice_a.dn_pmos_close
+ xdrv.xslice_b.up_nmos_open xdrv.xslice_b.up_nmos_close xdrv.xslice_b.up_pmos_open xdrv.xslice_b.up_pmos_close
+ xdrv.xslice_b.dn_nmos_open xdrv.xslice_b.dn_nmos_close xdrv.xslice_b.dn_pmos_open xdrv.xslice_b.dn_pmos_close
+ xdrv.xslice_c.up_nmos_open xdrv.xslice_c.up_nmos_close xdrv.xslice_c.up_pmos_open xdrv.xslice_c.up_pmos_close
+ xdrv.xslice_c.dn_nmos_open xdrv.xslice_c.dn_nmos_close xdrv.xslice_c.dn_pmos_open xdrv.xslice_c.dn_pmos_close

* each trial holds its code for three clock periods and is read on its last rising edge
* the dac starts at code 10000 and has 24 ns from power-up, as after reset
stop when time = 36n
stop when time = 48n
stop when time = 60n
stop when time = 72n
stop when time = 84n
tran 20p 111n uic
let level = v(vdd)[length(v(vdd))-1]
let half = level/2

* the logic's search, on the chain instead of the ring: a ring of five stages holds
* 160 ns / (10 d) cycles a window, so a count at most the threshold is a mean stage
* delay (a0 to a2 over two cells) of at least 16 ns / threshold
set code = 0
set window_end = 36
foreach bit 16 8 4 2 1 0
  let trial = $code + $bit
  if $bit lt 16
    let rest = trial
    foreach index 4 3 2 1 0
      let on = floor(rest/2^$index)
      let rest = rest - on*2^$index
      let volts = on*level
      alter vc$index dc = $&volts
    end
    resume
  end
  if $bit gt 0
    let from_t = $window_end*1e-9 - 3.1e-9
    let to_t = from_t + 2e-9
    unlet a0_rise a2_rise
    meas tran a0_rise when v(xcore.a0)=$&half rise=1 from=$&from_t to=$&to_t
    meas tran a2_rise when v(xcore.a2)=$&half rise=1 from=$&from_t to=$&to_t
    let stage = (a2_rise - a0_rise)/2
    let threshold = threshold_$&trial
    if stage ge 16e-9/threshold
      set code = $&trial
    end
    let next = $window_end + 12
    set window_end = $&next
  end
end
echo "core_code = $code"

* figures from the wave at 85 ns, rising, and 87 ns, falling, at the chosen code
let rise_from = 84.9e-9
let rise_to = 86.9e-9
let fall_from = 86.9e-9
let fall_to = 89.9e-9
unlet launch_rise launch_fall a0_rise b0_fall a1_fall a2_rise b1_rise b2_fall a0_fall b0_rise
meas tran launch_rise when v(xcore.launch_a)=$&half rise=1 from=$&rise_from to=$&rise_to
meas tran launch_fall when v(xcore.launch_b)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran a0_rise when v(xcore.a0)=$&half rise=1 from=$&rise_from to=$&rise_to
meas tran b0_fall when v(xcore.b0)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran a1_fall when v(xcore.a1)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran a2_rise when v(xcore.a2)=$&half rise=1 from=$&rise_from to=$&rise_to
meas tran b1_rise when v(xcore.b1)=$&half rise=1 from=$&rise_from to=$&rise_to
meas tran b2_fall when v(xcore.b2)=$&half fall=1 from=$&rise_from to=$&rise_to
meas tran a0_fall when v(xcore.a0)=$&half fall=1 from=$&fall_from to=$&fall_to
meas tran b0_rise when v(xcore.b0)=$&half rise=1 from=$&fall_from to=$&fall_to
let stage_ps = (a2_rise - a0_rise)*1e12/2
let stage_rise_ps = (a2_rise - a1_fall)*1e12
let stage_fall_ps = (b2_fall - b1_rise)*1e12
echo "stage_ps = $&stage_ps"
echo "stage_rise_ps = $&stage_rise_ps"
echo "stage_fall_ps = $&stage_fall_ps"
unlet launch_rise2 launch_fall2
meas tran launch_rise2 when v(xcore.launch_b)=$&half rise=1 from=$&fall_from to=$&fall_to
meas tran launch_fall2 when v(xcore.launch_a)=$&half fall=1 from=$&fall_from to=$&fall_to
let skew = (launch_rise - launch_fall)*1e12
echo "launch_skew_ps = $&skew"
let skew = (launch_fall2 - launch_rise2)*1e12
echo "launch_skew_ps = $&skew"
let skew = (a0_rise - b0_fall)*1e12
echo "tap_skew_ps = $&skew"
let skew = (a0_fall - b0_rise)*1e12
echo "tap_skew_ps = $&skew"

* seven edges on the rising and the falling wave
foreach k 0 1 2 3 4 5 6
  unlet edge_rise$k edge_fall$k
  meas tran edge_rise$k when v(e$k)=$&half rise=1 from=$&rise_from to=$&fall_to
  meas tran edge_fall$k when v(e$k)=$&half fall=1 from=$&fall_from to=$&fall_to
end
foreach k 1 2 3 4 5 6
  let previous = $k - 1
  let lobe = (edge_rise$k - edge_rise$&previous)*1e12
  echo "edge_lobe_ps = $&lobe"
  let lobe = (edge_fall$k - edge_fall$&previous)*1e12
  echo "fall_lobe_ps = $&lobe"
end

* a midpoint edge against the mean of its two direct neighbours
foreach k 1 3 5
  let previous = $k - 1
  let next = $k + 1
  let error = (edge_rise$k - (edge_rise$&previous + edge_rise$&next)/2)*1e12
  echo "interp_error_ps = $&error"
end

* windows at the switch gates, lobes 1 to 6, for tx_data high at 85 ns and low at 93 ns;
* each is the first edge after the clock edge, so the slow corners' late windows are found
let odd = 0
let even = 0
foreach polarity 0 1
  if $polarity eq 0
    set lobes = ( c.dn b.up a.dn a.up b.dn c.up )
    let from_t = 84.9e-9
  else
    set lobes = ( c.up b.dn a.up a.dn b.up c.dn )
    let from_t = 92.9e-9
  end
  let k = 0
  foreach lobe $lobes
    let k = k + 1
    unlet nopen nclose popen pclose
    meas tran nopen when v(xdrv.xslice_{$lobe}_nmos_open)=$&half rise=1 from=$&from_t
    meas tran nclose when v(xdrv.xslice_{$lobe}_nmos_close)=$&half fall=1 from=$&from_t
    meas tran popen when v(xdrv.xslice_{$lobe}_pmos_open)=$&half fall=1 from=$&from_t
    meas tran pclose when v(xdrv.xslice_{$lobe}_pmos_close)=$&half rise=1 from=$&from_t
    let nwidth = (nclose - nopen)*1e12
    let pwidth = (pclose - popen)*1e12
    echo "lobe_width_ps = $&nwidth"
    echo "lobe_width_ps = $&pwidth"
    if k gt 1
      let gap = (nopen - last_nclose)*1e12
      echo "lobe_gap_ps = $&gap"
      let gap = (popen - last_pclose)*1e12
      echo "lobe_gap_ps = $&gap"
    end
    let last_nclose = nclose
    let last_pclose = pclose
    if k % 2 eq 1
      let odd = odd + nwidth + pwidth
    else
      let even = even + nwidth + pwidth
    end
  end
end
let ratio = odd/even
echo "lobe_width_ratio = $&ratio"

* output on each falling edge against the pulse just before it; both windows start
* 0.2 ns before e0 crosses after its clock edge and tile the period, because at the slow
* corners the pulse outlasts the high half of tx_clk and its tail is no residue
let latency = edge_rise0 - 85e-9
let latency_ps = latency*1e12
echo "edge_latency_ps = $&latency_ps"
let vdiff = v(padp) - v(padn)
foreach fall 87 91 95 99 103 107
  let res_from = $fall*1e-9 + latency - 0.2e-9
  let res_to = res_from + 2e-9
  let pulse_from = res_from - 2e-9
  let pulse_to = res_from
  unlet residue pulse
  meas tran residue pp vdiff from=$&res_from to=$&res_to
  meas tran pulse pp vdiff from=$&pulse_from to=$&pulse_to
  let percent = 100*residue/pulse
  echo "falling_residue_pct = $&percent"
  let vpp_mv = pulse*1e3
  echo "core_vpp_mv = $&vpp_mv"
end
.endc
.end
