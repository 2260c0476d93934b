miyupulse datasheet
===================

miyupulse sends one fifth-derivative Gaussian pulse, centred near 6.75 GHz,
for each rising edge of ``tx_clk``, with BPSK set by ``tx_data``, and trims its
stage delay against a replica ring after every reset. All figures below are
from ngspice on the schematic netlists with the kit's sg13_lv models, junction
areas and estimated wire loads; no layout has been extracted yet. Each figure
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

TOP_TABLE

The pulse and its energy spectrum at typical, from the ``top`` bench
(``make sim``, then ``make plots``, which runs ``tools/plot_pulse.tcl`` and
gnuplot on the first two symbols):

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

The ``ratio`` bench at slow, code 16, 40 samples, gives a sigma/mean of 7.0 %
for pulse centre over ring frequency (38 samples measured, two lost to a
measurement window later lengthened). The specification asks for 2 %.

Power
-----

POWER_LINE
