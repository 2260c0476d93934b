Design notes
============

Each entry is a failure met while building the first cut, with its cause and fix.
Figures name the run that made them. All runs are schematic and at the typical corner unless stated.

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
At slow and slow_hot the first cut reaches only 88 and 91 ps at code 31
(``core``), so the calibrated centre frequency stays near 5 GHz there (``top``).
This is a limit of the plan's stage delay in this kit, not of the search.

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

Trim range short of 2.4
-----------------------

With a base leg of four units the ring ran 2.35 times faster at code 31 than at
code 0 (``ring``, typical), under the 2.4 of the plan. A base leg of three units
at a slightly shorter starving length (0.43 um) gives 2.65 to 2.78 over the
corners (``ring``, every corner).

Operating point lost under mismatch
-----------------------------------

Five of 40 mismatch samples of the ``ratio`` bench at slow stopped with
"Transient op failed, timestep too small" after gmin and source stepping had
both failed. Every bench now ramps the supply from zero in 0.5 ns and starts
the transient from that state (``uic``), which is also what the circuit sees at
power-up. All 40 samples then ran.

A power-up pulse taken for the end of calibration
-------------------------------------------------

At slow the ``top`` bench gave a calibration time of -36.7 ns. The output
bridges of the co-simulated logic are undefined during the supply ramp and sit
at vdd/2, so ``cal_done`` pulsed before ``rst_n`` was released and the measure
took that first rise. The bench now measures the last rise of ``cal_done``.

Ring too slow for its measurement window
----------------------------------------

The ring and ratio benches measured the ring period over ten and six periods.
At slow and slow_hot the ring at code 0, and at code 16 in two mismatch
samples, did not complete them in the simulated time, so the run gave no value.
The ring bench now spans five periods and the ratio bench four.

Run time of the whole circuit
-----------------------------

The ``top`` bench took 45 to 77 CPU minutes a corner (slow 45, typical 59, fast
77, recorded full run), against a plan of 15. The roughly 920 PSP devices cost
24 ms a time step with the ring stopped and about 50 ms while it runs, and the
five 160 ns windows need about 60 time steps a nanosecond. Trapezoidal
integration at a relative tolerance of 1e-3 and a 20 ps step limit are used in
every bench, so that K from the ``ratio`` bench and the count in ``top`` come
from the same numerics. A 2 ps step with gear integration moved the ring
frequency by 0.3 %. The bench has ``minutes = 100``.

Ring loads left unequal
-----------------------

When the window NORs gave way to tap squarers, the divider's input stayed a
NOR2 with 1.6 um of gate on ring node ``r1``, against the 1.45 um squarer on
every other node, and the hold device adds its drain to ``r7`` alone. Both make
the ring slightly slower than seven chain stages. The ratio K absorbs the
difference at typical, so the centre frequency is not moved by it, but it is a
corner and mismatch term of K that the next revision should remove.

Second revision
===============

The entries below come from the second revision of the plan: a stage of two
lobe widths, interpolated midpoint edges, one shared trim DAC, a latched
crossbar select and one drawn driver slice. Figures are schematic unless
stated, and name the bench and corner of their run.

Early first edge
----------------

With the input stage driving a0 and b0 directly, e0 came 53 ps early against
the other direct edges, because the interpolator delay depends on the edge
rate at its input and the launch edge was sharp. Each chain now starts with
two starved cells ahead of a0 and b0, so every tap that feeds an interpolator
has the slow edge of a delay cell.

Interpolator nonlinearity
-------------------------

With a fast mix node the two halves of an interpolator fight, and the midpoint
edges came 11 to 15 ps late. A kit MIM capacitor on the mix node (first 3 um,
then 4 um square, because the error grew to 4 to 10 ps at fast and low codes)
integrates the two half currents, and the midpoint error is now 0.2 to 4 ps
over the corners (``core``, scratch runs of the core alone).

Launch skew
-----------

The split inverter of the launch leaves one inverter delay between the true
and the complement path, 2.6 ps at slow. Three stages of twin inverters with
cross-coupled pairs between them and a rebalanced last P to N ratio bring it
to 1.2 ps or less at every corner. Weak launch drivers, tried to slow the
launch edge, gave 40 to 170 ps of skew and were dropped.

Search reading a stale measure
------------------------------

The core bench's search stops and resumes one transient for each trial. A
trial whose edge was not found reused the previous trial's value, so every
measured vector is now cleared before it is measured, and a missed edge stops
the run.

Wide single-finger switches
---------------------------

A 40 um PMOS switch drawn as one finger gave 1.05 mA at 0.1 V against 1.86 mA
with ten fingers, and the unfingered bridge pulled the pad common mode near
0.2 V. Every bridge switch now has fingers near 2.5 um, with the finger count
scaled with the slice weight.

Pass gate in the gate driver
----------------------------

The complement path of each gate driver holds one always-on pass gate in place
of an inverter. Placed just before the last stage it let the true-to-complement
skew move 7 ps from typical to slow, and 30 ps when weak. It now sits before a
2/5 um inverter with an assist inverter, and the window boundaries stay within
3.7 ps at every corner (driver sizing bench, 65 ps edge spacing).

Unequal gate loads in the series pair
-------------------------------------

At equal width the pad-side PMOS gate loaded its driver about half as much as
the inner one, and tied-off balance devices sized for equal gate charge left
slice C 5 to 8 ps faster than slice A. The inner switches and the balance
devices are now sized for equal driver delay, not equal charge. Scaling the
last driver stage with the slice weight made slice C 15 ps slower, because
the fixed parasitics of small fingers do not scale, so every slice keeps the
same drivers.

Falling-edge ghost of class A
-----------------------------

The output on the falling edge of ``tx_clk`` is an inverted ghost of the class
A lobes, coupled through the gate capacitance of the pad-side switches.
Dummies on the opposite pad cancel it: one common ratio of 0.55 over-corrected
the PMOS side (2.4 % at slow), so the PMOS and NMOS dummies are 0.25 and 0.6 of
their switch (1.25 to 1.68 % in the driver sizing bench). With the core's own
edges in the ``core`` bench the residue is higher; see the pending list.

Latch enable loading e0 and e6
------------------------------

A NOR3 for the ``tx_data`` latch enable loaded e0 and e6 about 3 fF less than
a slice input, which moved those two edges. The late copies of e0 and e6 now
come through two dummy multiplexers into inverters equal to a slice input,
followed by a NAND3.

Bias settling from power-up
---------------------------

The DAC's decoupling capacitors hold its bias while the cells switch, but they
take about 40 ns to charge from power-up. The ``ratio`` bench started its ring
at 2 ns and measured no ring period in its 13 ns, and a variant starting at 12
ns gave a first pulse centred at 1.8 GHz. The bench now lets the bias settle
for 40 ns, as the logic does between reset release and its first window, and
takes about 77 s a sample at typical.

Run time of the whole circuit
-----------------------------

The ``top`` bench with about 900 devices took 33 CPU minutes at typical (first
integration run, a provisional calibration table). A 200 ns part of it took
361 s with 10,841 time points under the 20 ps step cap, and 333 s with 7,033
points under a 50 ps cap: the looser cap saves few seconds because each point
then needs more iterations, so the 20 ps cap is kept and the count comparison
was not needed. The KLU solver gave the same 10,841 points in 317 s, and
``top`` and ``ratio`` use it. ``xtrtol=7``, which lifts the tighter truncation
error limit that the co-simulation bridges impose, saved under 1 % of the
points and is not used.

Starved delay constant over the corners
---------------------------------------

The ``ring`` bench fits D = T0 + S / (5 + code) to its 32 counts at every
corner (``tools/ring_fit.tcl``, run of ``.ci/run`` on a clean clone of the
second revision):

.. list-table::
   :header-rows: 1

   * - corner
     - T0, ps
     - S, ps
     - calibrated code
     - step at that code
   * - typical
     - 58.8
     - 767
     - 5
     - 5.4 %
   * - slow
     - 90.1
     - 1294
     - 22
     - 1.2 %
   * - fast
     - 33.7
     - 692
     - 2
     - 10.4 %
   * - slow_hot
     - 100.5
     - 953
     - 20
     - 1.1 %

S at slow_hot over S at fast is 1.38, inside the 1.6 that the resistor
reference was chosen for. The calibrated codes still lie near the bottom of
the range at fast and typical, where a base of five units makes each step
large, so the step row is missed there.

Interpolated lobes 3 and 4 short
--------------------------------

In the ``core`` bench lobes 3 and 4 are 48 to 52 ps at fast against 75 to 90 ps
for the others. Lobes 3 and 4 span b1 to a2, which is one stage plus the skew
between a0 and b0, and the two starved cells ahead of each chain leave a0 18 to
27 ps ahead of b0 although the launch itself is within 2.4 ps. The drawn core
shows the same spread (``edge_spread``, ``core_edges`` extracted and
schematic).

Pulse centre spread under mismatch
----------------------------------

The 40 mismatch samples of ``ratio`` at slow, code 16, give a sigma of 20 % of
fc over the ring frequency, with ring frequencies from 0.653 to 0.691 GHz and
pulse centres from 2.65 to 7.16 GHz. The spread is in the path
from the taps to the windows (interpolators, squarers, crossbar and gate
drivers), where slow starved taps are read by small gates, and the share of
each block has not been measured yet.

Window measures closing too early
---------------------------------

In the first clean-clone run the ``core`` bench measured each window edge
within 2 ns of the clock edge, and at slow and slow_hot the class B and C
windows close later than that, so the run stopped on a missing measure. Each
window edge is now the first one after the clock edge, and the slow and
slow_hot figures in the datasheet come from a rerun with that change.

Falling-edge residue with the core's own edges
----------------------------------------------

With the core's squared edges in place of the sizing bench's inverter chain,
the output after a falling edge of ``tx_clk`` is 3.6 to 3.8 % of the pulse at
typical and fast and 7.4 to 8.7 % at slow and slow_hot (``core``), the same
with and without a ``tx_data`` change, so it is the coupled ghost of the
falling wave and not the select. The cancelling dummies on the opposite pad
must be sized again against these edges.

Tap wiring of the drawn core
----------------------------

The drawn core (``layout/pulse_core.tcl``, extracted with ``signoff extract
signoff/pulse_core.toml pulse_core``) puts 20.1 to 22.0 fF of wiring on the
interpolator taps a0, b1, a2 and b3, 16.6 to 18.3 fF on the loaded taps and
the cells ahead of the chains, and 12.3 to 13.1 fF on the end taps a4 and
b4, against the 1.5 fF that the schematic estimates. At trim code 16 and
typical, ``core_edges`` gives edge spacings of 111 to 132 ps on the extracted
core against 40 to 52 ps on the schematic, so the drawn stage is about 2.6
times slower.

Every cell port reaches its net through an m4 riser and an m3 channel track,
so even the end taps, which join two neighbouring cells, carry 12 fF, more
than half of it to the supplies. It is not the coupling between neighbouring
tracks: with the channel pitch doubled from 1 to 2 um (scratch layout, same
extraction), the taps carried 12.6 to 22.0 fF and the edge spacings grew to
122 to 158 ps at typical. Widening the five main devices of the delay cell does
not make up for it: in scratch runs of ``core_edges`` on the schematic with
the extracted capacitance on each tap, twice the widths spread the six edge
spacings to 2.15 times their smallest at typical and 2.18 at slow, and three
times the widths to 5.5 at typical, with some edges lost at slow, because the
launch and the interpolators do not scale with the cell. The layout is to be
redrawn with neighbouring cells joined in the row, only the four interpolator
taps in the channel, and the complementary taps given the same wire. Until
then the whole-circuit configuration simulates the schematic core.
