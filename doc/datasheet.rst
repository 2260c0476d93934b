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
drawn core is not taken into it yet.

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
Higher codes give more current and a shorter delay.

Calibration
-----------

After ``rst_n`` is released, the logic synchronises the reset for two
``clk_ref`` cycles and then decides five bits from the MSB down, 18 cycles
each: the trial code is applied and the ring divider cleared, the replica ring
of five delay cells runs for 16 cycles (160 ns), and the count is read one
cycle after the ring has stopped. A trial bit is kept while the ring ran at
most the threshold of the trial code. ``cal_done`` and ``tx_en`` rise 93 cycles
after release, and the code is held on ``trim[4:0]`` until the next reset.

The DAC's bias takes about 40 ns to settle from power-up (``ratio`` bench,
typical), and the first window starts three cycles after release. The ``top``
bench releases ``rst_n`` 37 ns after the supply ramp starts, and no earlier
release has been simulated.

The thresholds are the target times one plus half the relative step from the
code below, taken from the ``ring`` bench at typical. The target is
160 ns x 6.75 GHz / K, with K = 9.27 the pulse centre over the ring frequency
from ``ratio`` at typical and code 6, so 116.5 cycles.

Pulse after calibration
-----------------------

From the ``top`` bench, schematic: supply ramped from zero, ``rst_n`` released
at 37 ns, calibration, then eight symbols (1 0 1 1 0 0 1 0) at 250 MHz from
1001 ns, into 60 fF on each pad and 100 ohm in parallel with 4.72 nH and
118 fF. Ranges run over the eight pulses. Run of ``.ci/run`` on a clean clone
of the second revision.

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
     - 5
     - 22
     - 2
     - 21
   * - centre frequency, GHz
     - 6.3 to 7.2
     - 6.98 to 6.99
     - 6.70 to 6.78
     - 7.28
     - 6.55 to 6.61
   * - lower -10 dB edge, GHz
     - 3.1
     - 4.26
     - 3.96 to 4.02
     - 4.45
     - 3.71 to 3.82
   * - upper -10 dB edge, GHz
     - 10.6
     - 9.69 to 9.71
     - 9.45 to 9.53
     - 10.10 to 10.11
     - 9.39 to 9.41
   * - -10 dB span, GHz
     - 2.0
     - 5.43 to 5.45
     - 5.49 to 5.51
     - 5.66
     - 5.59 to 5.68
   * - swing across 100 ohm, mVpp
     - 200
     - 625 to 627
     - 303 to 307
     - 1033 to 1037
     - 316 to 318
   * - 0/180 correlation, worst pair
     - -0.9
     - -0.9999
     - -0.9974
     - -0.9999
     - -0.9985
   * - symbols read wrong
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply power, mW
     - 5 (typical)
     - 3.67
     - 2.56
     - 5.41
     - 2.57
   * - energy per pulse, pJ
     - 10 (stretch)
     - 14.7
     - 10.2
     - 21.6
     - 10.3

Power is the supply average over the eight symbol periods with the ring
stopped. The logic's own power is outside these figures, because it is
co-simulated through ``d_cosim``, and no flow estimate exists yet.

The pulse and its energy spectrum at typical, drawn by ``tools/plot_pulse.tcl``
and gnuplot from the first two symbols of the same run:

.. image:: pulse.png

.. image:: spectrum.png

Calibration and ring
--------------------

From the ``ring`` bench (schematic): the DAC and the ring with all 17 delay
cells on the bias, the two chains switching at 250 MHz, and the ring run for
each code. T0 and S are the fit of D = T0 + S / (5 + code) to the 32 window
counts, and the calibrated code is the one the logic's search picks from the
same counts with the threshold table.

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
     - 76.5 to 197.1
     -
     -
     -
   * - T0, ps
     -
     - 58.8
     - 90.1
     - 33.7
     - 100.5
   * - S, ps
     -
     - 767
     - 1294
     - 692
     - 953
   * - calibrated code
     - 2 to 29
     - 5
     - 22
     - 2
     - 20
   * - delay step at that code
     - 5 %
     - 5.4 %
     - 1.2 %
     - 10.4 %
     - 1.1 %
   * - ring frequency, code 31 over 0
     - 2.4
     - 2.57
     - 2.63
     - 3.18
     - 2.16
   * - stage fall and rise at code 16, ps
     -
     - 97.9, 96.0
     - 153.5, 152.1
     - 69.5, 65.9
     - 147.0, 149.8
   * - ring start, ns
     - 1
     - 1.006
     - 1.27
     - 0.89
     - 1.16
   * - ``ring_div`` at codes 0, 16, 31, MHz
     - 300
     - 60, 132, 154
     - 38, 83, 99
     - 71, 190, 226
     - 46, 86, 99
   * - divider count error, cycles
     - 0
     - 0
     - -2
     - -3
     - -3
   * - bias 10 ns after the largest code step
     - 0.2 %
     - 0.07 %
     - 0.08 %
     - 0.01 %
     - 0.23 %
   * - bias ripple while the cells switch
     - 0.5 %
     - 0.93 %
     - 0.67 %
     - 1.29 %
     - 1.14 %

Windows at the switch gates
---------------------------

From the ``core`` bench (schematic): the DAC, the core, the crossbar and the
driver into the pad load, at the code that the logic's search picks on the
chain, for ``tx_data`` high and low. The falling-edge residue is the
peak-to-peak output after a falling edge of ``tx_clk`` over the pulse's, with
``tx_data`` moved 0, 0.1, 0.25 and 0.5 ns after that edge and without a
change. Typical and fast are from the run of ``.ci/run``; slow and slow_hot
from a rerun with the window measures corrected (see the design notes).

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
     - 4
     - 23
     - 2
     - 22
   * - narrowest window, ps
     - 50
     - 54.5
     - 61.3
     - 48.0
     - 61.6
   * - gap or overlap between windows, ps
     - 5
     - -1.5 to 0.7
     - -2.8 to 1.2
     - -0.8 to 2.1
     - -3.6 to 1.7
   * - odd over even lobe width
     - 0.909 to 1.1
     - 0.994
     - 1.012
     - 0.988
     - 1.019
   * - launch skew, ps
     - 2
     - -0.4, 0.1
     - -2.4, 0.7
     - -0.8, 0.5
     - -1.4, 0.3
   * - falling-edge residue
     - 2 %
     - 3.7 to 3.8 %
     - 8.4 to 8.7 %
     - 3.6 to 3.8 %
     - 7.4 to 7.6 %

Mismatch
--------

The ``ratio`` bench at slow, code 16, with 40 fixed-seed mismatch samples,
gives a sigma/mean of 20.2 % for pulse centre over ring frequency (mean 7.39,
samples 3.97 to 10.5) against 2 %. The ring frequency stays within 0.653 to
0.691 GHz while the pulse centre moves from 2.65 to 7.16 GHz, so the spread is
in the path from the taps to the windows.

Layout
------

The core (input stage, both chains with their dummies, the seven interpolators
and squarers, and the tap loads) is drawn by ``layout/pulse_core.tcl`` in
Magic, 26,396 um2. The chains face each other across the interpolator row in
one orientation each, with a tied-off dummy at each row end, and the bias lines
run on TopMetal2 with kit MIM decoupling. In the run of ``.ci/run``,
``signoff run signoff/pulse_core.toml`` found no DRC error in the kit's deck, an
LVS match and 1379 fF of wiring in all, 12 to 22 fF on each tap against the
1.5 fF estimated in the schematic. The core's own bench, ``core_edges``, runs on
the extracted netlist at code 16:

.. list-table::
   :header-rows: 1

   * - figure (extracted)
     - limit
     - typical
     - slow
     - fast
     - slow_hot
   * - odd over even edge spacing
     - 0.9 to 1.1
     - 1.017
     - 0.994
     - 1.058
     - 0.998
   * - largest over smallest edge spacing
     - 1.2
     - 1.19
     - 1.07
     - 1.31
     - 1.13

The whole circuit does not take the drawn core yet, because its cells were
sized for the estimated tap load.

.. image:: pulse_core_layout.png

ESD
---

Each pad carries the kit's ``diodevdd_2kv`` and ``diodevss_2kv``, and one
``nmoscl_2`` clamps ``vdd`` to ``vss``. Two rppd resistors of about 48 kohm
hold each idle pad at ``vdd/2``.
