Design review
=============

The plan was reviewed before design work by reading and hand calculation on
idealised pulses. The table keeps each finding, its severity, the fix and the
run that covers it. Entries R9 and R10 were added when the first cut changed
the lobe path, and C1 and C2 come from a second reading of the plan. S1 to S5
come from a review of the second revision, which was read with the first cut's
measured figures, by reading and hand calculation, and ran no circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run
   * - R1
     - A 74 ps stage (fc = 1/(2d)) centres six rectangular lobes near 6.0 to
       6.2 GHz and pins the code at 31 at slow_hot.
     - breaks ``centre_frequency``
     - Stage near 65 ps at code 16, set from the simulated pulse.
     - ``top`` at every corner, ``trim_code_range``
   * - R2
     - Odd lobes through a NAND and an inverter lag even lobes through a NOR,
       slice A conducts on both diagonals.
     - breaks ``output_swing``
     - Two complementary chains, every window from taps of one chain through
       the same gates, boundaries within 5 ps.
     - ``core`` (``lobe_width``, ``lobe_boundary``, ``lobe_width_ratio``)
   * - R3
     - A truncating search on a 2:1 range ends 3 to 4.6 % low at fast.
     - costs centre margin
     - Range of at least 2.4, and every threshold half a step above the
       target (S2).
     - ``ring`` (``trim_range``), ``top`` at fast
   * - R4
     - Minimum gates on lobes 3 and 4 give a ratio sigma of 1.9 to 2.7 %.
     - breaks ``ratio_mismatch``
     - One long-L starving device of each type in every cell, biased from
       the shared DAC (S1, S3).
     - ``ratio``, 40 samples at slow
   * - R5
     - The ring stage driving the held node fights the hold through its
       starving PMOS.
     - costs power
     - Series enable device in every delay cell, opened only in that stage.
     - ``top`` (``average_power``), ``ring`` (``ring_startup``)
   * - R6
     - A 64,000-point transform takes tcllib's quadratic path.
     - breaks every spectral row by time-out
     - 65,536 points, two real windows per complex transform.
     - measurement tests, ``top`` run time
   * - R7
     - A fault aimed at ``top`` reruns four long runs.
     - breaks the CI time limit
     - Faults aim at short benches only. ``top`` has ``minutes = 60``.
     - ``.ci/run`` prints its duration
   * - R8
     - A divide-by-4 ``ring_div`` reaches 470 to 550 MHz at fast, code 31.
     - costs logic timing margin
     - Divide by 8 with ``div_state[2:0]``.
     - ``ring`` (``ring_div_rate``)
   * - R9
     - A 65 ps lobe formed as a pulse shrinks in every later stage and in the
       switch-gate load (1.05 mVpp at typical, ``ratio`` bench).
     - breaks ``output_swing`` and ``function``
     - Windows are formed by series switch pairs in the bridge, each gate driven
       by a buffered tap edge, and the BPSK crossbar selects edges.
     - ``ratio``, ``top``, ``core``
   * - R10
     - An unstarved delay cell already takes 59 ps at slow_hot, so 65 ps with a
       2.4 range is out of reach there.
     - breaks ``centre_frequency`` at slow and slow_hot
     - The stage is two lobe widths (about 130 ps), and the midpoint edges come
       from phase interpolators between same-direction taps of the two
       complementary chains.
     - ``ring`` (``trim_range``, ``trim_step``), ``top`` at every corner
       (``centre_frequency``, ``trim_code_range``)
   * - C1
     - An extracted core paired with a schematic ring makes K absorb the layout
       wiring of the cell, which the silicon ring also has, and the centre can
       reach 7.4 GHz.
     - breaks ``centre_frequency`` on silicon
     - The ring takes the drawn cell or its extracted tap capacitances, and K
       and the threshold table are taken from that pair.
     - not done yet: the core is drawn and extracted (``pulse_core``
       configuration), and a first attempt with the ring matched to the
       extracted chain is recorded in the design notes, but the whole circuit
       still simulates the schematic
       core and ring (pending ``extracted_core_in_models``)
   * - C2
     - With the counted edge of ``ring_div`` undefined, counting rising edges
       of a divider whose top bit rises at cycle 4 reads 172 cycles as 180.
     - costs centre margin
     - ``div_state`` counts up from 0 in a ripple counter, ``ring_div`` is
       ``div_state[2]``, the logic counts its falling edges with the counter
       held while ``ring_clear`` is high, and cycles are
       8 x count + ``div_state``. The ring divider's input takes the stage whose
       node is high while the ring is held, so releasing ``ring_clear`` makes
       no edge.
     - ``ring`` (``ring_count``)
   * - S1
     - With switched legs at full gate drive the starved delay constant grows
       2.36 times from fast to slow_hot, so the calibrated codes of a 130 ps
       stage lie at least 34 apart against the 27 that codes 2 to 29 allow.
     - breaks the trim budgets, then ``centre_frequency``
     - One shared DAC with a poly-resistor reference and an always-on base
       biases one NMOS and one PMOS starving device in every cell.
     - ``ring`` at every corner (``trim_range``, ``trim_step``, the fitted
       S at slow_hot over fast in the design notes), ``top``
       (``trim_code_range``)
   * - S2
     - Half-steps from the typical table put the decision a third of a step
       high at fast, and K taken at code 16 (104 ps) calibrates every corner
       3.5 % high.
     - breaks ``centre_frequency``
     - Each of 32 thresholds is the target times one plus half the relative
       step at that code, and K is taken at the typical calibrated code. The
       table is written by ``tools/cal_table.tcl`` for the logic and the
       benches alike.
     - ``tests/cal_table.test``, ``ring`` (``cal_code``), ``top`` at fast and
       slow_hot
   * - S3
     - The span of lobes 3 and 4 holds three cell delays on two chains and
       follows one falling-output delay, so 1.8 % a cell gives a ratio sigma
       near 2.6 %, and a 6 % NMOS to PMOS skew at sf moves fc by 3.9 %.
     - breaks ``ratio_mismatch``, and ``centre_frequency`` at sf and fs
     - Starving from one mirrored reference, a matched complementary launch,
       cells near 1 % sigma, and sf and fs in the crossings.
     - ``ratio`` at slow (40 samples), ``core`` (``launch_skew``), and
       ``make crossings`` (design notes, crossings beyond the locked corners),
       where the launch skew at sf and fs is still open
   * - S4
     - The ``tx_data`` latch opened on the falling edge of ``tx_clk`` while the
       falling wave still passed the windows, so a data change between the
       falls of ``e2`` and ``e4`` opened a class B series pair.
     - breaks the falling-edge budget, erodes ``bpsk_correlation``
     - The latch is transparent only while ``tx_clk`` and a late copy of
       ``e6`` are both low.
     - ``core`` with ``tx_data`` moved 0 to 0.5 ns after the falling edge
       (``falling_residue``)
   * - S5
     - The 20 ps step cap gives at least 51,650 time points in ``top``, and
       620 to 740 devices cost 34 to 57 CPU minutes a corner.
     - breaks the CPU and CI budgets
     - The shared DAC removes the per-cell legs, a looser step cap is kept
       only where the count at a fixed code moves under 0.2 %, and CI prints
       its duration and CPU time.
     - ``.ci/run`` output, ``top_cpu_time`` while over
