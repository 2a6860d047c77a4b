Design review
=============

The plan was reviewed before design work by reading and hand calculation only. Each finding
below names the case that fails, how serious it is, the fix that the design carries, and the
test or run that now covers it. A second review added cases S1 to S5, a review of the first
cut, which read every block and reran a few benches, added C1 to C7, and a review of the plan's
model, control logic, flow and budgets added T1 to T5. The read release held past CLK fall,
added once the routed control was in the decks, was worked through the same way and added U1
and U2. A run at conditions that the benches did not use, inputs that change at the clock edge,
added H1. The review of the plan for the whole macro's layout added V1 to V4. Where the part that
a fix needs is not built yet, the row says so, and the part stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wordline enables started from the raw clock would open the new row before the
       registered address reaches it through predecode at ss 1.08 V, so the previous row's
       wordline is still on and a stored 1 reads as 0. The write port has the same window.
     - fatal
     - A toggle flop ``GO`` in the control, clocked with the address flops, starts the macro's
       timing on each edge. The comparison of GO with its value from the low phase, the enable
       gates and the decoder's own gates put each wordline after the predecoded address.
     - ``access`` and ``pattern``: ``addr_gap_ps`` from the last RA or WA crossing to RWLE or
       WWLE, which fails the run below 150 ps.
   * - R2
     - A write bitline swinging beside a floating RBL couples about 135 mV into it at 0.9 V, so a
       stored 1 reads as 0 against REF.
     - fatal
     - PCHB releases the read lines after the write drivers have settled, and the wordline
       follows two decoder gates later. Each column holds 2.7 fF between WBL and RBL as a
       coupling capacitor between the nets.
     - ``pattern`` with concurrent writes of inverted data, and ``margin`` on the extracted slice,
       where RBL runs between the VDDA and VSS tracks and couples 0.015 fF to WBL.
   * - R3
     - Sixteen isolation devices inject charge into REF against one into a data line, so REF
       rises far more than RBL at ISO and a stored 1 reads with a negative differential.
       Kickback at SAE has the same asymmetry.
     - fatal
     - REF is built as sixteen data lines in one: every reference row holds eight cell
       stacks (sixteen half-strength stacks), the REF precharge has sixteen fingers of the data
       device, and a MIM capacitor pads C_REF to sixteen data bitlines.
     - ``access`` prints ``ref_slope_ratio`` and ``iso_step_mv``; ``margin`` holds all sixteen
       sense amplifiers on REF.
   * - R4
     - A margin bench with one sense amplifier on REF lets REF fall too fast and fires ISO and
       SAE early on a light load, a bench artefact.
     - fatal
     - The margin bench holds the timing, replica, read decoder, the slice with the full
       reference column, and fifteen dummy bitlines each with its own sense amplifier on REF,
       ISO and SAE.
     - ``margin``. Its agreement with the access bench's slopes and sense instant at tt 0.9 V is
       not compared by a test yet.
   * - R5
     - Standby leakage read on VDDA alone misses precharge and write-driver paths on VDD.
     - serious
     - Bitline and REF precharge and the write drivers sit on VDDA. The leakage bench runs two
       stored patterns and prints VDD beside VDDA.
     - ``leakage`` with all cells at QB high and write data opposite in fifteen rows, and with
       all cells at QB low.
   * - R6
     - From an operating point every cell and SR latch starts at mid-rail, which inflates
       leakage and power.
     - serious
     - Every deck gives each cell's Q node and each SR latch an ``.ic`` of a known pattern, without
       ``uic``.
     - ``helda.measure`` fails any access or pattern run in which a cell holds less than VDD/2
       between Q and QB (``weak_cells``) or does not start from the pattern (``start_errors``),
       and the margin deck stops when its read cells start wrong. The leakage deck pauses at
       0.5 ns and counts the cells that have not held their written value (``start_errors``,
       project row ``leakage_start``). The planted fault
       ``tests/faults/leakage_no_initial_conditions.patch`` removes the leakage deck's ``.ic``
       lines and the operating point guesses on its storage nodes, and fails ``leakage_start``
       with 512 cells.
   * - R7
     - The whole macro with its control costs about 45 s of CPU a simulated cycle, so a
       37-cycle pattern run exceeds a 30-minute limit.
     - serious
     - Heavy benches set ``minutes = 90``, save only measured nets and the cell hold vectors,
       and give ``tran`` a 0.25 ns maximum step.
     - The access bench logs CPU time and iterations (``rusage``); README records them.
   * - R8
     - A model row with no samples has zero sigmas and its vmin follows the mean alone.
     - serious
     - The model must draw its sigmas from the same corner's mismatch sections, print them and
       fail on a zero.
     - ``model`` prints every sigma that it uses and stops on a zero or a missing one, and its
       distribution decks select the corner's ``_mismatch`` sections with a fixed seed
       (pytest: a zero sigma fails).
   * - R9
     - The write trip as the lower of two sides understates the sigma, so a failing side can pass.
     - minor
     - Each side has its own rows, ``trip_q_mv`` and ``trip_qb_mv``.
     - ``wtrip`` rows; pytest on the measurement with the two sides in both orders.
   * - R10
     - After a write-through, a read-disabled cycle cleared ``byp_q`` and showed the array's
       read of the row being written.
     - minor
     - ``byp_q`` loads only in read cycles.
     - ``access`` has a write-through followed by a cycle with REN low and then a read of the
       same row from the array. The Icarus bench ``logic`` runs sixteen such sequences and fails
       an unknown RDATA in any cycle after the first read, and the planted fault that loads
       ``byp_q`` in every cycle must fail it.
   * - S1
     - No binding row judges the extracted slice, so 20 % more line capacitance after
       extraction could move the margin below its limit unseen.
     - serious
     - Once the slice is drawn, its extracted netlist replaces column 0 and the reference
       column in the benches of ``signoff/helda.toml``, and the extracted cell is used in
       ``wtrip``.
     - Every deck of ``signoff/helda.toml`` that holds column 0 and the reference column
       simulates the extracted slice, and ``wtrip`` the extracted cell. ``signoff/slice.toml``
       holds the slice's DRC, LVS and its REF slope row.
   * - S2
     - The margin taken at SAE credits differential that develops after the latch is isolated.
     - serious
     - ``margin`` takes RBL minus REF at the instant ISO crosses VDD/2 and subtracts the
       offset found by bisection on the same sense amplifier. No SAE delay term is added.
     - ``margin``; pytest of ``helda.measure`` on synthetic lines.
   * - S3
     - The simulated control has no clock tree or routed wires, so a late address bit in the
       routed control could open the previous write row.
     - serious
     - The routed netlist with its clock tree replaces the synthesised one in the access and
       pattern decks once the flow is built. The address gap check already fails below 150 ps.
     - The flow bench (``flow``) and every whole-macro deck, which simulate the routed netlist with
       its clock tree and each net's capacitance from the SPEF.
   * - S4
     - Asserting reset with the clock stopped low makes a GO edge that would release precharge
       with no clock edge to restore it.
     - serious
     - ``helda_timing`` compares GO with its value held from the low phase only while CLK is
       high, and PCHB, WWLE, RWLE and SAE all follow that comparison, so a GO edge in the low
       phase does nothing.
     - ``access`` stops the clock low, asserts reset for 5 ns, waits, and reads at once.
   * - S5
     - The pin table allows a 5 ns high phase, which no bench applied.
     - serious
     - Every whole-macro deck drives CLK with a 5 ns high phase.
     - ``access`` and ``pattern`` (``high_ns`` = 5 in their schedules).
   * - C1
     - The whole sign-off run cost 447 CPU-minutes, about 224 minutes on a 2-core machine, past
       CI's 120. The extracted slice and the faults add to it.
     - serious
     - KLU, an operating point guess in every deck (no dynamic gmin stepping), a 1 ns maximum
       step in the whole-macro decks, offset searches that set their sources by ``alter``
       instead of reloading the circuit, and a 50 ps maximum step in the sense amplifier bench.
       Looser truncation tolerances were tried and not taken. The rest is the cost of the rows
       themselves.
     - README's cost table, from ``.ci/run`` of commit b100587 held to two cores: 175.5
       CPU-minutes and 88.8 minutes of wall time, and of commit 146173a the same way: 194.0
       CPU-minutes and 98.1 minutes. The run of commit f36d95b, on 8 loaded cores before the
       searches used ``alter``, had read 303.6.
   * - C2
     - The in-situ offsets of two margin samples at ss 0.9 V were +7.8 and +11.6 mV against a
       lone amplifier mean of -1.7 mV, which would bias every margin and the model.
     - check
     - The offset search was biased by the output latch's start state. It now takes the
       decision from the StrongARM outputs as CLK falls (design notes).
     - ``margin`` and ``sense`` at ss 0.9 V, thirty samples each, compared in README.
   * - C3
     - Generated decks did not say so, and ``helda/measure.py`` opened with its key table.
     - minor
     - Each generated deck names its generator after the title line, and the keys are in
       ``doc/benches.rst``.
     - ``tests/test_benchgen.py`` regenerates every deck.
   * - C4
     - README was silent on stability and start-up rows.
     - minor
     - README states that the design has no feedback amplifier and no self-biased block.
     - reading
   * - C5
     - ``make check`` on a fresh machine stopped at pytest.
     - minor
     - ``requirements.txt``, installed by ``make setup``, on which ``make``, ``make test`` and
       ``make check`` depend. ``.ci/run`` calls the same step.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - C6
     - ``make`` printed one line and then nothing for more than fifteen minutes.
     - minor
     - Each long step says what it runs and about how long it takes, and
       ``helda/progress.py`` reports each simulation as its measurement finishes.
     - ``make`` and ``make check``
   * - C7
     - The margin bench switched the read decoder's enable through a 1 ohm to 1 Gohm resistor.
     - minor
     - The decoder's enable is RWLE itself. The offset search reads row 0 with both lines
       driven through 100 ohm and takes the differential on the lines as ISO closes.
     - ``margin``
   * - T1
     - vmin counts only the differential's spread. The end of the read (replica pair, sense
       inverter, delay chain) is common to the whole macro, so a read that ends 5 sigma inside
       the high phase fails about 3e-7 of macros on every read while the model reports 1e-9.
     - serious
     - The model gives the end of the read (sense instant, the latch's resolution at the margin
       of a 6-sigma bit, the SR latch) its own sigma from the replica pair, the sense inverter
       and the delay chain, and requires it 6 sigma inside the 5 ns high phase. ``vmin_v`` is the
       lowest supply where both hold, and the bench prints which binds.
     - ``model`` (``vmin_v``, ``vmin_timing_bound``); pytest of the model with a timing-bound case.
   * - T2
     - A reset in the high phase after a write cycle clears GO, WE, WA and D through separate
       branches of the reset net while WWLE is open, so a row can take a mix of old and new data.
     - serious
     - RST_N is asserted only while CLK is low (pin table). The behavioural macro starts an
       access only on a GO edge while CLK is high, spoils the rows whose write inputs move
       under an open wordline, and the logic bench asserts reset only at random instants of
       the low phase.
     - ``logic`` (27 resets in the low phase; a reset in the high phase stops the bench);
       ``access`` resets with the clock stopped low.
   * - T3
     - A behavioural macro that writes through hides the control's bypass, so a control with
       ``byp_q`` stuck at 0 still passes.
     - serious
     - ``rtl/helda_macro_model.sv`` has no write-through: a read of the row being written returns
       X, Q starts at X and holds through cycles without a read, and the bench counts an X in a
       read cycle as a failure.
     - ``logic``; the planted fault that loads ``byp_q`` in every cycle.
   * - T4
     - An output delay against the clock cannot see an address bit that reaches the macro after
       GO, so an address in another clock-tree cluster behind a repair buffer passes the flow.
     - serious
     - The control's SDC makes each of RE, WE, RA, WA and D the reference of a hold check on GO
       on one clock edge, with the 5 % derate late on the addresses and early on GO, so an
       address that lags GO by more than 50 ps is negative slack. The plan's single value from
       CLK, a maximum delay on the addresses and a minimum delay on GO, could not hold one number
       between the slow corner's late addresses and the fast corner's early GO: with 0.9 ns the
       flow put three delay cells on GO and the access time at tt 1.08 V rose from 2.65 to
       4.52 ns. The 50 ps allowance comes from the macro, whose timing chain puts RWLE and WWLE
       at least 234 ps after the last address bit at ff when both arrive together, against the
       decoders' 150 ps.
     - ``flow`` (``slack_slow_ns``, ``slack_fast_ns``); ``access`` and ``pattern`` judge the address
       gap with the routed control.
   * - T5
     - The budgets did not close: 175 to 194 CPU-minutes measured plus up to 16 for the model,
       logic and flow and about 4 for the routed control.
     - serious
     - The margin bench's offset search runs false position on the latch's imbalance (three to
       seven transients for seven). The model's supply grid is coarse and uses block
       simulations without searches, and the fine sweeps are ``make model-sweeps`` outside CI.
     - README's cost table from one whole two-core run of the final commit.
   * - U1
     - With the routed control, the clock tree and the hold buffer on GO put RWLE 2.5 ns after
       CLK at ss -20 C 0.9 V, and SAE rose 5.15 ns after CLK. PCHB fell with CLK at 5 ns and
       pulled SAE down before it reached the supply, so the latches took a runt enable and a
       bit that had to change from 1 to 0 kept its 1.
     - fatal
     - PCHB is the NAND of PCHBB and a copy delayed by four long-channel inverters, so the lines
       stay released, and SAE high, until about 2.0 ns after CLK falls at ss 0.9 V (0.8 ns at ff
       85 C 1.32 V). The gates from GO to RWLE are wider, which brings SAE to 4.90 ns.
     - ``pattern`` at 0.9 V at every corner; ``access`` address gap at ff.
   * - U2
     - The held release starts the precharge up to 2.0 ns into the low phase, and the pin table
       allowed a high phase longer than 5 ns with no bound on the low phase. At 80 MHz with a
       5 ns high phase the lines have 5.5 ns to precharge at ss 0.9 V.
     - minor
     - The pin table bounds the low phase at 5 ns, so at 80 MHz the high phase is 5 to 7.5 ns.
     - ``pattern`` at 0.9 V with a 5 ns high phase at every corner; ``make long-high`` runs the
       pattern at ss -20 C 0.9 V with a 7.5 ns high phase outside CI, recorded in the design
       notes.
   * - H1
     - The routed control's clock tree delays its flops' clock, so an input that changes 0.2 ns
       after the rising edge of CLK is captured at that same edge at tt and ss 0.9 V. With inputs
       changing 0.3 ns after the edge, as a chip's own flops on the same clock would change them,
       a deck of writes, reads and write-throughs gave hundreds of bit errors at tt, ss and sf
       0.9 V. Every bench changed its inputs 1 ns after the edge, and the pin table stated no hold
       time.
     - fatal
     - The control's SDC gives every input a minimum delay of 0, so the flow repairs hold on the
       input paths with buffers, and GO, the clock and the outputs keep their timing. Setup and
       hold of each input are measured on the routed control's transistors and stated in the pin
       table.
     - ``edge`` (project row ``edge_inputs``): every input changes as CLK rises, with writes,
       reads of the word written the cycle before, a write-through and cycles with REN or WEN
       low, no bit error at 0.9 V at every corner; ``flow`` hold slack at both corners;
       ``make pin-timing`` for setup and hold.
   * - H2
     - The pin table's setup times hold only to each input's own register. WEN also reaches the
       write-data register and the write-through flag by longer, unmeasured paths.
     - serious
     - The pin tables say so.
     - reading
   * - V1
     - REF runs about 105 um along the sense band, which adds 20 to 30 fF where
       ``helda_macro.sp`` estimates 12 fF. The REF slope ratio at ss, 0.454 before the leaves
       were drawn, tolerates about 4 fF more on REF's 470 fF, so reference_slope would fail. The
       column's own row cannot see the band, which exists only in the assembly.
     - serious
     - The MIM pad is trimmed against REF as extracted from the macro, aiming the ratio at 0.5,
       and the margin bench and the model take REF's band capacitance from the extracted layout.
       Not built yet: the macro is not assembled, so the pad keeps its 12 by 12 um and the decks
       keep the 12 fF estimate. The drawn column carries REF edge to edge on Metal3 at y = -5.15,
       so the band's capacitance will come from the assembly's extraction.
     - ``reference_slope`` in the access bench (schematic columns 1 to 15 with the estimate) and
       in ``signoff/macro.toml`` on the extracted slice; the macro's own figure stands in
       ``signoff/pending``
   * - V2
     - A configuration for the reference column alone simulates the column as a schematic with
       no wire loads, so the REF slope ratio reads about 0.27 at ss. The column's own
       configuration lacks REF's wiring and reads about 0.61 at ff. A row that compares the
       replica with a data bitline takes a figure from another configuration, and each
       configuration needs its own locked limits file.
     - serious
     - One configuration, ``signoff/macro.toml``, includes the locked
       ``signoff/macro.limits.toml`` and holds every drawn leaf, each with a row that it holds
       alone: the REF slope of the column and the reference column extracted together, windows
       on the replica's and the timing block's own delays, and the decoder's enable to a loaded
       wordline. ``signoff/slice.toml`` retired into it.
     - ``signoff run signoff/macro.toml``
   * - V3
     - With the write address pins at the left and the write decoder at the right, WA crosses
       about 160 um from a small flop output. At ff each femtofarad costs WA 2.6 ps and WWLE
       0.37 ps, so the write gap falls below 150 ps once WA carries 42 fF.
     - serious
     - Both decoders sit left of the array, the write decoder next to it, and each decoder's
       address pins leave its own bottom edge under its own predecoders. RWL passes through the
       write decoder on an unconnected Metal1 feed-through in every row, and the enables come
       from the timing block on two Metal4 tracks reserved across the band. Not assembled yet.
     - ``tests/test_layout_rowdec.py`` (pins, feed-throughs, reserved tracks); ``address_gap`` at
       ff with the extracted decoders; the macro's own figure stands in ``signoff/pending``
   * - V4
     - The extracted reference column has sixteen fingers a row, so the macro holds about 3,600
       MOS and 6,700 capacitors, and the whole-macro decks grow by 5 to 7 % in devices besides
       the capacitors, which could put the run near the 180 CPU-minute aim.
     - minor
     - The cost is measured on each step of extraction before the next is built, and the macro's
       own row is a few cycles.
     - README's cost table from one two-core run, with the replica, the timing block and both
       decoders extracted; the extracted macro itself is not measured yet

Repairs
-------

The same review found three faults in the project's own files.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The planted input-pair fault left the comment "1.9 um2 gives 2.8 mV Vt sigma" beside a
       1.2 um device, so the patched copy claimed something false.
     - minor
     - The patched line gives its own area, 0.48 um2, a quarter of the 4.8 um device's.
     - reading the patched copy
   * - P2
     - README's command table gave ``make check`` about 300 CPU-minutes while its cost section
       gave 175 to 194.
     - minor
     - README gives one figure, from the final two-core run, in both places.
     - README's cost table, written by ``helda/cost.py`` from that run's logs
   * - P3
     - Rows R6, R8, R10 and S3 said "not built yet" and named no test.
     - minor
     - Each now names the bench, test or planted fault that covers it.
     - reading
