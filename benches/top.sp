miyupulse whole circuit: reset, calibration, eight bpsk symbols
.include $ROOT/spice/cal_logic.spice
.include $ROOT/spice/pulse_core.spice
.include $ROOT/spice/replica_ring.spice
.include $ROOT/spice/miyupulse.spice
.options method=trap reltol=1e-3 klu

* supply ramped from zero, so no operating point is solved first; the bridges start
* undefined, so cal_done can pulse during the ramp and its last rise is the one measured
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* clk_ref 100 mhz, rst_n released at 37 ns, 50 ohm sources with 50 ps edges
vclk clk_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_s clk_ref 50
vrst rst_s 0 pwl(0 0 37n 0 37.05n {vdd})
rrst rst_s rst_n 50

* tx_clk 250 mhz, symbols 1 0 1 1 0 0 1 0 from the edge at 1001 ns, data moved on falling edges
vtx tx_s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rtx tx_s tx_clk 50
vdata data_s 0 pwl(0 {vdd} 999n {vdd} 1003n {vdd} 1003.05n 0 1007n 0 1007.05n {vdd}
+ 1015n {vdd} 1015.05n 0 1023n 0 1023.05n {vdd} 1027n {vdd} 1027.05n 0)
rdata data_s tx_data 50

xdut clk_ref rst_n tx_clk tx_data padp padn cal_done trim4 trim3 trim2 trim1 trim0 vdd vss miyupulse

* pad and antenna model
cpadp padp 0 60f
cpadn padn 0 60f
rant padp padn 100
lant padp padn 4.72n
cant padp padn 118f

.tran 20p 1033n uic

.control
set num_threads=1
save vdd rst_n cal_done padp padn trim4 trim3 trim2 trim1 trim0 vdd#branch
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran cal_time trig v(rst_n) val=$&half rise=1 targ v(cal_done) val=$&half rise=last
meas tran supply_current avg i(vdd) from=1001n to=1033n
meas tran trim_4 find v(trim4) at=1030n
meas tran trim_3 find v(trim3) at=1030n
meas tran trim_2 find v(trim2) at=1030n
meas tran trim_1 find v(trim1) at=1030n
meas tran trim_0 find v(trim0) at=1030n
let code = 16*(trim_4 gt half) + 8*(trim_3 gt half) + 4*(trim_2 gt half) + 2*(trim_1 gt half) + (trim_0 gt half)
let cal_ns = cal_time*1e9
let power = -supply_current*v(vdd)[length(v(vdd))-1]*1e3
let energy = power*4
echo "cal_time_ns = $&cal_ns"
echo "trim_code = $&code"
echo "power_mw = $&power"
echo "energy_pj = $&energy"

* differential output for the spectrum and symbol measurement
let vdiff = v(padp) - v(padn)
set numdgt=12
wrdata top_wave.txt vdiff
.endc
.end
