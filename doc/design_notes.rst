Design notes
============

Each entry is a failure met while building the first cut, with its cause and fix.
Figures name the run that made them; all runs are schematic, typical corner, unless stated.

Starved taps too slow for a NOR window
--------------------------------------

A NOR window driven straight from two delay-cell taps reached only 0.33 V
(``core`` bench, typical, window NORs with 1.2 um series PMOS). A current-starved
inverter at 65 ps per stage has a 10-90 % output edge of about 87 ps, so the
window opens and closes inside the edges and the series PMOS never turns fully
on. Each tap now drives one small inverter (0.8/0.6 um) that squares it before
it reaches any window.

Lobes do not survive gain stages
--------------------------------

With the lobes formed as pulses in the former and passed through the crossbar
and predrivers, the ``ratio`` bench at code 16 gave 1.05 mVpp across the
antenna. A 65 ps pulse shrinks in every stage at fanout 1.5 to 2 in this kit
(fanout-1 edge about 33 ps at typical, 47 ps at slow_hot), and the switch gates
load each lobe with 47 to 82 fF. The windows are now formed in the bridge
itself: every switch is a series pair whose two gates are driven by buffered
tap edges, and the BPSK crossbar selects edges rather than lobes. The same run
then gave 294 mVpp.

Window gates from complementary chains
--------------------------------------

Taking the NMOS window gates from one chain and the PMOS gates from the other
left the two windows of a switch 17 to 27 ps apart, because one opens on a
rising tap and the other on a falling tap, and the two edges pass the squarer
with different delays. Both gates of every window now come from the same chain,
with three inverters to the NMOS gates and two to the PMOS gates.

Edge delay set by the class load
--------------------------------

The tap-to-edge delay was 140 ps for class A edges and 94 ps for class C edges,
because the class A multiplexers and drivers load their edges about four times
more. The lobe spacing then drifted from 86 ps to 50 ps along the pulse. Class B
and C edges now carry dummy gate load up to a class A edge, and slice C uses the
slice B gate drivers with dummy gate load on its switch gates.

Squarer threshold sensitivity
-----------------------------

Moving the squarer from 0.8/0.6 um to 0.6/0.9 um moved the NMOS-to-PMOS window
skew from -14 ps to +36 ps. The taps are slow, so a small shift of the squarer
threshold moves every window edge. The squarer is kept at 0.8/0.6 um and both
gates of a window now share a squarer, which removes the skew from this cause.
The lobe widths still carry the rise and fall difference of the squarer, so
they will move with the sf and fs process skews.

Delay cell floor
----------------

With no starving at all, a delay cell driving the next cell and a window input
takes 37 ps at typical and 59 ps at slow_hot (sizing deck, core 2.4/4.8 um,
enable 8/16 um), and a plain fanout-1 inverter takes 30 ps and 48.5 ps. A 65 ps
stage with a trim range of 2.4 needs the unstarved part near 25 ps at typical.
At slow and slow_hot the first cut reaches only 88 to 98 ps at code 31 in the
sizing deck, so the calibrated centre frequency cannot reach 6.3 GHz there. This
is a limit of the plan's stage delay in this kit, not of the search.

Netlist and simulator traps
---------------------------

- xschem folds a long ``.subckt`` line into commented continuation lines. The
  Makefile uncomments them with the subcircuit line.
- Results of netlist ``.meas`` lines are not vectors in ``.control``. Every
  bench measures inside ``.control``, with the half-supply level taken from the
  simulated ``vdd``.
- In a ``let`` expression, ``>`` is read as an output redirect. Comparisons use
  ``gt``.
- Vectors made with ``let`` are lost when the next analysis starts a new plot.
  Figures carried across runs of one deck are kept in ``set`` variables.
- ``vlnggen`` names its output after the first argument ending in ``.v``, so the
  cosimulation wrapper is passed through a link with that extension.
- ``d_cosim`` defaults to a 1 ns output delay. It is set to 20 ps.
- ``wrdata`` prints 9 significant digits by default, which repeats time points
  near 1 us. The benches set ``numdgt=12``.
