Benches
=======

Every bench is a plain ngspice deck under ``benches/`` that ``signoff`` runs at each corner and
sample of its rows. The whole-macro decks and the margin deck are written by
``helda/benchgen.py`` (``make benches``), and ``wtrip.sp``, ``sense.sp``, ``slice.sp``,
``stack.sp`` and ``timing.sp`` are not generated. The last two serve the crossed corners only.
Each generated deck carries a ``.nodeset`` line for every node, copied from
``benches/BENCH.nodeset``, which ``helda/nodesets.py`` solves from an earlier run of the deck
(``make nodesets``). The guess only saves the operating point's gmin stepping, because the
``.ic`` lines still set every cell and output latch. After each run of a deck with a ``post`` script, ``helda/measure.py`` reads the
waveforms that the deck wrote with ``wrdata`` and prints the figures as ``name = value``.

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Bench
     - Circuit
     - Figures
   * - access
     - control and macro, eight clocked cycles around a stopped clock and a reset
     - ``t_access_ns``, ``bit_errors``, ``addr_gap_ps``, ``ref_slope_ratio``, ``start_errors``
   * - pattern
     - control and macro, checkerboard, its inverse and a read-modify-write at 80 MHz
     - ``bit_errors``, ``addr_gap_ps``, ``start_errors``
   * - edge
     - control and macro, six cycles whose inputs all change as CLK rises: writes, reads of the
       word written the cycle before, a write-through, cycles with REN or WEN low
     - ``bit_errors``, ``start_errors``
   * - power
     - control and macro, a read and a write every cycle with toggling data
     - ``p_mw`` from VDDA and VDD
   * - leakage
     - two copies of the control and macro with the clock stopped low, one storing QB high in
       every cell and one QB low, paused at 0.5 ns to check every cell
     - ``start_errors``, ``i_ua`` from VDDA (the larger copy), ``i_vdd_ua`` beside it
   * - margin
     - timing, replica, read decoder, the slice and fifteen dummy bitlines, each with its own
       sense amplifier on REF
     - ``margin0_mv``, ``margin1_mv``, ``diff0_mv``, ``diff1_mv``, ``vos_mv`` (the same amplifier's
       offset, found by false position on its latch's imbalance)
   * - wtrip
     - one cell, bitlines ramped through a source resistance
     - ``trip_q_mv``, ``trip_qb_mv``
   * - model
     - command ``python3 -m model``: block decks of the stacks, lines, replica, timing and sense
       amplifiers through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and the margin bench's
       circuit without mismatch for the transistor read
     - ``diff_error_pct``, ``margin_mv``, ``perr0``, ``perr1``, every sigma at a supply other than
       the corner's own, ``vmin_v`` at the corner's own supply
   * - logic
     - command ``python3 -m helda.logic``: Icarus runs of ``benches/logic/helda_tb.sv`` and
       ``helda_reset_tb.sv`` around ``rtl/helda.sv``
     - ``failures``, ``reset_unknowns``
   * - flow
     - command ``python3 -m helda.flow_report build/flow``: reads the stock flow's reports from the
       build
     - ``route_violations``, ``slack_slow_ns``, ``slack_fast_ns``
   * - sense
     - one sense amplifier, inputs from sources through 1 kohm
     - ``vos_mv``, ``t_resolve_ps``
   * - slice
     - the extracted slice alone, with fifteen dummy bitlines and sense amplifiers on REF
     - ``ref_slope_ratio`` (``signoff/slice.toml``)
   * - stack
     - one cell's read stack, both stored values
     - ``i_read_ua``, ``i_off_na`` (crossed corners)
   * - timing
     - control, timing, replica and both decoders with their wordline loads
     - ``addr_gap_ps`` and the clock to SAE delay (crossed corners)

Schedules
---------

Each generated deck has a JSON schedule beside it, which tells ``helda/measure.py`` what to
measure. Times are in ns.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Key
     - Benches
     - Content
   * - ``bench``
     - all
     - bench name, equal to the measurement's bench argument
   * - ``end_ns``
     - all
     - time that ``wave.txt`` must reach
   * - ``nets``
     - all
     - role to column name, roles below
   * - ``period_ns``
     - access, pattern, edge, margin
     - clock period
   * - ``high_ns``
     - access, pattern, edge, margin
     - high phase, in which RWLE, WWLE and ISO must rise
   * - ``reads``
     - access, pattern, edge
     - list of ``{edge_ns, expect, label}``, the label optional
   * - ``gap_cycles``
     - access (pattern)
     - read edges of the address to RWLE check
   * - ``write_edges_ns``
     - access (pattern)
     - write edges of the address to WWLE check
   * - ``slope_read_ns``
     - access (pattern)
     - edge of a '0' read on the column of net ``rbl``
   * - ``hold_ns``
     - access, pattern, edge (others)
     - times of the hold check on ``cells.txt``
   * - ``start_words``
     - access, pattern, edge
     - stored word of each row at the first hold time
   * - ``window_ns``
     - power, leakage
     - ``[t0, t1]`` of the average
   * - ``patterns``
     - leakage
     - list of ``{label, ivdda, ivdd}``, the label in ``[a-z0-9_]``
   * - ``start_check``
     - leakage
     - ``{time_ns, words}``: the instant up to which ``start.txt`` must hold every cell, and the
       word stored in every row of each copy (``start_<copy>_r<row>c<column>``)
   * - ``read0_ns``
     - margin
     - edge of a read whose stack conducts
   * - ``read1_ns``
     - margin
     - edge of a read whose stack is off
   * - ``phase_q_ns``
     - wtrip
     - ``[t0, t1]`` in which WBL ramps down and Q starts high
   * - ``phase_qb_ns``
     - wtrip
     - ``[t0, t1]`` in which WBLB ramps down and QB starts high

A key in parentheses is optional for that bench, and its check runs when it is given.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bench
     - Net roles
   * - access, pattern
     - ``clk``, ``rdata`` (MSB first), ``ra``, ``wa`` (lists), ``rwle``, ``wwle``, ``rbl``,
       ``ref``, ``iso``
   * - power
     - ``ivdda``, ``ivdd``
   * - margin
     - ``rbl``, ``ref``, ``iso``
   * - wtrip
     - ``wbl``, ``wblb``, ``q``, ``qb``

The measurement reads these files from the run's folder: ``wave.txt``, ``cells.txt`` wherever
``hold_ns`` is given (it must reach the last hold time), and ``offset.txt`` for the margin.
