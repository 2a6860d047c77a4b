# HELDA

HELDA is a 16-word by 16-bit register file with one write port and one read port in IHP SG13G2,
built from sg13_lv devices. It is the accumulation buffer of a mutual-capacitance touch-screen
controller's code-division demodulator: every cycle of an 80 MHz clock it reads one partial sum
and writes another, from 1.08 to 1.32 V and -20 to 85 C, and it still works at 0.9 V.

The array keeps the 8T cell with a decoupled read stack. Each read bitline (RBL) is sensed by a
clocked StrongARM latch against a reference line (REF) that is discharged by a column of
half-strength read stacks at exactly half the rate of a data bitline read as 0. A replica
bitline with two full-strength stacks fires the sense amplifiers, so the sense instant tracks the
cell current over process, supply and temperature. The control logic is SystemVerilog,
placed and routed in the kit's standard cells by the stock OpenROAD flow, and simulated as
transistors with the macro.

```
 REN RADDR WEN WADDR WDATA RST_N CLK
   |     |     |    |     |    |    |
 +-v-----v-----v----v-----v----v-+  |     helda_ctrl, VDDL
 | input flops, GO toggle,       |<-+
 | bypass compare, output select |-----> RDATA[15:0]
 +--+------+------+-----+-----^--+
  GO,RE   RA     WA     D     | Q[15:0]
 +--v------v------v-----v-----+----------------------------------+  helda_macro
 | helda_timing: PCHB RWLE WWLE ISO SAE <- helda_replica (RBLR)  |  VDD: periphery
 | helda_rowdec -> RWL[15:0]          helda_rowdec -> WWL[15:0]  |  VDDA: array, REF,
 | 16 x helda_column: 16 cells, precharge, write driver, sense   |  precharge, write
 | helda_refcolumn: 16 rows of 16 half-strength stacks -> REF    |  drivers
 +---------------------------------------------------------------+
```

The design has no feedback amplifier and no self-biased block. The sense amplifier is a clocked
latch and every gate is biased from a rail, so no stability or start-up row applies.

## Results

Every block below the macro is drawn (The drawn blocks). The benches of `signoff/helda.toml`
simulate column 0 with the reference column, the cell, the replica, the timing block and both row
decoders as `signoff` extracts them (capacitance only), the other fifteen columns as schematics of
extracted cells with wire loads taken from the extracted column or estimated, and the control as
the routed netlist of the stock flow with each net's capacitance from its SPEF. The Source column
names the netlist of the block that sets the figure. The table's figures come from one run of
`.ci/run` on a clean clone of commit 5777ea8 with an empty HOME, held to two cores of this
machine (`taskset -c 0,1`), called the sign-off run below. It ended with `SIGNOFF FAIL` for
`signoff/helda.toml`: the pattern deck at tt 0.9 V stopped with ngspice's "Timestep too small"
at 170.5 ns, so `pattern` and `address_gap_pattern` have no value at tt, and `.ci/run` exited 2
before `signoff/macro.toml`. Every other row was met at every corner. Both rows now stand in
`signoff/pending`, with the model's missing stretch value at ff, and no run has been made since.
`signoff run signoff/macro.toml` in the same clone afterwards ended in `SIGNOFF PASS`.

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_typical: bit errors, write and read back both values and a write-through | 0 | 0 | tt 1.2 V | extracted slice, routed control |
| function_corners: the same at each corner's supply | 0 | 0 at all five | every corner | extracted slice, routed control |
| read_access: clock to valid RDATA at 1.08 V | at most 4 ns | 3.42 ns (tt 2.70, sf 2.70, fs 2.75, ff 2.20 ns) | ss -20 C | extracted slice, replica, timing and decoders, routed control |
| pattern: checkerboard, inverse, read-modify-write at 80 MHz, 0.9 V | 0 bits | 0 at ss, ff, sf and fs; no value at tt (simulator stopped at 170.5 ns, pending) | tt | extracted slice, replica, timing and decoders, routed control |
| read_margin_mv: mean less 5 sigma of the margin, 30 samples each | at least 20 mV | 85.0 mV (margin0 at ff: 142.6 mV, sigma 11.5 mV) | ff 85 C 0.9 V | extracted slice, replica, timing and decoder |
| margin0 and margin1 at ss and ff: mean (sigma) | | ss 200.9 (21.1), 179.1 (8.3); ff 142.6 (11.5), 143.5 (7.4) mV | | extracted slice, replica, timing and decoder |
| write_trip_mv: mean less 5 sigma, each side, 30 samples | at least 100 mV | 110.6 mV on the QB side (mean 183.9, sigma 14.7 mV), 141.4 mV on the Q side | ss -20 C 0.9 V | extracted cell |
| power: array and periphery, a read and a write each cycle at 80 MHz | at most 0.7 mW | 0.408 mW (VDDA 0.106, VDD 0.302 mW) | tt 1.2 V 27 C | extracted slice |
| standby_leakage: VDDA, clock stopped, worse of two patterns | at most 2 uA | 1.70 uA (VDD 2.00 uA beside it) | ff 1.32 V 85 C | extracted slice |
| model_agreement: model against the transistor read, worse stored value, 0.9 V | within 15 % | 12.94 % (tt 11.2, ss 7.56, ff 12.48, sf 10.49 %) | fs | model against extracted slice |
| model_vmin (stretch): supply for 1e-9 per bit and a read end 6 sigma inside the high phase plus the held release | at most 0.85 V | 0.814 V at ss, met (tt 0.714, sf 0.778 V); no value at ff and fs, where the model stopped (pending) | ss | model |
| model_margin (project row): the model's margin, mean less 5 sigma, 0.9 V | at least 20 mV | 48.6 mV (tt 89.0, ss 91.4, sf 82.9, fs 86.7 mV) | ff | model |
| logic_bench and logic_reset: failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | RTL in Icarus |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0, at least 0 | 0, 0.036 ns, 0.023 ns (worse of setup and hold, inputs from 0 ns after the edge) | | routed control, stock flow |
| address_gap (project row): last address bit to RWLE or WWLE | at least 150 ps | 219 ps (at 0.9 V: 458 ps at ff, no value at tt) | ff |
| edge_inputs (project row): bit errors with every input changing as CLK rises, 0.9 V | 0 bits | 0 at all five | every corner | extracted slice, routed control |
| leakage_start (project row): cells of the leakage deck off their written value at its start check | 0 | 0 | ff 1.32 V 85 C | extracted slice | schematic timing and decoders, routed control |
| reference_slope (project row): REF fall over a '0' bitline's, whole macro | 0.45 to 0.55 | 0.451 to 0.486 | sf | extracted slice, estimated REF band |
| reference_slope (`signoff/macro.toml`): the same on the slice alone, `benches/slice.sp` | 0.45 to 0.55 | 0.488 (ss), 0.507 (tt), 0.526 (ff) | ff | extracted slice |
| sense_offset_sigma (project row), 30 samples at 0.9 V | at most 6 mV | 4.81 mV (ss: 4.20 mV) | tt | schematic amplifier |

The routed control's clock tree and the hold buffer on GO put RWLE about 2.25 ns after CLK at
ss -20 C 0.9 V, so SAE rises near the end of the 5 ns high phase. The timing block therefore
holds the lines released, and SAE high, until about 2.0 ns after CLK falls at ss 0.9 V and
0.8 ns at ff 85 C 1.32 V, and the latches resolve before the precharge starts. The model reads
the same window from its own transient of the timing block, with GO from the routed control's
clock path, and in the run of commit 2071e15 its vmin at ss was bound by that read end
(`doc/design_notes.rst`).

Every input may change at the rising edge of CLK. The control's SDC gives every input a minimum
delay of 0, so the stock flow puts hold buffers on the input paths against the clock tree, and
the edge bench, whose inputs all change as CLK rises, reads every bit right at 0.9 V at every
corner. With the earlier control, which assumed inputs 1 ns after the edge, the same deck read
48 of its 64 bits wrong at tt 0.9 V. The measured setup and hold times are under Pins.

The margin bench holds the timing, replica, read decoder, the extracted slice and fifteen dummy
bitlines, each with its own sense amplifier on REF. The margin is RBL minus REF as ISO crosses
VDD/2, less the offset of the same amplifier, found by false position on its latch's imbalance
with both lines driven from sources. Over the thirty samples of the sign-off run of commit
a7f33fd (extracted slice, schematic replica, timing and decoder) that in-situ offset had a mean
of +1.50 mV and a sigma of 4.59 mV at ss, and +2.45 mV and 5.62 mV at ff
(`doc/design_notes.rst`). The model's agreement, margin and lowest supply at each corner are in
`doc/datasheet.rst`, and its error probabilities use a noise sigma that is an estimate from
`.noise`.

The routed control is what ran: in the run folder of the access bench at tt of the sign-off run,
`cells.spice` holds `helda_ctrl` with the clock tree `clknet_0_CLK`, its hold buffers and 242
`cparasitic` wire loads, and `helda_slice` as one flat
subcircuit of 451 devices (`xtop.xmac.xs0.xcol_xc0_q` names a cell of column 0).

### The drawn blocks

Every block below the macro is drawn by its own gdstk script and judged alone in
`signoff/macro.toml`: DRC clean in the kit's KLayout deck, LVS matched to its schematic, and
extracted (capacitance only). The macro itself is not assembled yet, so it has no area, GDS or
LEF of its own (`signoff/pending`). The figures are from `signoff run signoff/macro.toml` in the clean clone of commit 5777ea8 after its `.ci/run` (SIGNOFF PASS).

| Block | Placed | Size | Area | Extracted wiring | Budget |
|---|---|---|---|---|---|
| helda_cell | 256 times | 6.6 by 3.3 um | 21.8 um2 | 8.2 fF | |
| helda_column (16 cells, precharge, write driver, sense amplifier) | 16 times | 6.6 um wide | 583.5 um2 | 185.6 fF | 8,700 um2 for sixteen, 9,336 drawn |
| helda_refcolumn (16 reference rows, REF precharge, 12 by 12 um MIM pad) | once | 22.8 um wide | 1,892.4 um2 | 331.6 fF | 1,900 um2 |
| helda_slice (column 0 beside the reference column, for the REF slope) | not in the macro | | 2,467.5 um2 | 517.6 fF | |
| helda_replica (16 read stacks of the cell, two conducting) | once | 10.4 um wide | 517.4 um2 | 60.5 fF | 550 um2 |
| helda_timing | once | 27.5 by 30 um | 831.0 um2 | 160.2 fF | 400 um2, missed |
| helda_rowdec | twice | 14.2 um wide | 1,175.8 um2 | 230.1 fF | 2,500 um2 for two, 2,352 drawn |

The leaves add up to 14,928 um2 against the 14,000 um2 aim and the 16,000 um2 limit for the macro
without its control. The timing block is wider than the replica above it, so the macro's outline
will hold about 900 um2 more than its leaves unless the timing block is narrowed.

| Block row in `signoff/macro.toml` | Window | tt | ss | ff |
|---|---|---|---|---|
| reference_slope: REF slope over a '0' bitline's, slice extracted | 0.45 to 0.55 | 0.507 | 0.488 | 0.526 |
| replica_delay: RWLR to the replica inverter's trip | 180 to 650 ps | 329 ps | 513 ps | 245 ps |
| sense_enable_delay: trip to SAE, sixteen columns' load | 120 to 450 ps | 229 ps | 355 ps | 166 ps |
| wordline_enable_delay: GO to RWLE | 110 to 420 ps | 209 ps | 327 ps | 154 ps |
| decoder_delay: EN to a wordline loaded as a data row | 80 to 300 ps | 148 ps | 223 ps | 111 ps |

The drawn slice is column 0 beside the reference column, as its picture shows.

![Slice layout](doc/slice_layout.png)

The crossed corners (slow and hot, fast and cold, fast and hot at 0.9 V, passives against
transistors) are run outside CI by `make crossed` and written to `doc/crossed_corners.rst`. The
timing, margin and access blocks there were run again on the circuits of commit a7f33fd, with
the routed control and the held release. The cell and sense blocks, which hold neither, come
from an earlier pass. No block failed. The least headroom was the address gap at ff -20 C 1.32 V
(220 ps against 150 ps, timing bench, schematic timing with the routed control) and the write
trip at ss with best-case passives at 0.9 V (134 mV against 100 mV, ten samples, extracted cell),
and at ss with best-case passives at 0.9 V SAE rose 4.81 ns after CLK (timing bench).

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
`signoff/pending` with their reasons. CI prints that list.

## Setting up and running

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice 45, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` by default),
Icarus Verilog, KLayout, Magic and netgen, Python 3.11, and `signoff`, the project's sign-off
tool. `make` and `make check` install the Python packages of `requirements.txt` first. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | takes the control through the stock flow, draws the leaves, writes the bench decks and runs the whole-macro access bench at tt, reporting each of its two runs as it finishes |
| `make check` | builds everything from source, runs pytest, then `signoff run` on every configuration in `signoff/`, 162.5 CPU-minutes and 82 minutes on two cores in the sign-off run, which stopped after `signoff/helda.toml` (Simulation cost) |
| `make ctrl` | runs the stock OpenROAD flow on `rtl/helda_ctrl.sv` into `build/flow` and writes the routed control with its wire capacitance to `build/ctrl/helda_ctrl.sp`, about 2 CPU-minutes |
| `make model-sweeps` | runs the model at tt at -20, 27 and 85 C, each from 1.32 V down to the first supply that does not read, outside CI, and writes `doc/model_sweeps.csv` and its plot, about 12 CPU-minutes |
| `make pin-timing` | measures setup and hold of the inputs on the routed control at tt, ss and ff, each at 0.9 V and its own supply, outside CI, and writes `doc/pin_timing.rst`, about 21 CPU-minutes |
| `make long-high` | runs the pattern at ss -20 C 0.9 V with a 7.5 ns high phase, the longest that the pin table allows at 80 MHz, outside CI, about 20 CPU-minutes |
| `make crossed` | runs the crossed corners outside CI and writes `doc/crossed_corners.rst`, about an hour of CPU |
| `make layout` | draws every leaf (cell, column, reference column, slice, replica, timing block, row decoder) into `build/layout` |
| `make nodesets` | solves each deck's operating point again from the last sign-off run or `signoff sim` and rewrites the decks, after a netlist change |
| `make tables` | remakes the gm/ID, leakage, read stack and delay tables in `tables/` from ngspice sweeps |
| `make benches` | remakes the generated decks and schedules in `benches/` |

While you design, run one bench at one corner, for example
`signoff sim signoff/helda.toml access --corner tt`. To simulate HELDA in your own logic
testbench, compile `rtl/helda_macro_model.sv`, `rtl/helda_ctrl.sv` and `rtl/helda.sv` with it
(`doc/datasheet.rst`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, rising edge, high phase and low phase each at least 5 ns, so 5 to 7.5 ns high at 80 MHz |
| RST_N | in | asynchronous reset of the control, active low, asserted only while CLK is low, because a reset in the high phase moves the write address and data under an open write wordline |
| REN, RADDR[3:0] | in | read enable and address, sampled at the rising edge |
| WEN, WADDR[3:0], WDATA[15:0] | in | write enable, address and data, sampled at the rising edge |
| RDATA[15:0] | out | read data, valid from the access time after the edge of a read cycle until the next rising edge, 0 after reset until the first read |
| VDDA | supply | array cells, reference column, bitline precharge and write drivers |
| VDD | supply | decoders, timing, replica column and sense amplifiers |
| VDDL | supply | control logic |
| VSS | ground | common |

Every input may change at the rising edge of CLK itself, as a chip's own flops on the same clock
change it. Launch every input from flops on the rising edge of CLK. The control's flow signs off
inputs that settle within 2.5 ns after that edge at the kit's slow and fast Liberty corners
(1.08 V 125 C and 1.32 V -40 C).

The setup and hold times below are measured at the pins on the routed control's transistors with
its wire capacitance (`make pin-timing`, `doc/pin_timing.rst`), each the worst of tt, ss and ff
and of the input's rising and falling edge. A negative hold time means that the input may change
that long before the edge. For RST_N they are recovery and removal. These setup times hold from
each input to its own port register only. WEN also loads the write-data register and, with REN,
RADDR and WADDR, sets the write-through flag, through longer paths whose setup was not measured.
A WEN that changes as late as its figure below allows can therefore leave the previous word in
the write-data register, so the cycle writes that word and a write-through read is wrong. WADDR
and the other address and data bits were not measured.

| Input, seen at its own port register | Setup, 1.08 to 1.32 V | Hold, 1.08 to 1.32 V | Setup, 0.9 V | Hold, 0.9 V |
|---|---|---|---|---|
| RADDR0 | 256 ps | -86 ps | 566 ps | -211 ps |
| WDATA0 (WEN high) | 236 ps | -86 ps | 576 ps | -236 ps |
| REN | 246 ps | -81 ps | 541 ps | -156 ps |
| WEN | 237 ps | -76 ps | 487 ps | -166 ps |
| RST_N release | 593 ps | -64 ps | 1133 ps | -150 ps |

A read of an address that is written in the same cycle returns the new word (write-through).
RDATA is not held across cycles without a read. In such a cycle it shows the last word read or,
after a write-through, the latest write data, and never the array's discarded read of the row
that was being written.

## Files

| Path | Content |
|---|---|
| `spice/` | one subcircuit a file, each size with its reason; `helda_top.sp` joins the control and the macro, and `helda_macro.sp` and `helda_column_wires.sp` hold the wire loads that stand in for the assembly until the macro is extracted |
| `layout/` | one gdstk script a block: `column.py` (with `sense.py`), `refcolumn.py`, `replica.py`, `timing.py`, `rowdec.py`, and `slice.py`, which places a column beside the reference column; `devices.py` holds the kit's layers, rules and device primitives, `cell.py` the cell, and `plot.py` makes `doc/slice_layout.png` |
| `rtl/` | the control `helda_ctrl.sv`, the macro's behavioural model `helda_macro_model.sv`, and `helda.sv`, the behavioural view with the pins of HELDA |
| `flow/`, `scripts/flow_ctrl.sh` | the stock flow's `config.mk`, SDC and corner report for the control; `scripts/flow_ctrl.tcl` and `helda/ctrl_spice.py` turn the routed netlist and its SPEF into `build/ctrl/helda_ctrl.sp` |
| `benches/` | ngspice decks, their schedules and operating point guesses, and the control's Icarus testbenches in `benches/logic/`; `helda/benchgen.py` writes the whole-macro and margin decks, `helda/nodesets.py` the `.nodeset` files, and `doc/benches.rst` describes them |
| `helda/measure.py` | measurement of the generated decks and of `wtrip.sp`, run by `signoff` after each simulation |
| `model/` | the read model and its command bench (`python3 -m model`), and the sweeps of `make model-sweeps` |
| `helda/logic.py`, `helda/flow_report.py` | the command benches of the control's testbenches and of the flow's reports |
| `helda/progress.py`, `helda/cost.py`, `helda/plots.py` | progress of a run, the cost table below from the run logs, and the datasheet's plots |
| `crossed/`, `helda/crossed.py` | the crossed corners' configuration, results and page, and `long_high.toml` for `make long-high` |
| `pins/`, `helda/pintiming.py` | the pin timing deck, its configuration and results, and the runner of `make pin-timing` |
| `tables/` | device tables generated by `helda/tables.py` |
| `signoff/` | `helda.toml` (the whole register file) and `macro.toml` (every drawn block on its own) with their locked limits, the locked `slice.limits.toml` of the retired slice configuration, and `pending` |
| `tests/` | pytest, its cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review findings, design notes, benches, crossed corners, model sweeps and plots |

The planted faults are patches that `signoff` applies to a copy of the project, each a slip that
a designer could make.

| Fault | Configuration | Must fail |
|---|---|---|
| the sense amplifier's input pair at a quarter of its width | `helda.toml` | `sense_offset_sigma` |
| the reference row's stacks at full strength in the netlist that the model simulates | `helda.toml` | `model_margin` |
| the write-through flag loaded in every cycle instead of in read cycles only | `helda.toml` | `logic_bench` |
| the leakage deck without its initial conditions and its guesses on the storage nodes | `helda.toml` | `leakage_start` |
| the sense amplifier's tail device drawn without drain contacts | `macro.toml` | LVS of `helda_slice` and `helda_column` |

In the sign-off run all four faults of `signoff/helda.toml` were caught, and the layout fault
failed LVS. The leakage deck pauses at 0.5 ns and counts the cells that have not held their
written value, so the copy without initial conditions reads 512 such cells and fails
`leakage_start` by its figure, where it used to stop with a simulator error.

## Simulation cost

The whole macro with its routed control holds about 5,050 transistors (1,930 in the control, of
which 348 are the 87 hold buffers on the input paths). The sign-off run, `.ci/run` of commit
5777ea8 on a clean clone with an empty HOME, held to two cores (`taskset -c 0,1`) of an
eight-core machine, took 162.5 CPU-minutes (161.5 user and 1.0 system, from `/usr/bin/time`
over `.ci/run`) and 82.1 minutes of wall time. It stopped after `signoff/helda.toml`, so
`signoff/macro.toml` (about 1 CPU-minute afterwards) is not in that total, and its pattern run
at tt stopped at 170.5 of 455 ns, so a whole run would take about 10 CPU-minutes more, near 174.
Other work ran on the machine's other cores during it. The table is written by `python3 -m
helda.cost build/signoff` from that run's logs and the later run of `signoff/macro.toml`: each
row sums the last "Total elapsed time" that ngspice printed in each log of the bench.

| Configuration | Bench | Runs | CPU-minutes | CPU-seconds a run |
|---|---|---|---|---|
| helda | pattern (tt stopped at 170.5 ns) | 5 | 66.2 | 794.6 |
| helda | access | 10 | 37.4 | 224.5 |
| helda | margin | 60 | 25.3 | 25.3 |
| helda | edge | 5 | 12.1 | 144.7 |
| helda | model | 10 | 7.4 | 44.1 |
| helda | power | 1 | 4.4 | 261.5 |
| helda | faults/model_reference_strength/run/model | 5 | 2.2 | 26.0 |
| helda | sense | 60 | 1.3 | 1.3 |
| helda | leakage | 1 | 1.3 | 77.1 |
| helda | faults/sense_input_pair/run/sense | 60 | 1.2 | 1.2 |
| helda | faults/leakage_no_initial_conditions/run/leakage | 1 | 0.6 | 38.5 |
| macro | slice | 3 | 0.2 | 4.0 |
| macro | timer | 2 | 0.2 | 5.4 |
| helda | wtrip | 30 | 0.2 | 0.3 |
| all | | 253 | 159.8 | |

The rest of the 162.5 CPU-minutes is the flow, synthesis, the layout, pytest, Icarus, the measurements
and `signoff` itself. The access bench runs its deck twice at ss and sf, once at the corner's
own supply and once for the 1.08 V rows, and the two runs are the same deck (about 7
CPU-minutes). The same machine is not equally fast on every day: the run of commit dd83065 took
285.8 CPU-minutes on eight cores, and on a host that slow a two-core run would pass CI's 120
minutes.

## Status

Every block is in transistors, the control is placed and routed by the stock flow and simulated
as its routed netlist, and every block below the macro is drawn, DRC clean, LVS matched and
extracted, each with its own row in `signoff/macro.toml`, which ends in `SIGNOFF PASS`. The
whole-register-file benches simulate the slice, the replica, the timing block and both decoders
extracted. In the sign-off run of 5777ea8 every binding row was met at every corner but the
pattern at tt 0.9 V, whose simulation stopped with a timestep error and gave no value, so
`signoff/helda.toml` ended in `SIGNOFF FAIL` and `.ci/run` exited 2. That row, its address gap,
the model's missing vmin at ff and fs, the unassembled macro with its LEF and the misses of the
drawn leaves stand in `signoff/pending`. With those rows listed the configuration should end in
`SIGNOFF OPEN`, but no run has confirmed it.

The stretch row `model_vmin` reads 0.814 V at ss, below its 0.85 V. The datasheet is
`doc/datasheet.rst`.
