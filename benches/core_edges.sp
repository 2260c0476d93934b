edge spacing of the drawn core at trim code 16
.include $ROOT/build/netlist/trim_dac.spice
.options method=trap reltol=1e-3

* supply ramped from zero, so no operating point is solved first
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0

* trim code 16 through the dac
vcode_high code_high 0 {vdd}
rc4 code_high code4 1k
rc3 vss code3 1k
rc2 vss code2 1k
rc1 vss code1 1k
rc0 vss code0 1k
xdac code4 code3 code2 code1 code0 nbias pbias vdd vss trim_dac

* tx_clk 250 mhz through 50 ohm, tx_en high
vtx tx_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rtx tx_source tx_clk 50
ren vdd tx_en 1k

xcore tx_clk tx_en nbias pbias e0 e1 e2 e3 e4 e5 e6 vdd vss pulse_core

* crossbar inputs on every edge
xload0 e0 vdd vss crossbar_inputs
xload1 e1 vdd vss crossbar_inputs
xload2 e2 vdd vss crossbar_inputs
xload3 e3 vdd vss crossbar_inputs
xload4 e4 vdd vss crossbar_inputs
xload5 e5 vdd vss crossbar_inputs
xload6 e6 vdd vss crossbar_inputs

* four class a pass gates, two on and two off, and the edge wire
.subckt crossbar_inputs edge vdd vss
xn1 edge vdd through1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xp1 edge vss through1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xn2 edge vdd through2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xp2 edge vss through2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xn3 edge vss through3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xp3 edge vdd through3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xn4 edge vss through4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xp4 edge vdd through4 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
cwire edge vss 2f
.ends

.control
set num_threads=1
save vdd e0 e1 e2 e3 e4 e5 e6
tran 20p 53n uic
let half = v(vdd)[length(v(vdd))-1]/2

* the bias lines take about 40 ns to settle from power-up, so the pulse measured is
* the one launched by the twelfth tx_clk rise. Each edge is taken as its first rise
* after e0, because at the slow corners the last edges can follow the next tx_clk rise.
unlet rise0
meas tran rise0 when v(e0)=$&half rise=1 from=45e-9 to=53e-9
foreach k 1 2 3 4 5 6
  unlet rise$k
  meas tran rise$k when v(e$k)=$&half rise=1 from=$&rise0 to=53e-9
end
let odd = 0
let even = 0
let largest = 0
let smallest = 1e6
foreach k 1 2 3 4 5 6
  let previous = $k - 1
  let spacing = (rise$k - rise$&previous)*1e12
  echo "edge_spacing_ps = $&spacing"
  if spacing gt largest
    let largest = spacing
  end
  if smallest gt spacing
    let smallest = spacing
  end
  if $k % 2 eq 1
    let odd = odd + spacing
  else
    let even = even + spacing
  end
end
let ratio = odd/even
echo "odd_even_ratio = $&ratio"
let spread = largest/smallest
echo "edge_spread = $&spread"
.endc
.end
