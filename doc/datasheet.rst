miyupulse datasheet
===================

miyupulse sends one fifth-derivative Gaussian pulse, centred near 6.75 GHz,
for each rising edge of ``tx_clk``, with BPSK set by ``tx_data``, and trims its
stage delay against a replica ring after every reset. It is built from sg13_lv
MOS on IHP SG13G2, on one supply of 1.08 to 1.32 V, from -40 to 85 C.

Figures below come from ngspice with the kit's sg13_lv models. Each names its
bench, its corner and whether it is schematic (kit junction areas, 1.5 fF
estimated on every tap) or extracted (the drawn core after Magic's capacitance
extraction). The whole circuit is simulated on the schematic, because the
drawn core is not taken into it yet. With the drawn core in its place, the
whole circuit fails its centre frequency, lower band edge, BPSK correlation and
typical power rows.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``clk_ref``
     - in
     - 100 MHz calibration reference
   * - ``rst_n``
     - in
     - active low, calibration starts at release
   * - ``tx_clk``
     - in
     - 250 MHz pulse clock, one pulse per rising edge
   * - ``tx_data``
     - in
     - 1 sends 0 degrees, 0 sends 180 degrees; set up before the rising
       edge of ``tx_clk``, and free to move from 0.5 ns after its falling
       edge
   * - ``padp``, ``padn``
     - out
     - differential pads into a 100 ohm antenna
   * - ``cal_done``
     - out
     - high while the calibrated code is held
   * - ``trim[4:0]``
     - out
     - held code, for a receiver that reuses the chain as its template

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - vdd (V)
     - temperature (C)
     - resistors and capacitors
   * - typical
     - tt
     - 1.20
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - -40
     - wcs
   * - fast
     - ff
     - 1.32
     - -40
     - bcs
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs

Operation
---------

A rising edge of ``tx_clk`` launches two complementary chains of
current-starved delay cells. Every cell inverts, so taps ``a0``, ``b1``, ``a2``
and ``b3`` switch in one direction a stage delay D apart, and seven
interpolators give the edges ``e0`` to ``e6`` D/2 apart. Lobe k of the pulse is
the window between ``e(k-1)`` and ``e(k)``, formed in the output bridge by a
series switch pair for each diagonal of each weight class. The crossbar picks
the edges of the positive or the negative lobe for each diagonal, with its
select latched while ``tx_clk`` and a late copy of ``e6`` are low. The three
bridge slices carry weights 1, 0.44 and 0.06 for lobes 3 and 4, 2 and 5, and 1
and 6. The falling edge of ``tx_clk`` passes the chains with every window
closed.

Every delay cell has one NMOS and one PMOS starving device, biased from one
5-bit binary-weighted DAC whose unit current comes from a kit poly resistor.
The DAC is two current-switched halves fed from that resistor, an NMOS half
into the ``pbias`` diode and a PMOS half into the ``nbias`` diode, each with an
always-on base of five units and legs of 1, 2, 4, 8 and 16, and MIM
decoupling on both lines. Higher codes give more current and a shorter delay.

Calibration
-----------

After ``rst_n`` is released, the logic synchronises the reset for two
``clk_ref`` cycles and then decides five bits from the MSB down, 18 cycles
each: the trial code is applied and the ring divider cleared, the replica ring
of five delay cells runs for 16 cycles (160 ns), and the count is read one
cycle after the ring has stopped. A trial bit is kept while the ring ran at
most the threshold of the trial code. ``cal_done`` and ``tx_en`` rise 93 cycles
after release, and the code is held on ``trim[4:0]`` until the next reset.

The first DAC's bias took about 40 ns to settle from power-up (``ratio``
bench, typical); the present DAC's power-up settling has not been measured on
its own. The first window starts three cycles after release. The ``top``
bench releases ``rst_n`` 37 ns after the supply ramp starts, and no earlier
release has been simulated.

The thresholds are the target times one plus half the relative step from the
code below, taken from the ``ring`` bench at typical. The target is
160 ns x 6.75 GHz / K, with K = 9.15 the pulse centre over the ring frequency
from ``ratio`` at typical and code 7, so 118.0 cycles.

Pulse after calibration
-----------------------

From the ``top`` bench, schematic: supply ramped from zero, ``rst_n`` released
at 37 ns, calibration, then eight symbols (1 0 1 1 0 0 1 0) at 250 MHz from
1001 ns, into 60 fF on each pad and 100 ohm in parallel with 4.72 nH and
118 fF. Ranges run over the eight pulses. Runs of ``signoff sim`` at each
corner on the netlists of commit 7f5251f, which the present design keeps, the same bench that ``.ci/run`` runs.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_hot
   * - calibration time, ns
     - 1000
     - 928
     - 928
     - 928
     - 928
   * - trim code
     - 2 to 29
     - 7
     - 28
     - 3
     - 26
   * - centre frequency, GHz
     - 6.3 to 7.2
     - 6.82 to 6.83
     - 6.76 to 6.78
     - 6.73
     - 6.54 to 6.59
   * - lower -10 dB edge, GHz
     - 3.1
     - 4.14 to 4.15
     - 3.93 to 3.96
     - 4.12
     - 3.69 to 3.71
   * - upper -10 dB edge, GHz
     - 10.6
     - 9.50 to 9.52
     - 9.59 to 9.60
     - 9.33 to 9.34
     - 9.36 to 9.48
   * - -10 dB span, GHz
     - 2.0
     - 5.36 to 5.37
     - 5.64 to 5.66
     - 5.21
     - 5.65 to 5.79
   * - swing across 100 ohm, mVpp
     - 200
     - 616 to 620
     - 278 to 280
     - 1086 to 1090
     - 295 to 297
   * - 0/180 correlation, worst pair
     - -0.9
     - -1.000
     - -0.9994
     - -0.9999
     - -0.9995
   * - symbols read wrong
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply power, mW
     - 5 (typical)
     - 4.74
     - 4.13
     - 6.56
     - 4.14
   * - energy per pulse, pJ
     - 10 (stretch)
     - 18.9
     - 16.5
     - 26.3
     - 16.6

Power is the supply average over the eight symbol periods with the ring
stopped. The logic's own power is outside these figures, because it is
co-simulated through ``d_cosim``, and no flow estimate exists yet.

The pulse and its energy spectrum at typical, drawn by ``tools/plot_pulse.tcl``
and gnuplot from the first two symbols of the same typical run:

.. image:: pulse.png

.. image:: spectrum.png

Calibration and ring
--------------------

From the ``ring`` bench (schematic, ``signoff sim`` at each corner on the
netlists of commit 7f5251f): the DAC with the ring's five cells and eight chain cells on its bias,
the two chains switching at 250 MHz, and the ring run for each code. T0 and S
are the fit of D = T0 + S / units to the 32 window counts, where units is the
DAC's measured output current scaled to 5 at code 0, and the calibrated code
is the one the logic's search picks from the same counts with the threshold
table. S at slow_hot over S at fast is 1.34. The search moves are the code
steps 15, 16, 15, 16, 8, 16 and 24.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_hot
   * - window count, code 0 to 31
     - 
     - 61.8 to 189.1
     - 39.0 to 120.7
     - 72.7 to 275.4
     - 46.9 to 122.7
   * - T0, ps
     - 
     - 54.1
     - 85.1
     - 28.9
     - 94.5
   * - S, ps
     - 
     - 997
     - 1642
     - 916
     - 1224
   * - calibrated code
     - 2 to 29
     - 7
     - 28
     - 3
     - 26
   * - delay step at that code
     - 5 %
     - 4.66 %
     - 1.02 %
     - 9.63 %
     - 0.89 %
   * - ring frequency, code 31 over 0
     - 2.4
     - 3.06
     - 3.10
     - 3.79
     - 2.62
   * - stage fall and rise at code 16, ps
     - 
     - 103.3, 103.1
     - 165.7, 165.5
     - 74.4, 72.2
     - 153.4, 158.9
   * - ring start, ns
     - 1
     - 0.50
     - 0.67
     - 0.38
     - 0.68
   * - ``ring_div`` at codes 0, 16, 31, MHz
     - 300
     - 48, 123, 148
     - 30, 76, 94
     - 57, 174, 215
     - 37, 81, 96
   * - divider count error, cycles
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias 10 ns after each search move
     - 0.2 %
     - 0.027 %
     - 0.021 %
     - 0.003 %
     - 0.068 %
   * - bias 10 ns after full scale (no limit)
     - 
     - 0.55 %
     - 0.72 %
     - 0.09 %
     - 1.88 %
   * - bias ripple while the cells switch
     - 0.5 %
     - 0.29 %
     - 0.20 %
     - 0.41 %
     - 0.21 %

Windows at the switch gates
---------------------------

From the ``core`` bench (schematic, ``signoff sim`` at each corner on the
netlists of commit 7f5251f): the DAC, the core, the crossbar and the driver into the
pad load, at the code that the bench's search picks on the chain, for
``tx_data`` high and low. The falling-edge residue is the peak-to-peak output
after a falling edge of ``tx_clk`` over the pulse's, with ``tx_data`` moved 0,
0.1, 0.25 and 0.5 ns after that edge and without a change. Both windows start
0.2 ns before ``e0`` crosses after its clock edge and take half the period,
because at the slow corners the pulse outlasts the high half of ``tx_clk``.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
     - slow_hot
   * - code
     - 
     - 7
     - 29
     - 4
     - 27
   * - narrowest window, ps
     - 50
     - 60.4
     - 59.7
     - 51.1
     - 60.8
   * - gap or overlap between windows, ps
     - 5
     - -1.0 to 1.6
     - -2.9 to 2.8
     - -0.6 to 2.4
     - -3.8 to 3.1
   * - odd over even lobe width
     - 0.909 to 1.1
     - 0.968
     - 1.016
     - 0.983
     - 1.017
   * - launch skew, ps
     - 2
     - -1.0, 0.4
     - -0.7, -0.7
     - -0.2, -0.1
     - -1.1, -0.2
   * - falling-edge residue
     - 2 %
     - 0.82 to 0.87 %
     - 1.39 to 1.41 %
     - 0.94 to 0.98 %
     - 1.32 to 1.34 %

Mismatch
--------

The ``ratio`` bench at slow, code 16, with 40 fixed-seed mismatch samples,
gave a sigma/mean of 18.1 % for pulse centre over ring frequency (mean 7.81,
samples 4.06 to 10.50) against 2 %, on the design before the present DAC and
driver dummies. With mismatch on one block alone the interpolators and
squarers give 19.8 %, the chains and launch 3.1 %, the driver 2.9 %, the
crossbar 0.9 % and the ring and DAC 0.4 % each; the design notes give the
table and the cause.

Layout
------

The core (input stage, both chains with their dummies, the seven interpolators
and squarers, and the tap loads) is drawn by ``layout/pulse_core.tcl`` in
Magic, 24,014 um2. The chains face each other across the interpolator row in
one orientation each, with a tied-off dummy at each row end, and the bias lines
run on TopMetal2 with kit MIM decoupling. The delay cell is drawn by hand with
its two switches one over the other, the capacitor cells keep their MIM plates
clear of their inputs, and open track stubs on ``launch_b``, ``pre_b`` and
``b0`` balance the heavier a side of the launch. ``signoff run
signoff/pulse_core.toml`` finds no DRC error in the kit's deck and an LVS
match, and the extraction puts 6.3 to 6.4 fF on the end taps, 10.2 to 13.5 fF
on the other taps and 19.3 to 19.7 fF on the launches, against the 1.5 fF
estimated in the schematic. The core's own bench, ``core_edges``, runs on the
extracted netlist at code 16 (``signoff sim`` at each corner on the layout of
commit b53c5e0):

.. list-table::
   :header-rows: 1

   * - figure (extracted)
     - limit
     - typical
     - slow
     - fast
     - slow_hot
   * - edge spacing, ps
     - 
     - 84.7 to 93.3
     - 129.1 to 154.9
     - 59.8 to 65.4
     - 125.3 to 141.5
   * - odd over even edge spacing
     - 0.9 to 1.1
     - 1.059
     - 1.041
     - 1.081
     - 1.046
   * - largest over smallest edge spacing
     - 1.2
     - 1.10
     - 1.20
     - 1.09
     - 1.13

At typical and code 16 the extracted edge spacings are 85 to 93 ps against 46
to 61 ps on the schematic, so the drawn stage is still about 1.7 times slower.
With the drawn core in the whole circuit, the centre frequency and the lower
-10 dB edge fall below their limits at every corner, every pulse has one
polarity, and the power at typical is over 5 mW. A first attempt with the
delay cell sized for the drawn load calibrated and sent BPSK at typical, but
lost the 180 degree symbols at slow and slow_hot and drew 5.02 mW at typical;
the design notes give its figures.

.. image:: pulse_core_layout.png

ESD
---

Each pad carries the kit's ``diodevdd_2kv`` and ``diodevss_2kv``, and one
``nmoscl_2`` clamps ``vdd`` to ``vss``. Two rppd resistors of about 48 kohm
hold each idle pad at ``vdd/2``.
