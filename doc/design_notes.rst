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
reference was chosen for. With the present DAC, and the fit taken on its
measured output current scaled to five units at code 0, the ``ring`` bench at
each corner gives T0 of 54.1, 85.1, 28.9 and 94.5 ps and S of 997, 1642, 916
and 1224 ps (typical, slow, fast, slow_hot), so S at slow_hot over S at fast
is 1.34. The calibrated codes still lie near the bottom of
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

The 40 mismatch samples of ``ratio`` at slow and code 16 give a sigma of 18.1 %
of fc over the ring frequency (``signoff sim`` of ``ratio`` at slow with 40
samples, seeds 1 to 40, on the project's netlists; mean 7.81, samples 4.06 to
10.50, ring 0.603 to 0.641 GHz, pulse centre 2.49 to 6.70 GHz). Each block's
share was measured with mismatch on that block alone, by giving every other
device ``mm_ok=0`` in scratch copies of the netlists, on the same bench and
corner. A device with ``mm_ok=0`` draws no random number, so a block's draws
in these runs are not those of the whole-circuit run with the same seed.

.. list-table::
   :header-rows: 1

   * - mismatch on
     - samples
     - fc over fring
     - fc
     - fring
   * - chains, launch and the cells ahead of the chains
     - 12
     - 3.11 %
     - 3.11 %
     - 0.002 %
   * - interpolators and squarers
     - 40
     - 19.75 %
     - 19.76 %
     - 0.002 %
   * - tap loads of the core
     - 12
     - 0.22 %
     - 0.22 %
     - 0.000 %
   * - crossbar
     - 12
     - 0.86 %
     - 0.86 %
     - 0.001 %
   * - driver slices and gate drivers
     - 12
     - 2.86 %
     - 2.86 %
     - 0.001 %
   * - ring and divider
     - 12
     - 0.40 %
     - 0.07 %
     - 0.46 %
   * - dac
     - 12
     - 0.40 %
     - 0.97 %
     - 0.97 %
   * - every block
     - 40
     - 18.14 %
     - 18.24 %
     - 1.48 %

The interpolators carry almost all of it, through a threshold effect. Their
input halves are near minimum size (NMOS 0.15/0.13, PMOS 0.25/0.13 um) and read
taps that take 280 ps from 10 to 90 % at slow, so the edges move by 18 to 36 ps
sigma while they are only 75 to 90 ps apart (scratch bench of the DAC and the
core alone, 12 seeds). At two or three sigma two edges swap or a window all
but closes, and the pulse loses a lobe: in one sample ``e3`` came before
``e2`` and lobes 2 and 4 merged, in another lobe 4 was 2 ps wide. Even with
ideal interpolators the chains and the driver would leave about 4.3 %, so the
row needs all three blocks reworked.

Two interpolator forms were tried in scratch and not taken. Long-channel
current limiters in series with small input switches did worse, because the
small switch still sets the current. One reader per tap with NMOS-only halves
and one pull-up brought the edge sigma to 4 to 9 ps, but on the falling wave
``e1`` fell within 20 ps of ``e0``, so their order became a matter of
mismatch, and with a weaker pull-up ``e6`` fell 2.08 ns after the falling
clock edge, past the next rising edge. The halves must come down to about 3 ps
an edge, which needs steeper taps at the reading point or more gate per tap.
Wider crossbar pass gates (1.2/2.4 um) cut the crossbar's share from 0.86 to
0.52 % but delayed the edges by 12 ps, and at slow the ``core`` bench's second
symbol kept the first polarity: the ``tx_data`` latch, which opens only when
the late ``e6`` has fallen, no longer opened before the next rising edge. They
were reverted.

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
the output after a falling edge of ``tx_clk`` read 3.4 to 3.6 % of the pulse at
typical and fast and 7.5 to 8.9 % at slow and slow_hot (``core``), the same
with and without a ``tx_data`` change. Two causes were found. On the falling
wave each slice's open switch turns off and pushes its channel charge into its
own pad, and the cancelling dummies on the other pad, sized on idealised 65 ps
edges, gave back too little: at slow the class A open gates fall about 1.9 ns
after the clock edge and leave -4.6 and +5.7 mV across the antenna. The
dummies are now 0.72 of the NMOS switch and 0.375 of the PMOS switch, fitted on
the ghost at fast and slow. Second, at the slow corners the pulse arrives 1.5
to 2.2 ns after the rising edge and outlasts the high half of ``tx_clk``, so a
window fixed at the falling edge held the pulse's own tail. The pulse and
residue windows now start 0.2 ns before ``e0`` crosses after its clock edge
and each take half the period. The residue is then 0.74 to 1.34 % at the four
corners (``core``, scratch configuration with the project's netlists).

The heavier dummies load the open gates, which pushed the window gaps to
4.2 ps at slow. A quarter of the added width, put on the close gates as a
fixed load, centres the gaps at -3.9 to 2.5 ps over the corners.

Launch skew at slow
-------------------

The matched launch was -2.14 ps on the rising edge at slow, from a last-stage
pull-up slightly stronger than its pull-down. Its PMOS went from 2.5 to 2.4 um
and the cross-coupled PMOS from 1.4 to 1.35 um, which leaves -1.04 to 0.44 ps
at the four corners (``core``).

Sharp launch into a starved cell
--------------------------------

The tap skew between ``a0`` and ``b0`` (-27.6 ps at fast, -20 at typical, -9.3
at slow, -3.6 at slow_hot, ``core`` at the calibrated code) comes from the first starved cell of each
chain: driven by a sharp edge it shares its source-node charge with the output
at once, so it falls in 55 to 68 ps against 88 to 109 ps rising at fast, and
the chain whose first cell falls is early. Two cures were tried and dropped. A
weak ramp inverter ahead of each chain brought the skew within about 10 ps
but added 140 to 190 ps of latency, so at slow ``e6`` fell after the next
rising ``tx_clk``, the ``tx_data`` latch never opened and the polarity was
lost. A gate load on ``pre_a`` gave an ``edge_spread`` of 1.06 to 1.18 on the
schematic, but 1.46 at slow on the extracted core, where the drawn tap wiring
already damps the charge sharing. The data latch leaves about 240 ps between
the falling ``e6`` and the next rising edge at the slow corners, so any delay
added ahead of the chains must stay well under 100 ps.

Coarse step at the fast corner
------------------------------

Fitting each corner's count table against the DAC's measured output current
gives the current that puts the stage on its target: 71 uA at typical, 133 at
slow, 68 at fast and 130 at slow_hot, where the (vdd - Vgs)/R unit is 6.17,
4.17, 8.41 and 4.44 uA. The corners need 11.5, 31.8, 8.1 and 29.2 units, a
spread of 3.9, so the fast corner sits near 8 units, where one unit is a step
of about 9.5 % whatever the base. A reference with a smaller corner spread is
the cure within a binary-weighted DAC: a Vgs/R reference was estimated at a
spread of 2.0, but the follower form lacks headroom at ss, 1.08 V and -40 C,
and a low-voltage loop of three inversions oscillated with a period of about
60 ns, because the reference node loaded with the leg gates is a slow second
pole. An exponent-and-mantissa DAC met the step at every corner (2.3 to 4.5 %)
but is not binary-weighted, as the specification's product list requires, and
was not taken.

Bias settling over the search's moves
-------------------------------------

The ``ring`` bench first tested settling on the msb carry alone. It now steps
the code 15, 16, 15, 16, 8, 16 and 24, the carry and the search's largest
moves, and prints full scale apart. On that test the first DAC left 0.41 % at
typical and 1.31 % at slow_hot 10 ns after a step, and its ripple was 0.85 to
1.79 %. Four causes were found and met in turn:

- Each chain launch kicks ``nbias`` and ``pbias`` by 6 to 8 mV for about
  400 ps through the starving gates, and only stored charge reduces it, so the
  decoupling grew to MIM squares of 57 um on ``pbias`` and 44 um on ``nbias``.
- The ``pbias`` and ``nbias`` poles were in cascade, each about 2.5 ns at
  slow_hot. The DAC is now two current-switched binary DACs from the one
  resistor, an NMOS DAC into the ``pbias`` diode and a PMOS DAC into the
  ``nbias`` diode, at six and five times the cells' current, and an off leg
  draws nothing.
- Switched legs kick the PMOS DAC's reference by about 10 mV at the step from
  16 to 8. Its diode of 40 fingers and the resistor's diode of 30 fingers
  bring the slow_hot error from 0.39 to 0.07 %.
- A 64 um single-finger switch starved the msb leg at slow_hot, so the current
  fell from code 15 to 16. Switches are drawn in 2.5 um fingers, and a scaled
  PMOS diode in 10 um fingers gave 38 mV less source-gate voltage than the
  cells' 20 um fingers, so the scaled diodes keep the cells' finger width.

Two routes were dropped: a small DAC with gain mirrors, whose mirror drains sat
at other voltages than their diodes, so the cells' PMOS current fell 7 % at
slow_hot and the code pinned at 31; and a second inverter regenerating the
true code for the NMOS switches, which stopped KLU with a time step too small
at slow_hot, so the switches take ``code`` and ``code_b`` directly. The PMOS
DAC ran 5 % high at every corner, so its reference diode has 38 fingers against
the mirror's 40. The DAC now draws 1.39 mW at typical and code 6, against
0.38 mW before.

Tap wiring of the drawn core
----------------------------

The drawn core (``layout/pulse_core.tcl``, extracted with ``signoff extract
signoff/pulse_core.toml pulse_core``) puts 20.1 to 22.0 fF of wiring on the
interpolator taps a0, b1, a2 and b3, 16.6 to 18.3 fF on the loaded taps and
the cells ahead of the chains, and 12.3 to 13.1 fF on the end taps a4 and
b4, against the 1.5 fF that the schematic estimates. At trim code 16 and
typical, ``core_edges`` gave edge spacings of 111 to 132 ps on the extracted
core against 40 to 52 ps on the schematic with the first DAC, so the drawn
stage was about 2.6 times slower, and 112 to 133 ps against 46 to 61 ps with
the present one.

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
launch and the interpolators do not scale with the cell.

Extracting each leaf cell alone, and the top-level wiring without the cells,
splits a tap's capacitance into its parts (typical): the driving cell's output
column 4.6 fF, the next cell's input 1.8 fF, a ``tap_load`` input 5.7 fF (2.2
of it to its own mixing nodes), an interpolator input 2.2 to 3.5 fF, the m4
risers 0.7 to 1.8 fF, the m2 joints into the interpolators 1.5 to 2.2 fF and
more over the interpolator cells, and the m3 tracks 1.4 to 4.8 fF. The cells'
own port wiring is 10.3 to 14.4 fF of every tap, so no routing brings a tap
near the schematic's estimate; the leaf cells must be drawn tighter.

A scratch redraw joined neighbouring cells in the row and gave every unused
tap and both launches an m3 stub tuned from extraction, so that all fourteen
taps carried 22.0 to 23.4 fF. It was clean in DRC and LVS, but with equal
loads the spacings ran long, long, short, short, long, long as on the
schematic, and ``edge_spread`` rose to 1.27, 1.26, 1.35 and 1.40 (typical,
slow, fast, slow_hot) against 1.19, 1.08, 1.26 and 1.13 for the committed
layout, whose unequal loads happen to offset the delay cell's rise against
fall. The stage was also 12 % slower. It was not taken: the spread belongs to
the delay cell and the cells ahead of the chains. Coupling between
consecutive taps, which switch in opposite directions at once, moved
``edge_spread`` at fast from 1.29 to 1.63 in that redraw until such taps were
kept two tracks apart with a supply track between them.

Leaf cells drawn for the taps
-----------------------------

The delay cell is now drawn by hand in ``layout/pulse_core.tcl`` instead of by
the channel leaf. Its two switches stand one over the other with their gates
joined across the gap between the rows, so ``out`` is one short metal2 strap
and ``in`` one metal1 strap. Its own port wiring fell from 4.6 to 1.7 fF on
``out`` and from 1.8 to 1.3 fF on ``in`` (cell extracted alone). The mirrored
lower row was at first placed from the row's bottom, so its short cells
reached the channel through 17 um risers and the b taps coupled to each other
by 4.5 to 5.3 fF; its cells now meet the channel at the row's top.

In the capacitor cells (``tap_load``, the interpolators and the mixer
dummies) the input devices and their columns come first, and the MIM plates
start 1.5 um to their right, with their metal5 and TopMetal1 runs clear of
the tap. A tap load's input fell from 5.7 to 3.0 fF, of which the coupling to
its own mixing nodes fell from 2.2 to 0.2 fF, and an interpolator input from
2.2 to 3.7 fF to 1.7 to 1.9 fF. A metal1 bar along the four gates of a tap
load's row gave 3.0 to 3.2 fF against 3.0 with drops and a metal3 track, and
joining ``first`` and ``second`` inside ``interpolator_same`` saved only 0.5
fF a tap, so neither was taken. The taps now carry 6.3 to 13.5 fF against
12.3 to 22.0 fF before, and the core is 24,014 um2 against 26,396.

With lighter taps the a side of the launch weighed more: a0 and pre_a
carried 2.6 and 1.0 fF more than b0 and pre_b, so a0 arrived 28.5 ps after
b0 at typical and ``edge_spread`` at code 16 rose to 1.46 and 1.42 (typical,
fast). Open metal3 stubs of 25 and 4 um on ``b0`` and ``pre_b`` and 45 um on
``launch_b`` balance the two sides and give 1.10, 1.20, 1.09 and 1.13
(typical, slow, fast, slow_hot). A 35 um ``launch_b`` stub run along the
lower channel instead of out to the left, past the input stage, with the
``b0`` stub alone besides, coupled into the b taps and gave 1.34 and 1.46 at
typical and fast.

Two smaller failures came up on the way. With starving fingers of 0.18 and
0.3 um the bias vias on the gate bars sat 0.1 um from the contact strips
(M1.b), so the bias posts stand 0.45 um out in the gap between the rows.
Probe scripts that sourced the layout script for one cell also wrote the
core's GDS into ``build/layout``, newer than the script, so ``make`` kept a
core drawn with other sizes and LVS failed; probes now set ``LAYOUT_DIR`` to
their own folder.

Whole circuit on the extracted core, first attempt
--------------------------------------------------

The drawn stage is still about 1.7 times slower than the schematic's at code
16 (85 to 93 against 46 to 61 ps edge spacings at typical). With 14 fF of
wiring on every ring tap the committed cell's unstarved delay t0 was 152 ps at
slow, above the 135 ps stage, so no code reached the target. A cell sized for
the drawn load was tried with the models configuration on the extracted core:

- Switches four times wider (MPC 12, MNC 4.4, MNE 12 um) bring t0 near 68 ps
  at slow; wider ones gain nothing, because the cell's input (32 fF against
  7 fF) loads the previous tap. MPC to MNC near 3 to 1 brings rise and fall
  within 1.1 % at code 16, against 30 to 43 % apart with 1.25.
- MPS at 40 um in one finger ran about half the current of the same width in
  fingers, so the starving devices are drawn in fingers near the DAC diode's.
  Long starving gates kicked the bias lines with their channel charge (1.04 %
  ripple at typical with 40/0.5 and 18.8/0.8); MPS 25.2/0.18 and MNS 8.8/0.3,
  with the DAC diodes at the same lengths, gave 0.40 % at fast.
- The slower ring no longer fitted the ``ring`` bench's windows, which had to
  be 1.5 times longer, and a stop left a runt that the divider counted until
  the hold device was 0.6/0.5 and the ring's enable buffer 4/2 um.
- Lumped on the schematic ring, the 16 to 17 fF that the extraction puts on a
  chain tap made the ring 26 % slower than the drawn chain (175 against 140 ps
  at code 7 and typical); 4.2 fF on each ring tap matched them.

With K = 8.83 and a trim resistor of 10.44 um the ring's search ended on codes
9, 25, 5 and 21 with steps of 4.58, 1.74, 7.33 and 1.80 % (typical, slow,
fast, slow_hot), and every other ``ring`` row was met. In ``top`` the circuit
calibrated to codes 9, 25 and 21 at typical, slow and slow_hot and sent BPSK
at typical (fc 6.66 GHz, swing
665 mVpp) but drew 5.02 mW. At slow and slow_hot the 180 degree symbols were
lost (correlation +1, four symbols read wrong, fc 5.75 to 5.94 GHz), and the
``core`` bench there read the second symbol's windows in reverse lobe order.
The launch skew rose to 4.6 ps at typical and 7.1 ps at slow_hot, because the
launch now drives cells with four times the input. Mismatch (``ratio``, slow,
40 samples) gave 17.6 %. The attempt was not taken into the released design,
whose whole circuit still simulates the schematic core.

Crossings beyond the locked corners
-----------------------------------

``make crossings`` ran ``ring``, ``core`` and one ``ratio`` sample without
mismatch (code 16) at the nine crossings of ``crossings/crossings.toml``, on
the netlists of the present DAC and driver (commit 7f5251f). Missed rows are
marked with an asterisk.

.. list-table::
   :header-rows: 1

   * - crossing
     - ring code, step
     - count error
     - core code, narrowest window, ps
     - window gap, ps
     - odd over even
     - launch skew, ps
     - fc at code 16, GHz
     - fc over fring
   * - ss 1.08 V -40 C
     - 26, 1.1 %
     - 0
     - 27, 60.2
     - -2.9
     - 1.013
     - -0.7
     - 5.80 to 5.82
     - 9.18
   * - ff 1.08 V 85 C
     - 7, 4.4 %
     - 1 *
     - 7, 57.1
     - 3.7
     - 1.012
     - -0.8
     - 8.50
     - 8.64
   * - ff 1.32 V 85 C
     - 4, 9.4 % *
     - 0
     - 5, 49.9 *
     - 2.5
     - 1.060
     - -0.8
     - 11.39 to 11.42
     - 8.61
   * - sf 1.08 V 85 C
     - 12, 2.4 %
     - 0
     - 12, 51.4
     - 6.1 *
     - 1.031
     - -5.5 *
     - 7.31 to 7.32
     - 9.05
   * - fs 1.08 V 85 C
     - 11, 2.3 %
     - 0
     - 12, 57.9
     - -4.2
     - 1.002
     - -5.0 *
     - 6.89 to 6.90
     - 8.43
   * - sf 1.32 V -40 C
     - 6, 6.1 % *
     - 0
     - 7, 47.8 *
     - 3.0
     - 0.967
     - -2.2 *
     - 10.77
     - 9.46
   * - fs 1.32 V -40 C
     - 5, 6.6 % *
     - 1 *
     - 4, 55.3
     - 2.3
     - 0.940
     - -3.5 *
     - 10.20 to 10.21
     - 8.66
   * - ss, bcs passives
     - 23, 1.2 %
     - 0
     - 24, 59.4
     - -2.9
     - 1.013
     - -0.7
     - 6.00 to 6.02
     - 9.16
   * - ff, wcs passives
     - 5, 7.7 % *
     - 0
     - 5, 53.4
     - 2.4
     - 0.977
     - -0.2
     - 11.61 to 11.63
     - 9.07

Start-up, trim range, ring_div rate, bias settling and ripple, and the
falling-edge residue are met at every crossing. Four misses are open and stand
in the pending list. The launch is a matched pair of an NMOS-led and a
PMOS-led path, so at the skewed corners sf and fs it leaves 2.2 to 5.5 ps.
Most of it comes from the last cross-coupled pair on ``a0`` and ``b0``, which
drives each output also from the other through the opposite device type: a
scratch launch without that pair, with the last NMOS at 1.1 um and the middle
stage of ``a`` a little weaker, kept the skew within 1.94 ps at the four
corners and the four skewed crossings (``core``) and was 15 ps shorter at
slow, but its sharper edges left the narrowest window at fast at 49.9 ps
against 50, so it was not taken. Removing the middle pair instead made the
skew at sf 13.4 ps, and a stronger first pair only added 35 ps of latency. The
delay step follows the fast corner's cause at every ff and cold high-supply
crossing. The ring counted one cycle too many at ff 1.08 V 85 C and fs 1.32 V
-40 C, which the divider check at the locked corners does not show. At
ff 1.08 V 85 C (rerun of the crossing's deck with the ring's nodes written
out) ``ring_en`` fell while the divider's input was rising, the gated stage let
go, and the input rose only to 0.78 V, 72 % of the supply, before it fell
again; the divider toggles on that runt's falling edge, while the bench counts
a cycle only at 90 % of the supply. Whether a stop leaves a runt depends on the
ring's phase at the stop, so the count is one high at some corners and not at
others. And fc over
fring at code 16 runs from 8.43 (fs 1.08 V 85 C) to 9.46 (sf 1.32 V -40 C)
against 9.15 at typical and code 7. Scaled by these ratios, a centre
calibrated there would land near 6.2 and 7.0 GHz, an estimate that ``top`` at
those crossings has not checked. The largest departures are at the skewed
corners sf and fs.
