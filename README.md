# miyupulse

miyupulse is a fifth-derivative Gaussian impulse generator with BPSK for a wireless microcontroller on IHP SG13G2 (sg13_lv MOS only, one supply of 1.08 to 1.32 V, -40 to 85 C). It sends one carrier-free pulse centred near 6.75 GHz for each rising edge of `tx_clk`, with the polarity that `tx_data` selects, into a 100 ohm differential antenna. After every reset it trims its own stage delay: a replica ring built from the same current-starved delay cell is counted against `clk_ref` in a successive-approximation search, and the code that brings the ring to its target also puts the pulse centre on 6.75 GHz.

This is the second revision. The stage is two lobe widths long, the lobe edges between stages come from phase interpolators, one shared 5-bit binary-weighted DAC with a poly-resistor reference biases every delay cell, and the core (chains, interpolators and squarers) is drawn in Magic. Every block is transistors. With the schematic core the whole circuit calibrates itself and sends BPSK symbols, and with the drawn core it fails its centre frequency, band, BPSK and power rows. The behavioural model, the logic's bench and flow, and the extracted core inside the whole circuit are open, and `signoff/pending` lists each open item with its reason and best figure.

## Block diagram

```
            clk_ref rst_n                                     tx_clk tx_data
                 |                                               |      |
        +--------v---------+  code[4:0]  +----------+            |      |
        | miyupulse_cal    |------------>| trim_dac |            |      |
        | (SystemVerilog,  |             +----+-----+            |      |
        |  d_cosim)        |     nbias, pbias |                  |      |
        +--+----------^----+     +------------+--------+         |      |
   ring_en |          | ring_div |                     |         |      |
 ring_clear|          | div_state|                     |         |      |
        +--v----------+----+     |  +------------------v---------v-+    |
        | replica_ring     |<----+  | pulse_core (drawn)           |    |
        | 5 delay cells,   |        | input_stage, chains a and b, |    |
        | tap loads,       |        | pulse_former (7 interpolators|    |
        | ring_divider     |        | and squarers), tap loads     |    |
        +------------------+        +--------------+---------------+    |
                                           e0 .. e6 |                   |
                                    +--------------v---------------+    |
                                    | bpsk_crossbar                |<---+
                                    | tx_data latch, 12 edge muxes |
                                    +--------------+---------------+
                                                   | open and close edges
                                    +--------------v---------------+
                                    | tx_driver                    |--> padp
                                    | three driver_slice H-bridges,|--> padn
                                    | ESD diodes, clamp, pad bias  |
                                    +------------------------------+
```

## Results

Every figure below is from schematic netlists with the kit's sg13_lv models, kit junction areas and 1.5 fF estimated on each tap, in `signoff sim` runs of each bench at each corner on the netlists of commit 7f5251f, which the present design keeps (bench `top` unless named). The same benches run inside `signoff run signoff/miyupulse.toml` in `.ci/run`. The drawn core is extracted in its own configuration, and its figures are in the datasheet.

| row | limit | typical | slow | fast | slow_hot |
|---|---|---|---|---|---|
| centre frequency, GHz | 6.3 to 7.2 | 6.82 to 6.83 | 6.76 to 6.78 | 6.73 | 6.54 to 6.59 |
| lower -10 dB edge, GHz | 3.1 | 4.14 to 4.15 | 3.93 to 3.96 | 4.12 | 3.69 to 3.71 |
| upper -10 dB edge, GHz | 10.6 | 9.50 to 9.52 | 9.59 to 9.60 | 9.33 to 9.34 | 9.36 to 9.48 |
| -10 dB span, GHz | 2.0 | 5.36 to 5.37 | 5.64 to 5.66 | 5.21 | 5.65 to 5.79 |
| differential swing, mVpp | 200 | 616 | 278 | 1086 | 295 |
| 0/180 correlation | -0.9 | -1.000 | -0.9994 | -0.9999 | -0.9995 |
| symbols read wrong | 0 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| calibration time, ns | 1000 | 928 | 928 | 928 | 928 |
| trim code | 2 to 29 | 7 | 28 | 3 | 26 |
| average power, mW | 5 (typical) | 4.74 | 4.13 | 6.56 | 4.14 |
| energy per pulse, pJ (stretch) | 10 | 18.9 | 16.5 | 26.3 | 16.6 |
| ratio sigma/mean at code 16 (`ratio`, 40 samples) | 2 % (slow) | | 18.1 % | | |
| ring start, ns (`ring`) | 1 | 0.50 | 0.67 | 0.38 | 0.68 |
| delay step at the calibrated code (`ring`) | 5 % | 4.66 % | 1.02 % | 9.63 % | 0.89 % |

With the schematic core, the whole circuit calibrates itself and sends BPSK at every corner with its centre frequency, band, swing, correlation, calibration time and power inside their limits. With the drawn core in its place it fails. Its centre frequency and lower -10 dB edge fall below their limits at every corner, every pulse has one polarity, so the 180 degree symbols are lost, and the power at typical is over 5 mW. The mismatch row is missed by far: the interpolators alone give 19.8 % (see the design notes), and the 18.1 % was measured before the present DAC and driver dummies. The delay step at fast is 9.63 %, because the fast corner calibrates near eight units of a binary-weighted DAC. `signoff/pending` gives each open row with its figure. `top` took 24.3 to 26.9 CPU minutes a corner.

## Ports

| port | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `clk_ref` | in | 100 MHz calibration reference |
| `rst_n` | in | active low, calibration starts at release |
| `tx_clk` | in | 250 MHz pulse clock, one pulse per rising edge |
| `tx_data` | in | 1 sends 0 degrees and 0 sends 180 degrees, set up before the rising edge of `tx_clk` |
| `padp`, `padn` | out | differential pads into 100 ohm |
| `cal_done` | out | high while the calibrated code is held |
| `trim[4:0]` | out | held code, for a receiver chain that reuses it as its template |

## Operation

A rising edge of `tx_clk` passes the input stage when `tx_en` is high. The `tx_en` latch is open while `tx_clk` is low, so enabling or disabling never cuts a pulse. A matched complementary launch starts chain a with the true edge and chain b with the complement, and two starved cells ahead of each chain give the first taps `a0` and `b0` the same slow edges as the others. Every cell inverts, so `a0`, `b1`, `a2` and `b3` switch in the same direction one stage delay D apart. Seven interpolators of one structure give the edges `e0` to `e6` D/2 apart, a direct edge passing an interpolator with both inputs on one tap, and each edge is squared. The taps that feed no interpolator carry a `tap_load` cell, so every stage sees the same load.

Lobe k is the window between `e(k-1)` and `e(k)`. The windows are formed in the bridge: each bridge switch is a series pair whose gates follow buffered copies of the window's open and close edges, with the same gate count for both. The BPSK crossbar selects, for each diagonal of each weight class, the edges of the positive or the negative lobe. Its select is held by a `tx_data` latch that is transparent only while `tx_clk` is low and a late copy of `e6` is low too, so the select never moves while the falling wave is still passing the windows. The three `driver_slice` instances carry weights 1, 0.44 and 0.06 for lobes 3 and 4, 2 and 5, and 1 and 6. On the falling edge of `tx_clk` the edges fall in the same order and every window stays closed.

The calibration runs after every release of `rst_n`. A two-stage synchroniser is followed by five bit decisions of 18 `clk_ref` cycles each: one cycle with the trial code applied and the divider cleared, 16 cycles with the ring running, and one cycle to read the count with the ring stopped. The ring divider counts ring cycles up from zero, `ring_div` is its top bit, and the logic counts the falling edges of `ring_div`, so the cycles in a window are 8 x count + `div_state`. A trial bit is kept while the window holds at most the threshold for the trial code. The code is then held with `cal_done` and `tx_en` high, 93 cycles after release.

The 32 thresholds are written by `tools/cal_table.tcl` into `rtl/cal_table.svh` for the logic and `spice/cal_table.spice` for the benches. The target is 160 ns x 6.75 GHz / K cycles, where K is the pulse centre over the ring frequency from the `ratio` bench at typical at the calibrated code, and each threshold lies half the relative step from the code below above the target, so the search ends on the code nearest the target. The table in the project was made from the `ring` bench at typical with K = 9.15 (`ratio`, typical, code 7, fc 6.77 to 6.78 GHz), which gives a target of 118.0 cycles.

## Building and testing

The project needs the machine's chip tools on the PATH (ngspice 45 with `vlnggen`, xschem, Verilator, tclsh with tcllib), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which is a tool the project needs and does not ship.

| command | what it does |
|---|---|
| `make sim` | netlists the cells, builds the co-simulated logic, and runs `top` at typical through `signoff sim` |
| `make plots` | redraws `doc/pulse.png` and `doc/spectrum.png` from the `top` run of `make sim` with `tools/plot_pulse.tcl` and gnuplot |
| `make test` | builds everything (netlists, co-simulated logic, the drawn core's GDS and its LVS netlist), runs the Tcl tests, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and ends with an `N passed, N failed` line |
| `make layout` | draws `pulse_core` with Magic from `layout/pulse_core.tcl` into `build/layout/` |
| `make layout-plot` | redraws `doc/pulse_core_layout.png` from the drawn core with `layout/plot.tcl` |
| `make cal_table K=...` | writes `rtl/cal_table.svh` and `spice/cal_table.spice` from the `ring` run at typical of `signoff sim` and the K of a `ratio` run at the typical calibrated code |
| `make crossings` | runs `ring`, `core` and one `ratio` sample without mismatch at the nine crossings of `crossings/crossings.toml`, outside CI |

`.ci/run` installs the Debian packages it uses, calls `make test`, and prints its own duration and CPU time after the test count. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: `delay_cell`, `trim_dac`, `input_stage`, `pulse_former` (with `interpolator`), `tap_load`, `bpsk_crossbar` (with `crossbar_mux`), `tx_driver` (with `driver_slice`), `ring_divider` (with `divider_stage`), `logic_buffer` |
| `spice/` | `pulse_core`, `replica_ring`, the top `miyupulse`, `cal_logic` (bridges and `d_cosim`) and the generated `cal_table` |
| `rtl/` | `miyupulse_cal.sv`, the generated `cal_table.svh`, the co-simulation wrapper and the `vlnggen` rule |
| `benches/` | `top`, `ratio`, `ring`, `core` and `core_edges` decks |
| `layout/` | the Magic script of the drawn core and its plot script |
| `tools/` | spectrum, correlation and polarity measurement of ngspice `wrdata` output, the ring fit and the calibration table generator |
| `tests/` | tcltest tests of the tools (the waveform files in `tests/cases/` are written by `tests/cases/make_cases.tcl`), and the planted faults in `tests/faults/` (a missing contact in the layout, the ring divider's ports swapped, a driver dummy on the wrong pad), each caught by `signoff run` |
| `crossings/` | the corners of the crossings run |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | datasheet with its plots, design review table and design notes |
