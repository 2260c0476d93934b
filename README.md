# miyupulse

miyupulse is a fifth-derivative Gaussian impulse generator with BPSK for a wireless microcontroller on IHP SG13G2 (sg13_lv MOS only, one supply of 1.08 to 1.32 V, -40 to 85 C). It sends one carrier-free pulse centred near 6.75 GHz for each rising edge of `tx_clk`, with the polarity that `tx_data` selects, into a 100 ohm differential antenna. After every reset it trims its own stage delay: a replica ring built from the same current-starved delay cell is counted against `clk_ref` in a successive-approximation search, and the code that brings the ring to its target also puts the pulse centre on 6.75 GHz.

This is a first cut. Every block is transistors and the whole circuit calibrates and sends BPSK symbols at the typical corner. The corners, the mismatch row, the behavioural model, the logic flow and the drawn core are open, and `signoff/pending` lists each of them with its reason and best figure.

## Block diagram

```
            clk_ref rst_n                                   tx_clk tx_data
                 |                                              |      |
        +--------v---------+   code[4:0]   +-------------+      |      |
        | miyupulse_cal    |-------------->| trim_buffer |      |      |
        | (SystemVerilog,  |               +------+------+      |      |
        |  d_cosim)        |     trim, trim_b     |             |      |
        +--+----------^----+      +---------------+------+      |      |
   ring_en |          | ring_div  |                      |      |      |
 ring_clear|          | div_state |                      |      |      |
        +--v----------+----+      |  +-------------------v------v-+    |
        | replica_ring     |<-----+  | pulse_core                 |    |
        | 7 delay cells,   |         | input_stage, chains a and b|    |
        | ring_divider     |         | (8 delay cells each),      |    |
        +------------------+         | pulse_former (tap squarers)|    |
                                     +-------------+--------------+    |
                                         edge_a0..6, edge_b0..6        |
                                     +-------------v--------------+    |
                                     | bpsk_crossbar              |<---+
                                     | tx_data latch, 24 edge     |
                                     | multiplexers               |
                                     +-------------+--------------+
                                                   | 24 window-gate edges
                                     +-------------v--------------+
                                     | tx_driver                  |--> padp
                                     | gate drivers, three series-|--> padn
                                     | window H-bridge slices,    |
                                     | ESD diodes, clamp, bias    |
                                     +----------------------------+
```

## Results

Schematic netlists with the kit's sg13_lv models, junction areas and estimated wire loads, and no layout is extracted yet. Every figure comes from `signoff run signoff/miyupulse.toml`, bench `top` unless named, and the datasheet (`doc/datasheet.rst`) gives the other corners.

| row | limit | typical | slow | fast | slow_hot |
|---|---|---|---|---|---|
| centre frequency, GHz | 6.3 to 7.2 | 6.69 to 6.88 | 4.95 to 5.17 | 6.50 to 6.64 | 4.93 to 4.98 |
| -10 dB band, GHz | 3.1 to 10.6, span 2.0 | 3.61 to 9.88, span 5.95 to 6.26 | 2.48 to 7.68, span 4.75 to 5.06 | 3.79 to 9.49, span 5.39 to 5.71 | 2.51 to 7.45, span 4.49 to 4.94 |
| differential swing, mVpp | 200 | 279 | 170 | 493 | 158 |
| 0/180 correlation | -0.9 | -0.977 | -0.976 | -0.983 | -0.976 |
| symbols read wrong | 0 | 0 of 8 | 0 of 8 | 0 of 8 | 0 of 8 |
| calibration time, ns | 1000 | 928 | 928 (clean-clone run, see below) | 928 | 928 |
| trim code | 2 to 29 | 20 | 31 | 4 | 31 |
| average power, mW | 5 (typical) | 0.97 | | | |
| energy per pulse, pJ (stretch) | 10 | 3.9 | | | |
| ratio sigma/mean at code 16 (`ratio`, 40 samples, clean-clone run) | 2 % (slow) | | 7.5 % | | |
| ring start, ns (`ring`) | 1 | 0.32 | 0.45 | 0.22 | 0.48 |

Typical and fast meet every row of the specification. Slow and slow_hot end the search on code 31 with the stage still near 90 ps, so their centre frequency, lower band edge and swing are out, and the mismatch row is out at slow. `signoff/pending` gives each open row. In the recorded run the slow corner measured -36.7 ns for the calibration time, because `cal_done` pulsed during the supply ramp while the bridges were still undefined. The bench now measures the last rise of `cal_done`, and the run of `.ci/run` on a clean clone gave 928 ns at slow.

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

A rising edge of `tx_clk` passes the input stage when `tx_en` is high. The `tx_en` latch is open while `tx_clk` is low, so enabling or disabling never cuts a pulse. The input stage launches chain a with the true edge and chain b with the complement, and the taps `a0` to `a6` and `b0` to `b6` follow one stage delay apart. Every tap drives one small squarer in `pulse_former`, and every replica ring stage drives the same squarer, except the stage that feeds the divider, whose input gate is about 10 % larger.

Each lobe is a window between the transitions of two adjacent taps of one chain (odd lobes on chain b, even lobes on chain a). The window is formed in the output bridge by a series pair of switches whose gates follow the two tap edges, three inverters to the NMOS gates and two to the PMOS gates. A 65 ps lobe formed as a pulse earlier in the path did not survive the gain stages, so the path carries edges until the switch gates. The BPSK crossbar selects, for each bridge diagonal of each weight class, the edges of the positive or the negative lobe. Its select is held by a `tx_data` latch open while `tx_clk` is low, so both polarities pass exactly one pass gate of the same size. The three slices carry weights 1, 0.44 and 0.06 for lobes 3 and 4, 2 and 5, and 1 and 6. The falling edge of `tx_clk` passes the chains with every window closed.

The calibration runs after every release of `rst_n`. A two-stage synchroniser is followed by five bit decisions of 18 `clk_ref` cycles each: one cycle with the trial code applied and the divider cleared, 16 cycles with the ring running, and one cycle to read the count with the ring stopped. The ring divider counts ring cycles up from zero, `ring_div` is its top bit, and the logic counts the falling edges of `ring_div`, so the cycles in a window are 8 x count + `div_state`. A bit is cleared when the window holds more cycles than `TARGET_CYCLES`. The code is then held with `cal_done` and `tx_en` high, 93 cycles after release.

`TARGET_CYCLES = round(160 ns x 6.75 GHz / K) + 2`, where K is the ratio of pulse centre to ring frequency at code 16 from the `ratio` bench at typical, and the two counts raise the target by half a trim step because the search truncates. K was 6.29 at typical (`ratio`, code 16), which gives `TARGET_CYCLES = 174`.

## Building and testing

The project needs the machine's chip tools on the PATH (ngspice 45 with `vlnggen`, xschem, Verilator, tclsh with tcllib), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which is a tool the project needs and does not ship.

| command | what it does |
|---|---|
| `make sim` | netlists the cells, builds the co-simulated logic, and runs `top` at typical through `signoff sim` |
| `make plots` | redraws `doc/pulse.png` and `doc/spectrum.png` from the `top` run of `make sim` with `tools/plot_pulse.tcl` and gnuplot |
| `make test` | builds everything, runs the Tcl measurement tests, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and ends with an `N passed, N failed` line |

`.ci/run` installs the Debian packages it uses and calls `make test`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Files

| path | contents |
|---|---|
| `xschem/` | leaf cells: `delay_cell`, `input_stage`, `pulse_former`, `bpsk_crossbar`, `tx_driver`, `ring_divider`, `trim_buffer` |
| `spice/` | `pulse_core`, `replica_ring`, the top `miyupulse`, and `cal_logic` (bridges and `d_cosim`) |
| `rtl/` | `miyupulse_cal.sv`, its co-simulation wrapper and the `vlnggen` rule |
| `benches/` | `top`, `ratio`, `ring` and `core` decks |
| `tools/` | spectrum, correlation and polarity measurement of ngspice `wrdata` output |
| `tests/` | tcltest tests of the measurement; the waveform files in `tests/cases/` are written by `tests/cases/make_cases.tcl` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet with its two plots (written by `tools/plot_pulse.tcl`), design review table and design notes |
