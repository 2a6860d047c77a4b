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
Unless a row says otherwise, the figures come from ``.ci/run`` of commit 2071e15 on a clean
clone, held to two cores of one machine, called the sign-off run here. In that run column 0 with
the reference column and the cell were simulated from their extracted layouts, the other fifteen
columns, the replica, decoders and timing from their schematics with extracted or estimated wire
loads, and the control from its routed netlist with each net's capacitance. The later run of
commit 5777ea8 simulates the replica, the timing block and both decoders extracted as well. Its
figures are in the README's results (read access at ss 1.08 V 3.42 ns, read margin 85.0 mV at
ff 0.9 V), and its pattern at tt 0.9 V gave no value. This datasheet's tables are not yet
renewed from it, except the layout.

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
drive HELDA directly. The control's flow repairs hold on every input path against its clock tree,
and the table gives the setup and hold times at the pins, measured on the routed control's
transistors with 200 ohm sources and 50 ps edges (``make pin-timing``, ``doc/pin_timing.rst``).
Each figure is the worst of tt, ss and ff and of the input's rising and falling edge. A negative
hold time means that the input may change that long before the edge. The other address and data
bits go through the same flop cells and repair and were not measured alone.

.. list-table:: Input timing at the pins
   :header-rows: 1

   * - Input
     - Setup, 1.08 to 1.32 V
     - Hold, 1.08 to 1.32 V
     - Setup, 0.9 V
     - Hold, 0.9 V
   * - RADDR0
     - 281 ps
     - -96 ps
     - 571 ps
     - -226 ps
   * - WDATA0
     - 326 ps
     - -116 ps
     - 616 ps
     - -231 ps
   * - REN
     - 276 ps
     - -86 ps
     - 596 ps
     - -186 ps
   * - WEN
     - 257 ps
     - -82 ps
     - 522 ps
     - -187 ps
   * - RST_N release (recovery, removal)
     - 608 ps
     - -64 ps
     - 1175 ps
     - -162 ps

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
1.32 V), so the sense amplifiers resolve before the precharge starts, and RDATA is valid 7.3 ns
after the rising edge. The hold times come from copies of the pattern deck at ss and of the
access deck at ff (extracted slice, routed control) and are given in the design notes, and the
7.3 ns from the sign-off run's pattern at ss 0.9 V (extracted).

The precharge takes what is left of the low phase after the held release, so the low phase must
be at least 5 ns, and at 80 MHz the high phase may be 5 to 7.5 ns. The pattern at ss -20 C
0.9 V with a 7.5 ns high phase read every bit right, with RDATA valid 7.26 ns after the edge
(``make long-high``, extracted slice, routed control, outside CI).

A read of the address that is written in the same cycle returns the new word (write-through).
RDATA is not held across cycles without a read. In such a cycle it shows the last word read or,
after a write-through, the latest write data, and never the array's discarded read of the row
that was being written. A read-modify-write of one word reads it in cycle n and writes it back in
cycle n+1.

.. image:: read_cycle.png

The picture shows the read of a stored 0 at tt 1.2 V 27 C from the sign-off run's access bench
(extracted slice): RWLE opens the wordline, ISO closes the sense amplifiers' inputs once the
replica bitline trips, REF falls at about half the rate of RBL, and the lines are precharged
about 0.8 ns after CLK falls.

Electrical characteristics
--------------------------

The corners are tt 1.2 V 27 C, ss and sf 1.08 V -20 C, and ff and fs 1.32 V 85 C, each with the
kit's matching resistor, capacitor and bipolar corners. Rows at 0.9 V take the corner's process
and temperature.

.. list-table:: Characteristics from the sign-off run
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss
     - sf
     - fs
     - ff
     - Limit
     - Source
   * - Read access, CLK to RDATA
     - 1.08 V
     - 2.96 ns
     - 3.78 ns
     - 2.96 ns
     - 2.98 ns
     - 2.36 ns
     - at most 4 ns
     - extracted
   * - Read access, CLK to RDATA
     - corner's supply
     - 2.32 ns
     - 3.78 ns
     - 2.96 ns
     - 2.02 ns
     - 1.67 ns
     -
     - extracted
   * - Bit errors, write and read both values and a write-through
     - corner's supply
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Bit errors, checkerboard, inverse and read-modify-write at 80 MHz
     - 0.9 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Bit errors, every input changing as CLK rises, six cycles with a write-through
     - 0.9 V
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Last address bit to RWLE or WWLE
     - corner's supply
     - 323 ps
     - 513 ps
     - 405 ps
     - 282 ps
     - 233 ps
     - at least 150 ps
     - schematic
   * - REF fall over a '0' bitline's fall
     - corner's supply
     - 0.468
     - 0.454
     - 0.455
     - 0.479
     - 0.469
     - 0.45 to 0.55
     - extracted
   * - Read margin, mean less 5 sigma, 30 samples
     - 0.9 V
     -
     - 160.1 mV
     -
     -
     - 109.7 mV
     - at least 20 mV
     - extracted
   * - Write trip, mean less 5 sigma, 30 samples, worse side
     - 0.9 V
     -
     - 110.6 mV
     -
     -
     -
     - at least 100 mV
     - extracted cell
   * - Sense amplifier offset sigma, 30 samples
     - 0.9 V
     - 4.81 mV
     - 4.20 mV
     -
     -
     -
     - at most 6 mV
     - schematic
   * - Power, a read and a write every cycle at 80 MHz
     - 1.2 V, 27 C
     - 0.404 mW
     -
     -
     -
     -
     - at most 0.7 mW
     - extracted
   * - Standby current of VDDA, clock stopped (VDD beside it)
     - 1.32 V, 85 C
     -
     -
     -
     -
     - 1.70 uA (1.83 uA)
     - at most 2 uA
     - extracted

Read margin, write trip and sense offset come from thirty fixed-seed mismatch samples. The read
margin is the bitline-to-reference differential as ISO closes less the same sense amplifier's
offset, found in the circuit by a search on the latch's own decision.

Read model
----------

The model (``model/``) predicts each read's differential at the sense instant and its per-bit
error probability from block simulations at the same corner and supply. Each read line obeys
C dV/dt = -I(V) with I(V) from a DC sweep of its stacks and C measured on the line, and the sense
instant follows the replica's fall to the sense inverter's trip. Spreads come from twelve
fixed-seed mismatch instances of each block. The sense amplifier's noise is an estimate from
``.noise`` at its balanced operating point, because ngspice has no periodic noise analysis, and
every error probability below uses that estimate.

.. list-table:: Model at 0.9 V, each corner's process and temperature (sign-off run)
   :header-rows: 1

   * - Corner
     - dV0, model (transistors)
     - dV1, model (transistors)
     - Agreement
     - Offset sigma
     - Margin, mean less 5 sigma
     - Error of a stored 0
     - Read end
   * - tt
     - 207.4 mV (225.6)
     - 217.0 mV (208.4)
     - 8.10 %
     - 3.49 mV
     - 121.7 mV
     - 2.4e-34
     - 3.33 ns
   * - ss
     - 273.1 mV (293.6)
     - 248.2 mV (239.5)
     - 6.99 %
     - 3.15 mV
     - 138.4 mV
     - 1.4e-24
     - 4.89 ns
   * - sf
     - 217.2 mV (234.2)
     - 216.9 mV (206.3)
     - 7.27 %
     - 3.11 mV
     - 116.1 mV
     - 2.0e-27
     - 3.51 ns
   * - fs
     - 191.6 mV (209.5)
     - 212.9 mV (205.1)
     - 8.53 %
     - 4.22 mV
     - 120.6 mV
     - 2.7e-42
     - 3.22 ns
   * - ff
     - 159.1 mV (176.1)
     - 180.9 mV (172.2)
     - 9.66 %
     - 8.75 mV
     - 92.0 mV
     - 1.6e-32
     - 2.46 ns

dV0 and dV1 are the differentials at ISO for a stored 0 and 1, the transistor figures from the
margin bench's circuit without mismatch. The error of a stored 1 is far smaller at every corner.
The noise sigma in these errors is an estimate, 0.04 to 0.07 mV. The read end is the sense
instant, the latch's resolution at the margin of a 6-sigma bit and the SR latch, from the clock
edge.

The read must also end 6 sigma inside the window that the circuit has: the 5 ns high phase plus
the timing block's hold of the release after CLK falls, both from the model's own transient of
the timing block at that corner and supply, with GO from the routed control's clock tree, toggle
flop and hold buffer and RWLE loaded by the read decoder. The read end's sigma comes from the
replica pair, the sense inverter and the delay chain, which are common to the whole macro. At
0.9 V the window is 6.38 ns (ff) to 6.95 ns (ss), and at ss the read ends 5.92 ns after the
edge. The lowest supply where both the error (at most 1e-9) and that timing hold is 0.772 V at
tt, 0.876 V at ss, 0.798 V at sf, 0.733 V at fs and 0.650 V at ff, each bound by the read end.
The stretch goal of 0.85 V is missed at ss.

.. image:: model_sweeps.png

The curves come from ``make model-sweeps`` (``doc/model_sweeps.csv``) at tt, each temperature
from 1.32 V down to the first supply at which the macro does not read: 0.6 V at -20 C and 0.5 V
at 27 C and 85 C. At 0.6 V and 27 C the model solves but the transistor read beside it does not,
and the file says so. Over the thirty-sample runs the model's offset sigma is below the in-situ
offset's at ss (3.2 against 4.6 mV) and above it at ff (8.7 against 5.6 mV). At ss the
differential sets the margin's sigma (about 27 mV), so the model's margin there is about 1 mV
optimistic, and at ff its margins are pessimistic.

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
  Every row below is met with it.
- The control's timing at 0.9 V is shown by the transistor benches, because the kit has no
  0.9 V Liberty.
- Noise in every error probability is an estimate from ``.noise``.
- Every signed-off bench runs the clock with a 5 ns high phase. The 7.5 ns high phase was run
  once at ss -20 C 0.9 V outside CI (``make long-high``), with no bit error.
- Setup and hold were measured on one address bit, one data bit, REN, WEN and RST_N at tt, ss
  and ff, not on sf and fs.
- The crossed corners in ``doc/crossed_corners.rst`` hold no pattern, power or leakage run, and
  their cell and sense results come from a pass before the routed control went into the decks.
  They were not run again with the input hold buffers.
