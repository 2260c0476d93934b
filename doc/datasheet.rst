miyupulse datasheet
===================

miyupulse sends one fifth-derivative Gaussian pulse, centred near 6.75 GHz,
for each rising edge of ``tx_clk``, with BPSK set by ``tx_data``, and trims its
stage delay against a replica ring after every reset. All figures below are
from ngspice on the schematic netlists with the kit's sg13_lv models, junction
areas and estimated wire loads, and no layout has been extracted yet. Each figure
names its bench and corner, and the runs are those of ``signoff run
signoff/miyupulse.toml`` recorded in ``build/signoff/miyupulse``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
   * - typical
     - tt
     - 1.20
     - 27
   * - slow
     - ss
     - 1.08
     - -40
   * - fast
     - ff
     - 1.32
     - -40
   * - slow_hot
     - ss
     - 1.08
     - 85

Pulse after calibration
-----------------------

From the ``top`` bench: reset released at 37 ns, calibration, then eight
symbols (1 0 1 1 0 0 1 0) at 250 MHz from 1001 ns. Ranges run over the eight
pulses.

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
     - 928 (see below)
     - 928
     - 928
   * - trim code
     - 2 to 29
     - 20
     - 31
     - 4
     - 31
   * - centre frequency, GHz
     - 6.3 to 7.2
     - 6.69 to 6.88
     - 4.95 to 5.17
     - 6.50 to 6.64
     - 4.93 to 4.98
   * - lower -10 dB edge, GHz
     - 3.1
     - 3.61 to 3.89
     - 2.48 to 2.66
     - 3.79 to 3.93
     - 2.51 to 2.69
   * - upper -10 dB edge, GHz
     - 10.6
     - 9.66 to 9.88
     - 7.32 to 7.68
     - 9.20 to 9.49
     - 7.18 to 7.45
   * - -10 dB span, GHz
     - 2.0
     - 5.95 to 6.26
     - 4.75 to 5.06
     - 5.39 to 5.71
     - 4.49 to 4.94
   * - swing across 100 ohm, mVpp
     - 200
     - 279
     - 170
     - 493
     - 158
   * - 0/180 correlation, worst pair
     - -0.9
     - -0.977
     - -0.976
     - -0.983
     - -0.976
   * - symbols read wrong
     - 0
     - 0
     - 0
     - 0
     - 0

At slow the recorded run measured -36.7 ns, the first rise of ``cal_done``
during the supply ramp, when the output bridges of the logic are still
undefined. The bench now measures its last rise, and the slow figure above is
from the run of ``.ci/run`` on a clean clone.

The pulse and its energy spectrum at typical, drawn by ``tools/plot_pulse.tcl``
and gnuplot from the first two symbols of the recorded ``top`` run at typical
(``make plots`` redraws them from the run of ``make sim``):

.. image:: pulse.png

.. image:: spectrum.png

Calibration and ring
--------------------

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - typical
     - slow
     - fast
     - slow_hot
   * - ring start, ns (``ring``)
     - 0.32
     - 0.45
     - 0.22
     - 0.48
   * - ring frequency 31 over 0 (``ring``)
     - 2.69
     - 2.75
     - 2.65
     - 2.78
   * - ``ring_div`` at code 31, MHz (``ring``)
     - 151
     - 99
     - 224
     - 96
   * - ``ring_div`` at code 16, MHz (``ring``)
     - 128
     - 84
     - 190
     - 81
   * - divider count error, cycles (``ring``)
     - 0
     - 0
     - 0
     - 0
   * - code found on the chain's stage delay (``core``)
     - 17
     - 31
     - 4
     - 31
   * - chain stage at that code, ps (``core``)
     - 67
     - 88
     - 69
     - 91

At slow and slow_hot the search ends on code 31 with the stage still near
90 ps, so the pulse centre cannot reach 6.3 GHz there. The unstarved delay cell
is already near 59 ps at slow_hot, which leaves no trim range above it.

Windows at the switch gates
---------------------------

From the ``core`` bench at the code it finds, ``tx_data`` high:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - slow_hot
   * - narrowest window, ps
     - 65
     - 90
     - 61
     - 90
   * - gap or overlap between windows, ps
     - -21 to 19
     - -58 to 28
     - -3 to 18
     - -48 to 29

Mismatch
--------

The ``ratio`` bench at slow, code 16, gives a sigma/mean of 7.5 % for pulse
centre over ring frequency over its 40 samples, with a mean of 6.62 (run of
``.ci/run`` on a clean clone). In the recorded run two samples rang too slowly
for a six-period ring measurement and the other 38 gave 7.0 %. The bench now
spans four periods. The specification asks for 2 %.

Power
-----

Supply power over the eight symbol periods after calibration, ring stopped,
from the ``top`` bench: 0.97 mW at typical (limit 5 mW), 0.75 mW at slow and
slow_hot and 1.30 mW at fast, or 3.9 pJ per pulse at typical (stretch limit
10 pJ). The logic's own power is outside these figures because it is
co-simulated through ``d_cosim``, and no flow estimate exists yet.
