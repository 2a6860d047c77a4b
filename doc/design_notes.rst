Design notes
============

Each failure met while the first cut was built is kept here with its cause and fix. Figures
come from the schematic unless a note says otherwise, and each names the run that made it.

Read stack leakage
------------------

A read stack of two 0.3/0.4 um devices meets its matching target, but at ff 85 C and 1.32 V it
leaks 4.9 nA with its storage device on (a single-point ngspice ``op`` of the stack). With every
cell at QB high that is 1.25 uA for the array, and the reference column adds 0.63 uA, which
leaves nothing of the 2 uA standby limit for the latches. The access device moved to minimum
length, where the kit's halo implant gives the lowest off current (1.9 nA/um), and the storage
device carries the matching with its length.

Bitline too fast for the sense path
-----------------------------------

With a 0.5/0.5 um storage device the read stack sinks about 70 uA at tt 1.2 V, and a data
bitline falls 0.54 V in 240 ps. The replica trip and two buffers take more than 100 ps, so the
differential at ISO came out near 450 mV at tt 1.2 V (first whole-macro transient without the
control). The storage device was lengthened to 0.4/1.2 um, which halves the current and
improves matching (sigma(I)/I 3.2 % at ss -20 C 0.9 V, 150 stacks in one netlist with
``mos_ss_mismatch``, seed 7).

Replica sense gate loading RBLR
-------------------------------

The first timing block sensed RBLR with the large NAND that drives every isolation gate, so
RBLR carried about 10 fF more than a data bitline and tripped late, and all sixteen replica
access gates on RWLR coupled RBLR up by 130 mV as the wordline rose. RBLR is now sensed by a
small inverter with a wide pmos, followed by two buffers. Only the two conducting replica
stacks are gated by RWLR, and a gate-only device loads RWLR like a data row.

Sense enable glitch at the rising clock edge
--------------------------------------------

ISO stays high through the low phase, because RBLR's trip holds it. With SAE gated by ISO and
CLK, every rising clock edge fired the sense amplifiers for one gate delay on stale inputs,
which could rewrite the output latches in a cycle without a read. SAE is now gated by PCHB,
which stays low until the lines are released in a read cycle and falls with CLK.

Write trip below its limit
--------------------------

With pull-downs of 0.6/0.13 um, access devices of 0.4/0.13 um and pull-ups of 0.2/0.3 um, the
write trip at ss -20 C 0.9 V was 182 mV and 148 mV with sigmas of 17 mV and 14 mV (``signoff
sim signoff/helda.toml wtrip --corner ss --samples 10 --at vdd=0.9``), so mean less five sigma
fell below 100 mV on both sides. Wider pull-ups made it worse, because the trip is set by the
access device against the pull-up. The pull-ups are now 0.15/1.0 um and the access devices
0.6/0.13 um, which gave 227 mV and 193 mV with sigmas of 14 mV and 11 mV in the same run. The
pull-downs grew to 0.8 um so that a cell still holds with both write bitlines high and its
write wordline on, which the write trip bench passes through at the start of each ramp.

Operating point with initial conditions
---------------------------------------

With ``.ic`` on both Q and QB of all 256 cells, the first transient point of the macro needed
dynamic gmin stepping and took about 200 s of CPU before any time step. With ``.ic`` on Q
alone the latch sets QB, and the same point converged directly. Every deck now gives Q and the
SR latches their initial conditions and leaves QB free.

Access too slow at ss 0.9 V
---------------------------

The first timing block found each cycle with a pulse from GO and a delayed copy, set a latch
with it, and passed the latch through a two-stage delay, and the sense enable drove sixteen
latch tails (about 0.3 pF with their coupling capacitors) from a single inverter. In a
macro-only transient at ss -20 C 0.9 V with GO from a source 0.38 ns after the clock, the
output latches were set 4.9 ns after the edge, which leaves no room for the control's own
clock-to-GO delay before CLK falls at 5 ns. The cycle is now found by comparing GO with its
value held in a latch that is transparent while CLK is low, which takes two gates. RWLE is
formed beside PCHB rather than after it, because the decoder's two gates already put the
wordline after the release, the delay stage is gone, SAE has three buffers, and SAE starts
from the replica trip rather than from ISO. The same transient then set the output latches
3.9 ns after the edge.

Sense amplifier inputs collapsing after isolation
-------------------------------------------------

Once ISO isolated the latch inputs, the falling common source of the input pair pulled the
held gates down towards threshold, and the pair's gate-drain capacitance fed the drain swing
back onto them, so the latch barely fired and its own mismatch counted 1.5 times as much as the
input pair's. Two 2.4 fF MIM capacitors from SAE lift the held gates as the tail turns on, and
two cross-coupled pmos devices that never turn on cancel the gate-drain feedback. MIM
capacitors were tried as neutralisers first, but their own mismatch added about 2.5 mV of
offset. The offset sigma is 4.8 mV at tt and 4.2 mV at ss -20 C, 0.9 V (``benches/sense.sp``,
30 samples, ``signoff sim``).

Sense amplifier slower than planned
-----------------------------------

A 20 mV input resolves 654 ps after SAE at ss -20 C 1.08 V against a target of 300 ps
(``benches/sense.sp``). The latch devices sit barely above threshold near VDD/2 at -20 C, and the
sizes that hold the offset add gate capacitance. A smaller latch nmos (2/0.3 um) gains about
60 ps for about 0.3 mV more offset. The design keeps the offset and takes the time from the
replica path instead.

REF falling slower than half a bitline
--------------------------------------

With the sense amplifier's 15.7 fF input on every line and a 13.6 um MIM pad, REF fell at 0.447
of a '0' bitline's rate between RWLE and ISO at tt 1.2 V (``signoff sim signoff/helda.toml
access --corner tt``). The pad was cut to 12.0 um, which removes about 60 fF of the 530 fF on
REF.

Standby leakage over its limit from gate current
------------------------------------------------

With a 0.4/1.2 um storage device in the read stack, 0.8/0.13 um pull-downs and 0.6/0.13 um
access devices, the leakage bench read 2.64 uA from VDDA at ff 85 C 1.32 V with every cell at
QB high (``signoff sim signoff/helda.toml leakage --corner ff``), over the 2 uA limit. Single
point ``op`` runs of one cell and one reference row showed why: a thin-oxide gate at 1.32 V
leaks about 4.8 nA/um2 at ff 85 C, so the storage gate alone drew 2.3 nA a cell and the
reference rows, whose storage gates are tied high, 18 nA a row. The storage device became
0.25/0.8 um (0.2 um2, sigma(I)/I 4.2 % at ss -20 C 0.9 V), the read access device 0.6/0.13 um,
the pull-downs 0.6/0.13 um and the write access devices 0.45/0.13 um. The same bench then read
1.72 uA, and the write trip stayed above its limit (mean less five sigma 142 mV and 127 mV,
``wtrip`` at ss 0.9 V, 30 samples).

Differential at isolation above its design band
-----------------------------------------------

The plan keeps the mean differential at ISO between 100 and 180 mV at 0.9 V. The first cut
develops about 250 to 320 mV at ss -20 C 0.9 V (``margin`` without mismatch) and about 350 mV at
tt 1.2 V, because the replica trip inverter crosses near half the supply on a slowly falling
RBLR and two buffer stages follow it before ISO. The larger differential costs bitline swing
and access time but no margin, and REF still falls at 0.47 to 0.49 of a '0' bitline's rate
between RWLE and ISO. Tightening it to the band (a sharper trip on RBLR, or a replica with
more conducting stacks) is left for the corner closure, with the crossed corners.

Operating point lost in the margin bench
----------------------------------------

In the first sign-off run, 7 of the 30 margin samples at ss -20 C 0.9 V failed their operating
point (gmin and source stepping both failed), and ngspice went on from a transient operating
point that ignores ``.ic``. In sample 13 the row-0 cell therefore started storing 1, its read
gave a differential of -240 mV, and the run still printed a margin. The cause was the bench's
own switches: 1e12 ohm resistors that disconnect the line sources and the decoder enable in the
read pass sit near gmin and leave the matrix ill-conditioned. They are now 1e9 ohm, which
leaves 0.5 nA on a line that a cell discharges with 11 uA, and sample 13 converges directly.
The margin deck now stops with an error when either read cell does not start from its initial
condition, the leakage deck checks four cells in each copy the same way, and
``helda.measure`` compares every cell of the access and pattern decks with the start pattern
(``start_errors``).

Offset search biased by the output latch
----------------------------------------

The margin bench first found the in-situ offset by bisection on Q after CLK had fallen. Two
samples at ss -20 C 0.9 V gave +9.1 and +13.4 mV, while the lone sense amplifier's offset over
thirty samples at the same corner has a mean of -1.7 mV (``benches/sense.sp``). Near the offset
the StrongARM latch has not decided when SAE falls at the end of the high phase, so it leaves a
half-made pulse on one output. The output latch starts at Q low from its initial condition and
keeps that value after a weak pulse, so a '1' needed a larger input than a '0' and every offset
came out high. The search now ends as CLK falls and takes the decision from which of the
latch's own outputs (``set_b``, ``reset_b``) has fallen further. The same two samples then gave
-6.4 and -2.0 mV (``signoff sim signoff/helda.toml margin --corner ss --samples 2``, schematic).

Operating point with dynamic gmin stepping
------------------------------------------

Every whole-macro run started with a singular matrix at the first Newton step (the sense
amplifiers' held gates and the stacked nodes have no DC path while every node sits at zero), so
ngspice fell back to dynamic gmin stepping. With the cells and output latches held by ``.ic``
that cost 86 s of analysis time at tt 1.2 V with KLU, against 13 s for the same netlist without
initial conditions (one access deck, run to 0.5 ns outside signoff). Each deck now carries a
``.nodeset`` for every node, written by ``helda/nodesets.py`` from a solved operating point of
the same deck as a share of the supply. The same run then converged in five Newton iterations
and 11 s, with the cells and latches at their initial conditions. A stale guess on a node that
is gone is not always harmless: inside the routed control such a guess stopped ngspice with a
``.nodeset`` syntax error, so ``helda/nodesets.py`` leaves the control's old guesses out of a new
solve, and the decks must be solved again after every change of the routed netlist. The
numbered inner nodes of the kit's capacitor subcircuits must stay out of the guesses too,
because signoff renames them inside the extracted slice and ngspice then stops with a syntax
error.

Sense amplifier bench at a 5 ps maximum step
--------------------------------------------

``benches/sense.sp`` ran ``tran 5p 6.5n``, whose maximum step defaults to the 5 ps print step,
so each of its fourteen transients took more than 1,300 points. With a 50 ps maximum step one
sample at tt 0.9 V took 3.8 s instead of 10.3 s, gave the same offset (4.263 mV) and a resolve
time of 937 ps against 950 ps. The resolve time is printed for the datasheet and gates nothing.
The deck first took the 50 ps step in its two resolve transients only, and its twelve bisection
steps still ran at 5 ps, each after ``alterparam`` and ``reset``, which reload the whole circuit.
The bisection now sets its two line sources with ``alter`` and runs at the same 50 ps step.
Three samples at ss 0.9 V (``signoff sim ... sense --corner ss --samples 3 --at vdd=0.9``,
before and after) gave offsets of 2.798, -3.794 and 3.325 mV against 2.769, -3.765 and 3.354 mV,
within one bisection step of 0.029 mV, the same resolve times, and 1.9 to 2.5 s of ngspice's
elapsed time a sample against 6.5 to 9.2 s.

Offset search reloading the circuit
-----------------------------------

The margin bench's offset search changed the line sources with ``alterparam`` and ``reset``,
and ngspice answers every ``reset`` by reloading the circuit ("Reset re-loads circuit"): 2.5 s of
subcircuit and parameter expansion and 1.6 s of parsing at ss 0.9 V, seven times a sample, against
about 3 s for each search transient. The two line resistors and sources are now plain values
that the search sets with ``alter``, which changes them in the loaded circuit. Each ``tran``
still starts from its own operating point with the deck's initial conditions. Two samples at
ss -20 C 0.9 V (``signoff sim ... margin --corner ss --samples 2 --at vdd=0.9``, extracted slice)
gave offsets of 3.2606 and 6.6781 mV before and 3.2601 and 6.6781 mV after, the same margins within
0.001 mV, and 39 to 43 s of ngspice's elapsed time a sample against 62 to 65 s.

Offset search by false position
-------------------------------

The bisection of the margin bench's offset search took seven search transients a sample, about
15 s of its 43 s at ss 0.9 V. The search now runs false position on the latch's imbalance
(``set_b`` less ``reset_b``): a first run at no input, a second 5 mV towards the other side,
then false position with the Illinois halving until the two sides lie 0.2 mV apart or a step
is shorter than 0.02 mV, seven runs at most. The first cut took the imbalance as the latch's
common mode fell to VDD/2. At ss it agreed with the bisection, but at ff it differed by up to
1.7 mV on thirty samples. A sweep of one ff sample in 0.5 mV steps showed why: 300 to 500 ps
after SAE the imbalance still has the sign that the input pair gives it, and the latch pair's
own mismatch turns it round about 700 ps after SAE. The imbalance is now taken as CLK falls,
which is the bisection's own decision instant, or earlier at the instant that the first run's
imbalance reached 0.6 VDD, because a fast corner has saturated the latch long before CLK falls.

.. list-table:: Offset search against the bisection, thirty margin samples at 0.9 V (``signoff sim ... margin --samples 30 --at vdd=0.9``, extracted slice)
   :header-rows: 1

   * - Corner
     - Bisection, mean and sigma
     - False position, mean and sigma
     - Largest difference
     - Search runs
     - Elapsed time a sample
   * - ss -20 C
     - +0.395 and 3.197 mV
     - +0.450 and 3.171 mV
     - 0.302 mV
     - 3 or 4
     - 43.1 s, now 33.8 s
   * - ff 85 C
     - +0.672 and 4.161 mV
     - +0.662 and 4.145 mV
     - 0.377 mV
     - 4 to 7, mostly 6
     - 55.0 s, now 51.5 s

The margins' means and sigmas moved by less than 0.06 mV. The bisection's last interval is
0.625 mV wide, so its offsets carry up to 0.31 mV of error. A finer bisection of twelve steps
(0.02 mV) on eight ff samples, the ones with the largest differences among them, put the new
search within 0.1 mV of it on every one and the old bisection 0.24 to 0.30 mV away. The samples
ran on two cores of a machine that other simulations shared, so the elapsed times compare only
within a corner. Most ff samples still take six runs, because their imbalance saturates a few
millivolts from the offset, and the saving is about 10 s a sample at ss and 3 s at ff, less than
the 14 to 19 CPU-minutes over sixty samples that the plan expected.

Deck without initial conditions
-------------------------------

The planted copy of the leakage deck without its ``.ic`` lines first kept its operating point
guesses, and the guesses on the cells' QB nodes set the same pattern, so the copy measured the
right leakage and nothing failed. The guesses on the storage nodes of the cells and output
latches are now removed with the ``.ic`` lines (``tests/faults/leakage_no_initial_conditions.py``
writes the patch from the deck). The operating point then holds all 512 cells at the same
metastable point, 0.41 V at ff 1.32 V, drawing more than 1 mA from each supply of a copy, and the
transient stops at 2.5 ns with "timestep too small" as the cells resolve together. The deck's
own check of its corner cells would stop it too. The copy fails, but signoff counts a run
without a value as no catch (``signoff run`` of a configuration holding only this row and
fault, ff 85 C), so the fault is a listed miss in ``signoff/pending``. A copy that fails by its
figure needs a deck whose transient survives the cells' common resolution.

That was tried third on copies of the planted copy's deck from the sign-off run of commit
a7f33fd, which stops with "timestep too small" at 2.35 ns. With ``method=trap``, with the sparse
solver in place of KLU, and with a 50 ps maximum step, each transient ran to its end at 45 ns.
Each then stopped at the deck's own check that the corner cells start from their initial
conditions, so none gave a figure either. The waves that each wrote before the check show why
no figure can catch the fault. The cells resolve to whatever state the solver's rounding
picks, and VDDA of the two copies then reads 1.01 and 1.37 uA (sparse) and 1.61 and 1.37 uA
(50 ps step), inside the 2 uA limit, and 2.90 and 3.69 uA only with ``trap``, whose VDD still
reads 22.6 uA at 45 ns. Without initial conditions the leakage figure is not defined, and the
deck's check, which review case R6 asks for, is what stops such a run. The fault therefore
stayed a listed miss, and the deck kept its check and its options.

The check is now the figure. The leakage deck sets a breakpoint at 0.5 ns (``stop when``), well
before cells at a metastable point resolve, writes Q - QB of all 512 cells up to it to
``start.txt``, and resumes the transient only if every cell has held its written value by more
than VDD/2 throughout. ``helda.measure`` counts the cells that have not (``start_errors``), and
the project row ``leakage_start`` holds it at 0. Where the check fails the deck stops there
without an error, and the leakage figures are left out, so ``standby_leakage`` fails for want of
a value. The planted copy, the same patch written again from the new deck, then reads
``start_errors = 512`` at ff and fails ``leakage_start`` by its figure (``signoff sim`` of the
patched copy, extracted slice), and the good deck reads 0 and 1.70 uA as before.

Bench switch between the timing and the read decoder
----------------------------------------------------

The margin bench held the wordlines off during the offset search through a resistor between
RWLE and the read decoder's enable, 1 ohm in the read and 1 Gohm in the search. The decoder's
enable is now RWLE itself, and the search reads row 0 under its own timing with both lines
driven through 100 ohm. The selected cell and the reference stacks then draw current through
the sources, so the offset is taken as the differential on RBL and REF at the instant ISO
crosses VDD/2, the same instant at which the read's differential is taken.

RBL track width and the REF slope
---------------------------------

The first drawn slice put REF's fall at 0.506 to 0.545 of a '0' bitline's (``benches/slice.sp``
on the extracted slice, tt, ss and ff), with ff near the top of the 0.45 to 0.55 band. RBL's
Metal2 track was narrowed from 0.3 to 0.2 um, which lowers RBL's capacitance, and the same bench
then gave 0.497, 0.478 and 0.515. The supply tracks on either side of RBL stay 0.3 um wide.

Estimated loads against the extracted slice
-------------------------------------------

The undrawn columns, the replica and the margin bench's dummy lines carried wire loads
estimated from the planned pitch. The extracted slice (``signoff extract``, capacitance only)
gave larger ones, so every estimate was set to the drawn column's.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
     - Now used for the undrawn copies
   * - RBL wiring
     - 8 fF and 2.7 fF to WBL
     - 17.1 fF (9.3 fF of it to VDDA)
     - 17 fF on each column's RBL and on RBLR
   * - RBL to WBL coupling
     - 2.7 fF
     - 0.015 fF, because RBL runs between the VDDA and VSS tracks
     - none
   * - WBL, WBLB
     - 6 fF, 6 fF
     - 8.8 fF, 19.1 fF (11 fF of WBLB to the VDDA track beside it)
     - 9 fF, 19 fF
   * - REF wiring
     - 20 fF, about 8 fF of it down the reference column
     - 79.6 fF in the slice, 54.8 fF of it to VSS
     - 12 fF along the sense amplifier row of columns 1 to 15, which is not drawn
   * - read wordline wiring
     - 11 fF across the whole row
     - 10.5 fF over column 0 and the reference column, about 0.35 fF/um
     - 35 fF over columns 1 to 15, 46 fF on RWLR

REF's wiring came out four times the estimate, mostly from the Metal3 straps across the eight
fingers of every reference row, but the MIM padding was sized against the whole line, so the
REF slope still lands in its band (``slice`` at tt, ss and ff). With the first estimates the
replica carried about 5 fF less than the drawn RBL0 and fired early. With the extracted loads the
differential at ISO of a '0' read at ss -20 C 0.9 V grew from 248 to 305 mV and access at ss 1.08 V
from 3.15 to 3.38 ns (``signoff sim`` of ``margin`` with two samples and of ``access``, extracted
slice).

Simulator options against the first cut's
-----------------------------------------

KLU and the operating point guesses change how ngspice solves, not what it solves, so both were
compared with the first cut's options (``method=gear reltol=1e-3``, sparse solver, no
``.nodeset``) on the same decks and netlists, with the extracted slice and the first wire
estimates (``signoff sim`` with ``--out``, one run each).

.. list-table::
   :header-rows: 1

   * - Run
     - First cut's options
     - KLU and guesses
   * - access tt, 1.2 V and 1.08 V
     - 0 bit errors, 1.966 and 2.4799 ns
     - 0 bit errors, 1.966 and 2.4799 ns
   * - access ss 1.08 V
     - 0 bit errors, 3.1527 ns, 886 s of analysis
     - 0 bit errors, 3.1527 ns, 459 s of analysis
   * - margin ss 0.9 V, two samples
     - margin0 253.32 to 253.73 mV, margin1 197.28 to 211.79 mV
     - margin0 253.32 to 253.73 mV, margin1 197.58 to 211.79 mV

Bit errors are equal, access times agree to the last printed digit and margins within 0.3 mV.
The whole-macro decks' maximum step then went from 0.25 to 1 ns, which at tt cut the transient
iterations from 5,944 to 5,334 and gave 1.966 and 2.4801 ns, the same REF slope within 0.0001
and no bit error.

Truncation tolerances tried for the sign-off cost
-------------------------------------------------

With the matrix solver and the operating point settled, 92 % of a whole-macro run is device
evaluation (228 of 248 s of analysis for access at tt 1.2 V), at 4.4 Newton iterations a time
point, and a fifth of the time points are rejected. Each option below was added to the sign-off
options in a copy of one signoff run's deck and run by hand on the same machine (access at tt
1.2 V, run of ``signoff sim ... access --corner tt``, extracted slice):

.. list-table::
   :header-rows: 1

   * - Added option
     - CPU s
     - Iterations, accepted and rejected points
     - Access, address gap, REF slope
   * - none
     - 237
     - 5,495, 992, 264
     - 2.1042 ns, 324 ps, 0.4724
   * - ``abstol=1e-10 vntol=1e-5``
     - 241
     - 5,385, 991, 264
     - 2.1042 ns, 324 ps, 0.4724
   * - ``itl4=40``
     - 221
     - 5,495, 992, 264
     - the same as none
   * - ``maxord=3``
     - 245
     - 5,495, 992, 264
     - the same as none
   * - ``trtol=10``
     - 231
     - 5,018, 889, 221
     - 2.0861 ns, 312 ps, 0.4724
   * - ``trtol=15``
     - 205
     - 4,567, 761, 162
     - 2.1009 ns, 319 ps, 0.4734
   * - ``trtol=25``
     - 189
     - 4,237, 639, 90
     - 2.0929 ns, 298 ps, 0.4815
   * - ``chgtol=1e-13``
     - 164
     - 4,080, 577, 75
     - 2.0830 ns, 204 ps, 0.4727

The rejected points are truncation rejections, since a larger Newton limit leaves every count as
it is, and a run with the trapezoidal method had not finished after six minutes, against four
for gear, and was stopped. CPU seconds
of the same run vary by about 7 % from run to run on this machine. ``chgtol=1e-13`` moves the
address gap by 120 ps, so the charge tolerance sets the accuracy of that row. ``trtol=15`` was the
one candidate: on the pattern at tt 0.9 V it took 738 CPU seconds against 910, with no bit error
and access 4.365 against 4.348 ns. At ss 1.08 V it moved the REF slope from 0.4576 to 0.4550,
towards its lower limit of 0.45, and on two margin samples each at ss and ff 0.9 V it moved every
margin by 1.2 to 2.8 mV, past the 1 mV that an option change may move a margin. The sign-off
options stay ``method=gear reltol=1e-3 klu``.

In-situ offset against the lone sense amplifier
-----------------------------------------------

Over the thirty margin samples of the sign-off run at ss -20 C 0.9 V the in-situ offset has a
mean of +0.39 mV and a sigma of 3.2 mV, against -1.7 mV and 4.18 mV for the lone amplifier of
``benches/sense.sp`` over thirty samples at the same corner (ff 85 C 0.9 V in situ: +0.67 mV and
4.16 mV). The run of commit b100587, with both searches set by ``alter``, gave the same in-situ
figures and -1.71 mV and 4.20 mV for the lone amplifier. The means differ by 2.1 mV, about twice their combined standard error. Two things
differ between the benches, and neither was separated by a run of its own. The amplifier in
the margin bench is the extracted one, whose three cross-couplings cannot all be mirror images
(one wire of each pair takes another track), while the lone bench holds the schematic. Its inputs
also sit at REF's common mode at ISO (about 0.69 V at ss) rather than VDD - 0.1 V, where the input
pair has less overdrive and more gain over the latch, so the latch's own mismatch counts less,
which fits the smaller sigma. The model should take its offset distribution from the margin
bench, which holds the amplifier as it is used.

Figures before and after extraction
------------------------------------

The first cut's sign-off run (``.ci/run`` of commit 7f24231) held every block as a schematic with
the first wire estimates. The run of commit f36d95b held the extracted slice and cell, with the
undrawn columns, replica and dummy lines at the extracted column's loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, first estimates
     - Extracted slice
   * - read_access at ss 1.08 V
     - 3.08 ns
     - 3.38 ns
   * - read_margin_mv, mean less 5 sigma, worst of four
     - 127 mV
     - 99.9 mV (margin0 at ff)
   * - margin0 at ss 0.9 V, mean and sigma
     - 293 and 29.5 mV
     - 291.6 and 32.1 mV
   * - REF slope over a '0' bitline's, access bench
     - 0.465 to 0.474
     - 0.458 to 0.490
   * - write_trip_mv
     - 127 mV
     - 110.6 mV (extracted cell)

The margin at ff fell most. The drawn RBL carries 17.1 fF of wiring against the 10.7 fF first
estimated, so a '0' line falls more slowly, and the load added to the replica restores only part
of the differential at ISO (175 mV for a '0' at ff 0.9 V, against 291 mV at ss). The write trip
fell on the QB side, where the drawn cell's junctions and wiring differ from the schematic's. No
run separated these causes.

Read model against the transistor read
--------------------------------------

The first cut of the read model disagreed with the transistor read (the margin bench's circuit
without mismatch) by 18.2 % at ss and 19.0 % at ff at 0.9 V. Four effects caused it. The line
capacitance was measured with a test current that pulled each line at about 1 V/ns, where the
sense inputs behind the isolation devices only partly follow the line, so C came out about 5 %
low. The replica wave in the timing deck stopped below the sense inverter's trip, which put ISO
150 ps late at ss. The PCHB and wordline edges take charge from each line before it starts to
fall, REF more than RBL because the drawn reference row's stack node carries 6.4 fF of wiring
(3.8 fF of it to RWL0) against 0.17 fF in a cell. ISO's edge also moves a sense input that is
still following a falling line. The model now measures each capacitance at the line's own read
current, runs the replica wave down to 5 % of the supply, and applies the charge that the edges
take from each line, Delta V = -Q/C, from two block transients (``edge_lift_*`` and
``iso_kick_*`` in its output). The error fell to 6.7 % at ss and 9.3 % at ff and stayed under
8.6 % at tt, sf and fs (``signoff sim signoff/helda.toml model --corner C --at vdd=0.9``). The
model's differential of a stored 0 is still 16 to 20 mV below the transistors' at every corner,
and no run has separated the cause.

The model measures each sense amplifier's offset in one transient of twelve instances, with both
inputs at REF's common mode at ISO, as the latch's imbalance at a fixed time after SAE divided by
the nominal latch's gain. At ss 0.9 V it gave a mean of -0.72 mV and a sigma of 3.30 mV, against
+0.45 mV and 3.17 mV in situ over the margin bench's thirty samples and -1.7 mV and 4.20 mV for
the lone amplifier. At ff it gave +0.43 mV and 8.76 mV against +0.66 mV and 4.15 mV in situ, so
its margins at the fast corners are pessimistic. Reading the imbalance where the latch's common
mode falls to VDD/2 instead gave 9.17 mV at ss and 6.21 mV at ff and was not taken.

At 1.32 V the model's capacitance deck stops: once the line has fallen, leakage lifts it by about
0.1 mV a step, below the test current's fade, and the deck's check that each line falls
steadily fails. The own-supply run for ``model_vmin`` therefore started at 0.9 V and added 0.8 V
where 0.9 V held both conditions, so 1.32 V was solved only where 0.9 V failed. ``make
model-sweeps`` recorded the failed points at tt 1.32 V -20 C and 27 C. The cause was the sense
input's isolation device, which turns off once RBL falls below its threshold with ISO at 0 V
and strands the input near 0.6 V, whose leakage then lifts RBL. Each line is now judged and
measured only down to 10 % of the supply, the lowest level that the model's curve uses, and the
model solves at 1.32 V at every temperature (the read model below).

Routed control and the access time
----------------------------------

The plan's SDC for the control set one value from CLK as the maximum delay of RA, WA and D and
the minimum delay of GO. One number cannot lie between the slow corner's late addresses and the
fast corner's early GO: with 0.9 ns the flow put three delay cells on GO, and the access time at
tt 1.08 V rose from 2.65 to 4.52 ns. The SDC now makes each of RE, WE, RA, WA and D the reference
of a hold check on GO on one edge, with the 5 % derate late on the addresses and early on GO.
With no allowance the flow still put three buffers on GO, and read_access at ss 1.08 V came to
4.08 ns against 4 ns (``signoff sim signoff/helda.toml access --corner ss``, routed control). The
macro does not need GO behind the addresses: its timing chain puts RWLE and WWLE at least 234 ps
after the last address bit at ff when both arrive together, where the decoders need 150 ps. The
check now lets GO lead by 50 ps, and the flow's hold margin is 20 ps instead of 50 ps. The flow
then put one buffer on GO, read_access at ss came to 3.87 ns, and the address gap at ss is
621 ps. The routed control has 115 cells, 1,586 transistors and 630 fF of wiring, against 91
cells and 1,490 transistors synthesised. Its port buffers are off, because they would add about
340 transistors to every whole-macro run.

Pattern at ss 0.9 V with the routed control
-------------------------------------------

With the routed control in the decks, the pattern at ss -20 C 0.9 V read the first word right
and every later word as ffff (sign-off run of commit dd83065). A copy of that deck cut to its
first three cycles, with the sense amplifier of bit 5 probed, gave the delays after CLK rises:
0.30 ns to the clock root, 0.64 ns to the leaf, 1.21 ns to the GO flop's output, 1.52 ns past
the hold buffer to GO, 2.46 ns to RWLE, 2.96 ns to RWLR, 4.29 ns to the replica trip and
5.15 ns to SAE. PCHB fell 0.33 ns after CLK, and because PCHB gates SAE, SAE turned back
before it reached the supply (0.79 V peak). The latches got a runt enable, and a bit that had
to change from 1 to 0 kept its 1. The synthesised control had no clock tree and no hold buffer,
so it was 0.64 ns earlier and passed.

Three changes were tried on copies of the cut deck and of the access deck at ff 1.32 V 85 C.
GO straight from its flop, without the hold buffer, moved RWLE 0.18 ns earlier at ss and
brought the address gap at ff from 280 to 238 ps. Wider gates from GO to RWLE (the AOI22 and
NOR2 that find the cycle, and the RWLE NAND and driver) moved RWLE 0.19 ns earlier, with a
233 ps gap at ff. Larger SAE buffers made SAE 0.1 ns later, because the first NAND loads the
replica trip inverter more. Even the first two together left SAE at 4.77 ns with a 187 ps gap
at ff, too close to the 150 ps row to buy the rest with more speed.

The timing block now keeps the lines released past CLK fall. PCHB is the NAND of PCHBB and
a copy delayed by four long-channel inverters, so release still starts one gate after PCHBB,
and the precharge starts about 2.0 ns after CLK falls at ss 0.9 V (0.8 ns at ff 85 C 1.32 V),
which leaves 5.5 ns of the low phase to precharge the lines. SAE then reaches the supply and stays high until 7.7 ns
after CLK. The wider gates from GO to RWLE stay in, and GO keeps its hold buffer, so the flow
and the SDC are unchanged. On the cut deck SAE rises 4.90 ns after CLK and the probed latch
of bit 5 resolves fully. ``signoff sim signoff/helda.toml access --corner ff`` then gave an address gap of
233 ps and read_access of 2.36 ns at 1.08 V, and the power at tt rose from 0.386 to 0.404 mW.
The model then still bounded the read end by the 5 ns high phase, so it did not count the
stretch: its read end at ss 0.9 V was 4.89 ns and its vmin at ss 0.906 V, bound by timing. The
read model's window, below, now counts it.

In the sign-off run of commit a7f33fd (two cores of the same machine, extracted slice, routed
control) the pattern read no wrong bit at any corner at 0.9 V, with the address gap at 0.9 V
between 483 ps (ff) and 990 ps (ss). At 1.08 V the address gap at ff was 330 ps and read_access
at ss 3.78 ns, against 3.87 ns before the change.

In-situ offset with the held release
------------------------------------

With the held release the margin bench's in-situ offset over thirty samples has a mean of +1.50
mV and a sigma of 4.59 mV at ss -20 C 0.9 V, and +2.45 mV and 5.62 mV at ff 85 C 0.9 V (sign-off
run of commit a7f33fd, extracted slice), against +0.45 and 3.17 mV and +0.66 and 4.15 mV before.
The search reads the latch's imbalance as CLK falls. With the earlier timing block ISO crossed
VDD/2 only 1.2 ns before that instant at ss (4.78 against 6 ns in the deck), and with no input
from the sources the imbalance there was still 14 and 57 mV on the two samples below, so the
search found the input at which the latch was balanced at CLK fall, not the one at which it
decides. Two samples were searched again on copies of their decks, once with the earlier timing
block at CLK fall and once with the present one 1.5 ns after CLK fall, where the latch has
resolved to the rails:

.. list-table::
   :header-rows: 1

   * - Sample at ss 0.9 V
     - Earlier timing, at CLK fall
     - Present timing, at CLK fall
     - Present timing, 1.5 ns later
   * - 1
     - +3.52 mV
     - -5.69 mV
     - between -5.44 and -6.15 mV (no convergence in seven runs)
   * - 4
     - +0.09 mV
     - +9.43 mV
     - +9.51 mV

The present search lies inside the resolved search's last bracket on sample 1 and 0.08 mV from
it on sample 4, while the earlier timing gave offsets 9 mV away, so the earlier in-situ figures
were not the latch's decision offset. The lone amplifier of ``benches/sense.sp`` gives 4.20 mV
at ss. The model's offset at 0.9 V (one transient of twelve instances) has a
mean of -0.68 mV and a sigma of 3.15 mV at ss and +0.43 mV and 8.75 mV at ff, so it is now
optimistic at ss by 1.4 mV of sigma and pessimistic at ff. At ss its margin sigma, 26.8 mV, is
set by the differential, and the in-situ sigma would raise it to 27.0 mV.

Sign-off cost with the routed control
-------------------------------------

The run of commit dd83065 took 285.8 CPU-minutes, above the 200 CPU-minute limit, and the
pattern bench was half of it. Three solver options were tried on a copy of that run's pattern
deck at ss -20 C 0.9 V cut to its first 45 ns (three cycles):

.. list-table::
   :header-rows: 1

   * - Added option
     - Newton iterations
     - CPU s
     - Result
   * - none
     - 2,500
     - 186
     -
   * - ``abstol=1e-10``
     - 2,490
     - not recorded
     - 0.4 % fewer iterations, not taken
   * - ``abstol=1e-10 vntol=1e-4``
     - 2,461
     - not recorded
     - 1.6 % fewer iterations, not taken
   * - ``method=trap``
     - 2,230
     - 144
     - SAE 50 to 100 ps later, so not taken

Device evaluation is about 80 % of the time, about 64 ms an iteration for the whole macro, which
is the 10 us per transistor and iteration that the kit's PSP models cost, so only fewer
iterations or fewer transistors make a run cheaper. The cut deck took 186 s alone and 157 to
163 s with five other copies beside it, so load on the other cores does not explain the figure. The access bench
runs its deck twice at ss and sf, once at the corner's own supply and once for the 1.08 V rows,
and the two runs are the same deck (about 7 CPU-minutes in all).

Nothing in the decks changed the cost, but the machine did. In the ``.ci/run`` of commit c04a319 the
access deck at tt took 199 s against 372 s in the run of dd83065, with the same netlist apart
from the timing block's few added gates, and the whole of ``signoff/helda.toml`` took 147.8
CPU-minutes (``/usr/bin/time`` over ``.ci/run`` on six cores). The sign-off run of commit
a7f33fd, held to two cores with nothing else running, took 145.7 CPU-minutes for both
configurations and 74.1 minutes of wall time. No change to the decks was needed to meet the
budget on that day, and a host as slow as the one of dd83065 would still miss it.

Inputs captured a cycle early
-----------------------------

The routed control's clock tree (a root ``sg13g2_buf_4`` and eight leaf buffers) delays its
flops' clock, and the SDC let the flow assume that every input changes at least 1.0 ns after the
edge, as the benches drove them. An input that a chip's own flop changes at the rising edge
then reaches a flop before its delayed clock does, and the flop takes the next cycle's value. A
deck whose inputs all change as CLK rises (``benches/edge.sp``, six cycles) read 48 of its 64
bits wrong at tt 0.9 V with that control: each read returned the word of the cycle after it, two
writes were lost because WEN was taken low a cycle early, and the write-through returned the
next cycle's data (``signoff sim signoff/helda.toml edge --corner tt --at vdd=0.9`` on a copy
of the tree with the earlier SDC, extracted slice).

The SDC now gives every input a minimum delay of 0, so the flow repairs hold on the input
paths. It put 87 ``sg13g2_buf_1`` on them, two to four an input, and the control grew from 115
cells and 1,586 transistors to 201 cells and 1,930. GO, the clock tree and the outputs are as
before, so the read access at ss 1.08 V (3.77 ns) and the address gap at ff (231 ps) hardly moved
(``signoff sim`` of the access bench at ss and ff, extracted slice). The same edge deck then read
every bit right at all five corners at 0.9 V. The kit's delay cells stay out of the flow,
because its hold repair would reach for them on GO too, where one held the access past 4 ns
before (routed control and the access time, above).

Low phase of the clock
----------------------

The timing block holds the read release about 2.0 ns past CLK fall at ss 0.9 V, so the precharge
gets what is left of the low phase and the next cycle's clock-to-RWLE delay. The pin table
therefore bounds the low phase at 5 ns, which at 80 MHz allows a high phase of 5 to 7.5 ns. The
pattern at ss -20 C 0.9 V with a 7.5 ns high phase read every bit right, with RDATA valid
7.26 ns after CLK and an address gap of 962 ps (``make long-high``, which writes the pattern
deck with that high phase and runs it by ``signoff sim crossed/long_high.toml``, extracted slice,
routed control with the input hold buffers, 1,231 s of ngspice CPU). The same deck with a 5 ns
high phase gave 0 errors and 7.26 ns as well.

Read window and GO path of the model
------------------------------------

The model bounded the read end by the 5 ns high phase, although the timing block holds the
release until about 2.0 ns after CLK falls at ss 0.9 V. Its timing deck now lets CLK fall once
the latches have resolved, and the same transient gives the hold from CLK falling to PCHB
falling, so the read window is the high phase plus that hold at each corner and supply. The
replica must also trip before the wordline closes, which never binds.

The same deck drove the timing block's GO from a bare kit flop clocked straight from CLK and left
RWLE without the read decoder. At ss 0.9 V GO then came 0.60 ns after CLK instead of about
1.55 ns, the read ended about 1 ns early, and vmin_v at ss read 0.837 V. The deck now holds the
routed control's cells from CLK to GO (the clock tree, the GO toggle flop and its hold buffer,
and every cell loading those nets) with the nets' wire capacitance, traced from
``build/ctrl/helda_ctrl.sp``, and the read decoder on RWLE with the margin bench's loads on
every wordline. At ss 0.9 V the model's RWLE, ISO and SAE then came within 0.12 ns of the
whole-macro pattern (RWLE 2.25 ns, ISO 4.69 against 4.56 to 4.63 ns, SAE 4.98 against 4.89 to
4.95 ns), later, which is the safe side. The whole control in the deck gave the same GO
(1.544 against 1.551 ns) for 22 s of CPU against 3 s a deck. vmin_v at ss is now 0.876 V, bound
by the read end, above the stretch goal of 0.85 V (``signoff sim`` of the model at the five
corners, extracted slice).

Other faults met on the way: the latch at ss -20 C 0.75 V "did not resolve 10 mV" because the
timing deck ended 1.13 ns after SAE where the latch needs 1.96 ns, and it now runs past the held
release. The steps deck's stop time, printed to six digits, could land past the sense instant
and drop up to 50 ps of current from the edge charge (at ff 0.9 V RBL's edge lift read 21.4 or
37.5 mV by rounding). The integration window now takes its last point. At tt -20 C 0.6 V REF
falls by 78 % of the supply before the sense instant, past the capacitance deck's 0.55 share for
REF, which is now 0.8. A point where the latch still does not resolve prints "no read" and the
supply walk goes on.

Drawn leaves
------------

Every block below the macro now has its own gdstk script: ``layout/column.py`` (cells,
precharge, write driver and sense amplifier from ``layout/sense.py``), ``layout/refcolumn.py``,
``layout/replica.py``, ``layout/timing.py`` and ``layout/rowdec.py``, sharing the kit's layers,
rules and primitives in ``layout/devices.py`` and the cell in ``layout/cell.py``. The slice is
the column and the reference column placed side by side. Each leaf is DRC clean and matches its
schematic in ``signoff/macro.toml``.

The column carries every band line edge to edge, so sixteen columns join by abutment. REF now
reaches each sense amplifier from a Metal3 line along the band, so its drop (0.95 um of Metal2)
no longer equals RBL's 3.74 um Metal3 run, and the two cross once in each column. On the
extracted slice the REF slope ratio at tt is 0.507 (``signoff sim`` of the slice bench).

The first cut of the replica draws RBLR about 60 um long, as a data bitline, but with no tracks
beside it, so it carries 9.2 fF of wiring against the data bitline's 17 fF, and RWLR 31 fF against
the 46 fF that the schematic estimated for a data row. The sense instant therefore comes earlier
than the schematic's replica gave. In ``signoff sim`` runs of 5777ea8's netlists before the
sign-off run, with the replica, the timing block and both decoders extracted, the read access at
ss 1.08 V fell from 3.77 to 3.42 ns, and the margin of a stored 1 at ff 0.9 V from a mean of 169.9
to 143.5 mV (30 samples, sigma 7.4 mV). These runs did not separate the replica's share from the
other leaves'. The fix is VSS shields beside RBLR, as the cell's own tracks stand beside RBL, and
a longer fold of RWLR. It is listed in ``signoff/pending``.

The model copied the timing block's sense chain (the replica inverter and the gates to ISO and
SAE) from the netlist by instance name, and the replica pair from the replica's stack subcircuit.
An extracted block is flat, so the model bench stopped with "helda_timing has no XIS". It now
takes both from their schematics, under names of its own, when the netlist lacks them. The
chain's wiring is therefore not in the model, only the extracted replica line.

The row decoder is placed twice, and the read decoder's wordlines cross the write decoder on an
unconnected Metal1 feed-through in every row. ``signoff``'s LVS of a leaf that holds only such a
path fails with "the schematic holds no device", and a leaf with devices and one unconnected,
unlabelled path matches, so the feed-throughs leave the decoder's LVS unchanged.

The operating point guesses inside the replica, the timing block and the decoders named nets
that extraction renames, so they were dropped, the benches were run at one corner each, and the
guesses were written again from those runs with ``helda/nodesets.py``.

The sign-off run of 5777ea8 stopped the pattern deck at tt 0.9 V at 170.5 ns with ngspice's
"Timestep too small", trouble with node clk, after the replica, the timing block and the
decoders were extracted. The same deck ran to its end at ss, ff, sf and fs. The cause is not
found yet, so the row stands in ``signoff/pending`` without a value at tt.
