HELDA register file
===================

HELDA is a 16-word by 16-bit register file with one write port and one read port in IHP SG13G2,
built from sg13_lv devices. It is meant as the accumulation buffer of a touch-screen
controller's code-division demodulator, which reads one partial sum and writes another in every
cycle of an 80 MHz clock. It runs from 1.08 to 1.32 V over -20 to 85 C and still reads and
writes correctly at 0.9 V.

Each bit is an 8T cell with a decoupled read stack. A clocked StrongARM latch senses every read
bitline against a shared reference line that a column of half-strength read stacks discharges
at half the rate of a bitline read as 0. A replica bitline fires the sense amplifiers, so the
sense instant follows the cell current over process, supply and temperature. The control logic
is synthesised, placed and routed by the kit's stock OpenROAD flow.

Every figure below names its source (extracted, schematic or model) and the run that made it.
Unless a row says otherwise, the figures come from ``.ci/run`` of commit 5777ea8 on a clean
clone, held to two cores of one machine, called the sign-off run here. In that run column 0 with
the reference column, the cell, the replica, the timing block and both row decoders were
simulated from their extracted layouts (capacitance only), the other fifteen columns as
schematics of extracted cells with wire loads taken from the extracted column or estimated, and
the control from its routed netlist with each net's capacitance. Its pattern at tt 0.9 V stopped
with a simulator error and gave no value. The layout figures come from ``signoff run
signoff/macro.toml`` in the same clone after that run. Figures from earlier runs, whose replica,
timing block and decoders were schematics, name their run.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply (VDDA, VDD, VDDL, at one voltage)
     - 1.08 to 1.32 V, and 0.9 V at 80 MHz with full function
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 80 MHz (12.5 ns), high and low phase each at least 5 ns, so a high phase of 5 to 7.5 ns
   * - Load on each RDATA pin
     - 20 fF

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - clock, rising edge, high and low phase each at least 5 ns
   * - RST_N
     - in
     - asynchronous reset of the control, active low, asserted only while CLK is low
   * - REN, RADDR[3:0]
     - in
     - read enable and address, sampled at the rising edge
   * - WEN, WADDR[3:0], WDATA[15:0]
     - in
     - write enable, address and data, sampled at the rising edge
   * - RDATA[15:0]
     - out
     - read data, valid from the access time after the edge of a read cycle until the next
       rising edge, 0 after reset until the first read
   * - VDDA
     - supply
     - array cells, reference column, bitline precharge and write drivers
   * - VDD
     - supply
     - decoders, timing, replica column and sense amplifiers
   * - VDDL
     - supply
     - control logic
   * - VSS
     - ground
     - common

Every input may change at the rising edge of CLK itself, so your own flops on the same clock can
drive HELDA directly. Launch every input from flops on the rising edge of CLK. The control's flow
repairs hold on every input path against its clock tree, and it signs off inputs that settle
within 2.5 ns after that edge at the kit's slow and fast Liberty corners (1.08 V 125 C and
1.32 V -40 C). At 0.9 V, where the kit has no Liberty, the edge bench changes every input as CLK
rises and reads every bit right at every corner.

The table gives the setup and hold times at the pins, measured on the routed control's
transistors with 200 ohm sources and 50 ps edges (``make pin-timing``, ``doc/pin_timing.rst``).
Each figure is the worst of tt, ss and ff and of the input's rising and falling edge. A negative
hold time means that the input may change that long before the edge. These setup times hold from
each input to its own port register only. WEN also loads the write-data register and, with REN,
RADDR and WADDR, sets the write-through flag, through longer paths whose setup was not measured.
A WEN that changes as late as its figure below allows can therefore leave the previous word in
the write-data register, so the cycle writes that word and a write-through read is wrong. WADDR
and the other address and data bits were not measured.

.. list-table:: Input timing at the pins, each to its own port register
   :header-rows: 1

   * - Input
     - Setup, 1.08 to 1.32 V
     - Hold, 1.08 to 1.32 V
     - Setup, 0.9 V
     - Hold, 0.9 V
   * - RADDR0
     - 256 ps
     - -86 ps
     - 566 ps
     - -211 ps
   * - WDATA0 (WEN high)
     - 236 ps
     - -86 ps
     - 576 ps
     - -236 ps
   * - REN
     - 246 ps
     - -81 ps
     - 541 ps
     - -156 ps
   * - WEN
     - 237 ps
     - -76 ps
     - 487 ps
     - -166 ps
   * - RST_N release (recovery, removal)
     - 593 ps
     - -64 ps
     - 1133 ps
     - -150 ps

RST_N must be asserted and released while CLK is low. A reset in the high phase clears the write
address and data under an open write wordline, and the row being written can then take a mix of
old and new data. With CLK stopped low, a reset is safe at any time.

Operation
---------

Both ports are sampled at every rising edge of CLK. In the same cycle the macro reads the word
at RADDR when REN is high and writes WDATA to WADDR when WEN is high. The read and the write
finish within the high phase, and the bitlines are precharged in the low phase.

::

   CLK     ____/----------\_________/----------\_________
   REN     XXX< read A   >XXXXXXXXX< no read  >XXXXXXXXX
   RADDR   XXX<    A     >XXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
   WEN     XXX< write B  >XXXXXXXXX< write C  >XXXXXXXXX
   RDATA   ----------<  word at A, from tAC after CLK  >

At ss -20 C 0.9 V the read runs past the falling edge. The timing block keeps the bitlines
released and the sense amplifiers enabled until about 2.0 ns after CLK falls (0.8 ns at ff 85 C
1.32 V), so the sense amplifiers resolve before the precharge starts. These holds come from
copies of the pattern deck at ss and of the access deck at ff (extracted slice, schematic timing
block, routed control) and are given in the design notes. In the sign-off run of commit a7f33fd
RDATA was valid 7.3 ns after the rising edge at ss 0.9 V (pattern, extracted slice).

The precharge takes what is left of the low phase after the held release, so the low phase must
be at least 5 ns, and at 80 MHz the high phase may be 5 to 7.5 ns. The pattern at ss -20 C
0.9 V with a 7.5 ns high phase read every bit right, with RDATA valid 7.26 ns after the edge
(``make long-high`` in the tree of commit 656e51d, extracted slice, routed control, outside CI).

A read of the address that is written in the same cycle returns the new word (write-through).
RDATA is not held across cycles without a read. In such a cycle it shows the last word read or,
after a write-through, the latest write data, and never the array's discarded read of the row
that was being written. A read-modify-write of one word reads it in cycle n and writes it back in
cycle n+1.

.. image:: read_cycle.png

The picture shows the read of a stored 0 at tt 1.2 V 27 C from the access bench of the sign-off
run of commit a7f33fd (extracted slice): RWLE opens the wordline, ISO closes the sense
amplifiers' inputs once the replica bitline trips, REF falls at about half the rate of RBL, and
the lines are precharged about 0.8 ns after CLK falls.

Electrical characteristics
--------------------------

The corners are tt 1.2 V 27 C, ss and sf 1.08 V -20 C, and ff and fs 1.32 V 85 C, each with the
kit's matching resistor, capacitor and bipolar corners. Rows at 0.9 V take the corner's process
and temperature.

.. list-table:: Characteristics from the sign-off run
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - Read access, CLK to RDATA
     - 1.08 V
     - 3.42 ns at ss, 2.70 ns at tt and sf, 2.75 ns at fs, 2.20 ns at ff
     - at most 4 ns
     - extracted
   * - Bit errors, write and read both values and a write-through
     - corner's supply
     - 0 at every corner
     - 0
     - extracted
   * - Bit errors, checkerboard, inverse and read-modify-write at 80 MHz
     - 0.9 V
     - 0 at ss, sf, fs and ff, and no value at tt, where the simulation stopped at 170.5 ns
     - 0
     - extracted
   * - Bit errors, every input changing as CLK rises, six cycles with a write-through
     - 0.9 V
     - 0 at every corner
     - 0
     - extracted
   * - Last address bit to RWLE or WWLE, least of the corners
     - corner's supply
     - 219 ps at ff
     - at least 150 ps
     - extracted
   * - Last address bit to RWLE or WWLE over the pattern, least of the corners
     - 0.9 V
     - 458 ps at ff, and no value at tt
     - at least 150 ps
     - extracted
   * - REF fall over a '0' bitline's fall, RWLE to ISO
     - corner's supply
     - 0.451 (sf) to 0.486
     - 0.45 to 0.55
     - extracted
   * - Read margin, mean less 5 sigma, 30 samples, worse stored value
     - 0.9 V
     - 85.0 mV at ff (a stored 0), the lesser of ss and ff
     - at least 20 mV
     - extracted
   * - Read margin of a stored 0 and a stored 1, mean (sigma), 30 samples
     - 0.9 V
     - ss 200.9 (21.1) and 179.1 (8.3) mV, ff 142.6 (11.5) and 143.5 (7.4) mV
     -
     - extracted
   * - Write trip, mean less 5 sigma, 30 samples, worse side
     - 0.9 V
     - 110.6 mV at ss (QB side, mean 183.9 mV, sigma 14.7 mV), 141.4 mV on the Q side
     - at least 100 mV
     - extracted cell
   * - Sense amplifier offset sigma, 30 samples
     - 0.9 V
     - 4.81 mV at tt, 4.20 mV at ss
     - at most 6 mV
     - schematic
   * - Power, a read and a write every cycle at 80 MHz
     - tt 1.2 V 27 C
     - 0.408 mW (VDDA 0.106 mW, VDD 0.302 mW)
     - at most 0.7 mW
     - extracted
   * - Standby current of VDDA, clock stopped (VDD beside it)
     - ff 1.32 V 85 C
     - 1.70 uA (2.00 uA)
     - at most 2 uA
     - extracted

The record of the sign-off run keeps only the least address gap and the range of the REF slope
over the corners, and not the read access at each corner's own supply, so the table gives no
more. Read margin, write trip and sense offset come from thirty fixed-seed mismatch samples. The
read margin is the bitline-to-reference differential as ISO closes less the same sense
amplifier's offset, found in the circuit by a search on the latch's own decision.

Read model
----------

The model (``model/``) predicts each read's differential at the sense instant and its per-bit
error probability from block simulations at the same corner and supply. Each read line obeys
C dV/dt = -I(V) with I(V) from a DC sweep of its stacks and C measured on the line, and the sense
instant follows the replica's fall to the sense inverter's trip. Spreads come from twelve
fixed-seed mismatch instances of each block. The sense amplifier's noise is an estimate from
``.noise`` at its balanced operating point, because ngspice has no periodic noise analysis, and
every error probability uses that estimate.

.. list-table:: Model, each corner's process and temperature (sign-off run)
   :header-rows: 1

   * - Corner
     - Agreement at 0.9 V
     - Margin at 0.9 V, mean less 5 sigma
     - Lowest supply
   * - tt
     - 11.2 %
     - 89.0 mV
     - 0.714 V
   * - ss
     - 7.56 %
     - 91.4 mV
     - 0.814 V
   * - sf
     - 10.49 %
     - 82.9 mV
     - 0.778 V
   * - fs
     - 12.94 %
     - 86.7 mV
     - no value
   * - ff
     - 12.48 %
     - 48.6 mV
     - no value
   * - Limit
     - within 15 %
     - at least 20 mV
     - at most 0.85 V (stretch goal)

The agreement is the difference between the model's differential at ISO and that of a transistor
read in the margin bench's circuit with the corner's models and no mismatch, as a share of the
transistor figure, for the worse stored value. The margin is the model's differential less its
offset, mean less 5 sigma of the worse stored value, with the spreads of the stacks, the
reference row, the sense instant, the offset and the noise estimate. It lies below the margin
bench's at both of that bench's corners (91.4 against about 95.4 mV at ss, from the mean and
sigma above, and 48.6 against 85.0 mV at ff), so the model is pessimistic there. The record of
the sign-off run keeps none of the model's differentials, offset sigmas, error probabilities or
read ends, so they are not given here.

The lowest supply is the lowest at which the error of a bit is at most 1e-9 and the read ends
6 sigma inside the window that the circuit has: the 5 ns high phase plus the timing block's hold
of the release after CLK falls, both from the model's own transient of the timing block at that
corner and supply, with GO from the routed control's clock tree, toggle flop and hold buffer and
RWLE loaded by the read decoder. The read end's sigma comes from the replica pair, the sense
inverter and the delay chain, which are common to the whole macro. The stretch goal of 0.85 V is
met at tt, ss and sf. At fs and ff the model's walk down the supply stopped before it found a
value, with too few points on ISO's rise at 0.6 V at fs and an empty waveform at ff, so those
corners have none (``signoff/pending``).

.. image:: model_sweeps.png

The curves come from ``make model-sweeps`` (``doc/model_sweeps.csv``), committed with commit
ac202aa, before the replica, timing block and decoders were drawn, and not made again since.
They run at tt, each temperature from 1.32 V down to the first supply at which the macro
does not read: 0.6 V at -20 C and 0.5 V at 27 C and 85 C. At 0.6 V and 27 C the model solves but
the transistor read beside it does not, and the file says so.

Layout
------

Every block below the macro is drawn by its own script under ``layout/``, is clean in KLayout
DRC, matches its schematic in LVS, and is extracted in ``signoff/macro.toml``. The macro is not
assembled yet, so HELDA has no GDS, LEF or area of its own.

.. list-table::
   :header-rows: 1

   * - Block
     - Placed
     - Area
     - Extracted wiring
   * - cell
     - 256 times
     - 6.6 by 3.3 um, 21.8 um2
     - 8.2 fF
   * - column (16 cells, precharge, write driver, sense amplifier)
     - 16 times
     - 583.5 um2
     - 185.6 fF
   * - reference column (16 reference rows, REF precharge, MIM pad)
     - once
     - 1,892.4 um2
     - 331.6 fF
   * - replica
     - once
     - 517.4 um2
     - 60.5 fF
   * - timing block
     - once
     - 831.0 um2
     - 160.2 fF
   * - row decoder
     - twice
     - 1,175.8 um2
     - 230.1 fF

The leaves add up to 14,928 um2. The slice below is column 0 beside the reference column.

.. image:: slice_layout.png

Simulating HELDA
----------------

``rtl/helda.sv`` is the behavioural view, with the pins above. It joins the control
(``rtl/helda_ctrl.sv``) and a behavioural model of the macro (``rtl/helda_macro_model.sv``) that
behaves as the transistors do at the control's ports: an access starts only on a GO edge while
CLK is high, a read of the row being written in the same cycle gives X inside the macro (the
control's write-through supplies the word), and the macro's read word starts unknown. Tie VDDA,
VDD and VDDL to 1 and VSS to 0, otherwise RDATA is X. For example, with Icarus Verilog::

   iverilog -g2012 -o sim rtl/helda_macro_model.sv rtl/helda_ctrl.sv rtl/helda.sv your_testbench.sv
   vvp sim

In the behavioural view the read word reaches RDATA 2.5 ns after GO changes, inside the specified
access time.

What is not covered
-------------------

- Every block is drawn, but the macro is not assembled. Columns 1 to 15 are simulated as
  schematics of extracted cells with wire loads taken from the extracted column or estimated
  (REF's band, the wordlines), and the whole macro has no layout, abstract or Liberty view.
- The replica's drawn lines carry less wiring than a data bitline and row (9.2 against 17 fF on
  RBLR, 31 against 46 fF on RWLR), so the sense instant comes earlier than the design intends.
  Every row of the sign-off run that gave a value is met with it.
- The control's timing at 0.9 V is shown by the transistor benches, because the kit has no
  0.9 V Liberty.
- Noise in every error probability is an estimate from ``.noise``.
- Every signed-off bench runs the clock with a 5 ns high phase. The 7.5 ns high phase was run
  once at ss -20 C 0.9 V outside CI (``make long-high`` in the tree of commit 656e51d, before
  the replica, timing block and decoders were drawn), with no bit error.
- Setup was measured only from each input to its own port register. The setup of WEN to the
  write-data register, and of WEN, REN, RADDR and WADDR to the write-through flag, was not
  measured. Setup and hold were measured on one address bit, one data bit, REN, WEN and RST_N at
  tt, ss and ff, not on sf and fs.
- The crossed corners in ``doc/crossed_corners.rst`` hold no pattern, power or leakage run, and
  their cell and sense results come from a pass before the routed control went into the decks.
  They were not run again with the input hold buffers.
