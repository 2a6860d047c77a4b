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

Column 0 with the reference column (`helda_slice`) and the cell (`helda_cell`) are drawn by
`layout/slice.py`. Every bench that holds them simulates their netlists as `signoff` extracts
them (capacitance only), with the other fifteen columns, the replica, the decoders and the timing
as schematics whose wire loads are taken from the extracted column, and the control as the
routed netlist of the stock flow with each net's capacitance from its SPEF. The Source column
names the netlist of the block that sets the figure. All figures come from one run of `.ci/run`
on a clean clone of commit dd83065 on all eight cores of this machine (41.7 minutes), whose
circuits, benches and model are those of this version (the commits after it change only
documents, comments and the plot script, and `signoff/pending`). `signoff/helda.toml` ended in
`SIGNOFF FAIL` in that run, because the pattern at ss 0.9 V failed and was not yet in
`signoff/pending`; it now stands there, so the same results read `SIGNOFF OPEN`.
`signoff/slice.toml` ended in `SIGNOFF PASS` (run separately on the same clone after the first
configuration stopped the loop).

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_typical: bit errors, write and read back both values and a write-through | 0 | 0 | tt 1.2 V | extracted slice, routed control |
| function_corners: the same at each corner's supply | 0 | 0 at all five | every corner | extracted slice, routed control |
| read_access: clock to valid RDATA at 1.08 V | at most 4 ns | 3.87 ns (tt 3.02, sf 3.03, fs 3.06, ff 2.41 ns) | ss -20 C | extracted slice, routed control |
| pattern: checkerboard, inverse, read-modify-write at 80 MHz, 0.9 V | 0 bits | 0 at tt, sf, fs and ff; fails at ss (below) | ss -20 C | extracted slice, routed control |
| read_margin_mv: mean less 5 sigma of the margin, 30 samples each | at least 20 mV | 100.1 mV (margin0 at ff: 176.0 mV, sigma 15.2 mV) | ff 85 C 0.9 V | extracted slice |
| margin0 and margin1 at ss, margin1 at ff: mean (sigma), mean less 5 sigma | | 291.7 (32.1), 131.3; 237.6 (9.2), 191.4; 171.3 (5.5), 144.0 mV | | extracted slice |
| write_trip_mv: mean less 5 sigma, each side, 30 samples | at least 100 mV | 110.6 mV on the QB side (mean 183.9, sigma 14.7 mV), 141.4 mV on the Q side | ss -20 C 0.9 V | extracted cell |
| power: array and periphery, a read and a write each cycle at 80 MHz | at most 0.7 mW | 0.386 mW (VDDA 0.109, VDD 0.277 mW) | tt 1.2 V 27 C | extracted slice |
| standby_leakage: VDDA, clock stopped, worse of two patterns | at most 2 uA | 1.70 uA (VDD 1.78 uA beside it) | ff 1.32 V 85 C | extracted slice |
| model_agreement: model against the transistor read, worse stored value, 0.9 V | within 15 % | 9.31 % (tt 7.75, ss 6.71, sf 8.27, fs 8.52 %) | ff | model against extracted slice |
| model_vmin (stretch): supply for 1e-9 per bit and a read end 6 sigma inside the high phase | at most 0.85 V | 0.919 V at ss, bound by timing (tt 0.818, sf 0.846 V; ff and fs at or below 0.80 V, the grid's floor) | ss | model |
| model_margin (project row): the model's margin, mean less 5 sigma, 0.9 V | at least 20 mV | 93.7 mV (tt 121.6, ss 138.1, sf 115.9, fs 121.8 mV) | ff | model |
| logic_bench and logic_reset: failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | RTL in Icarus |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0, at least 0 | 0, 0.039 ns, 0.045 ns (worse of setup and hold) | | routed control, stock flow |
| address_gap (project row): last address bit to RWLE or WWLE | at least 150 ps | 280 ps (at 0.9 V: 591 ps, no value at ss) | ff | schematic timing and decoders, routed control |
| reference_slope (project row): REF fall over a '0' bitline's, whole macro | 0.45 to 0.55 | 0.458 to 0.484 | ss | extracted slice |
| reference_slope (slice row): the same on the slice alone, `benches/slice.sp` | 0.45 to 0.55 | 0.479 (ss), 0.499 (tt), 0.517 (ff) | ff | extracted slice |
| sense_offset_sigma (project row), 30 samples at 0.9 V | at most 6 mV | 4.81 mV (ss: 4.20 mV) | tt | schematic amplifier |

The pattern at ss -20 C 0.9 V fails since the routed control went into the decks. Its clock
tree and one hold buffer on GO put RWLE 2.5 ns after CLK, and SAE fires 5.15 ns after CLK,
after the 5 ns high phase has ended, so from the second read on every word reads ffff. The
other corners fire SAE 2.58 to 3.75 ns after CLK. The model saw the same limit: its read end at
ss 0.9 V is 5.07 ns, and its vmin at ss (0.919 V) is bound by timing. The row stands in
`signoff/pending` with the cause and the candidate fixes in `doc/design_notes.rst`.

The margin bench holds the timing, replica, read decoder, the extracted slice and fifteen dummy
bitlines, each with its own sense amplifier on REF. The margin is RBL minus REF as ISO crosses
VDD/2, less the offset of the same amplifier, found by false position on its latch's imbalance
with both lines driven from sources. Over the thirty samples that in-situ offset has a mean of
+0.45 mV and a sigma of 3.17 mV at ss, and +0.66 mV and 4.15 mV at ff (`doc/design_notes.rst`).
The model's own figures at 0.9 V, each from its block simulations at that corner, are in
`doc/datasheet.rst`, and every error probability in them uses a noise sigma that is an estimate
from `.noise`.

The routed control is what ran: in the run folder of the access bench at tt of that run,
`cells.spice` holds `helda_ctrl` with the clock tree `clknet_0_CLK` (one root and eight leaf
`sg13g2_buf_4`) and 159 `cparasitic` wire loads, and `helda_slice` as one flat subcircuit of
451 devices (`xtop.xmac.xs0.xcol_xc0_q` names a cell of column 0).

### The drawn slice

| Item | Value |
|---|---|
| cell | 6.6 by 3.3 um, 21.78 um2, DRC clean and LVS matched on its own |
| slice | 29.6 by 82.6 um, 2,445 um2, 494 fF of extracted wiring, DRC clean and LVS matched |
| sense amplifier, precharge and write driver | under column 0, at its 6.6 um pitch |
| RBL | 17.1 fF of wiring, between the VDDA and VSS tracks (0.015 fF to WBL) |
| REF | 79.6 fF of wiring in the slice, with a 12 by 12 um MIM pad |

![Slice layout](doc/slice_layout.png)

The crossed corners (slow and hot, fast and cold, fast and hot at 0.9 V, passives against
transistors) are run outside CI by `make crossed` and written to `doc/crossed_corners.rst`. They
were run before the routed control and the false-position search went into the decks, and were
not run again. No block failed there. The least headroom was the address gap at ff -20 C 1.32 V (230 ps against
150 ps) and the write trip at ss with best-case passives at 0.9 V (134 mV against 100 mV, ten
samples).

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
| `make` | takes the control through the stock flow, draws the slice, writes the bench decks and runs the whole-macro access bench at tt, reporting each of its two runs as it finishes |
| `make check` | builds everything from source, runs pytest, then `signoff run` on every configuration in `signoff/`, 286 CPU-minutes on eight loaded cores in the last run (Simulation cost) |
| `make ctrl` | runs the stock OpenROAD flow on `rtl/helda_ctrl.sv` into `build/flow` and writes the routed control with its wire capacitance to `build/ctrl/helda_ctrl.sp`, about 2 CPU-minutes |
| `make model-sweeps` | runs the model at tt over supply and temperature outside CI and writes `doc/model_sweeps.csv`, about 15 CPU-minutes |
| `make crossed` | runs the crossed corners outside CI and writes `doc/crossed_corners.rst`, about an hour of CPU |
| `make layout` | draws the slice and the cell into `build/layout` |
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
| CLK | in | clock, rising edge, high phase at least 5 ns |
| RST_N | in | asynchronous reset of the control, active low, asserted only while CLK is low, because a reset in the high phase moves the write address and data under an open write wordline |
| REN, RADDR[3:0] | in | read enable and address, sampled at the rising edge |
| WEN, WADDR[3:0], WDATA[15:0] | in | write enable, address and data, sampled at the rising edge |
| RDATA[15:0] | out | read data, valid from the access time after the edge of a read cycle until the next rising edge, 0 after reset until the first read |
| VDDA | supply | array cells, reference column, bitline precharge and write drivers |
| VDD | supply | decoders, timing, replica column and sense amplifiers |
| VDDL | supply | control logic |
| VSS | ground | common |

A read of an address that is written in the same cycle returns the new word (write-through).
RDATA is not held across cycles without a read. In such a cycle it shows the last word read or,
after a write-through, the latest write data, and never the array's discarded read of the row
that was being written.

## Files

| Path | Content |
|---|---|
| `spice/` | one subcircuit a file, each size with its reason; `helda_top.sp` joins the control and the macro, and `helda_column_wires.sp` holds the wire loads of the undrawn columns |
| `layout/` | `slice.py` (gdstk) draws `helda_slice` and `helda_cell`, `plot.py` makes `doc/slice_layout.png` |
| `rtl/` | the control `helda_ctrl.sv`, the macro's behavioural model `helda_macro_model.sv`, and `helda.sv`, the behavioural view with the pins of HELDA |
| `flow/`, `scripts/flow_ctrl.sh` | the stock flow's `config.mk`, SDC and corner report for the control; `scripts/flow_ctrl.tcl` and `helda/ctrl_spice.py` turn the routed netlist and its SPEF into `build/ctrl/helda_ctrl.sp` |
| `benches/` | ngspice decks, their schedules and operating point guesses, and the control's Icarus testbenches in `benches/logic/`; `helda/benchgen.py` writes the whole-macro and margin decks, `helda/nodesets.py` the `.nodeset` files, and `doc/benches.rst` describes them |
| `helda/measure.py` | measurement of the generated decks and of `wtrip.sp`, run by `signoff` after each simulation |
| `model/` | the read model and its command bench (`python3 -m model`), and the sweeps of `make model-sweeps` |
| `helda/logic.py`, `helda/flow_report.py` | the command benches of the control's testbenches and of the flow's reports |
| `helda/progress.py`, `helda/cost.py`, `helda/plots.py` | progress of a run, the cost table below from the run logs, and the datasheet's plots |
| `crossed/`, `helda/crossed.py` | the crossed corners' configuration, results and page |
| `tables/` | device tables generated by `helda/tables.py` |
| `signoff/` | `helda.toml` and `slice.toml` with their locked limits, and `pending` |
| `tests/` | pytest, its cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review findings, design notes, benches, crossed corners, model sweeps and plots |

The planted faults are patches that `signoff` applies to a copy of the project, each a slip that
a designer could make.

| Fault | Configuration | Must fail |
|---|---|---|
| the sense amplifier's input pair at a quarter of its width | `helda.toml` | `sense_offset_sigma` |
| the reference row's stacks at full strength in the netlist that the model simulates | `helda.toml` | `model_margin` |
| the write-through flag loaded in every cycle instead of in read cycles only | `helda.toml` | `logic_bench` |
| the leakage deck without its initial conditions and its guesses on the storage nodes | `helda.toml` | `standby_leakage` |
| the sense amplifier's tail device drawn without drain contacts | `slice.toml` | LVS |

In the run of commit dd83065 the input-pair, model and logic faults were caught (the model fault
at every corner, with margins of -97 to -175 mV) and the layout fault failed LVS. The copy of the
leakage deck without initial conditions fails too, but with a simulator error rather than by its
figure: every cell starts at the same metastable point and the transient stops at 2.5 ns as they
all resolve together. `signoff` counts a run without a value as no catch, so that fault stands in
`signoff/pending` as a listed miss.

## Simulation cost

The whole macro with its routed control holds about 4,700 transistors (1,586 in the control). The
last whole `.ci/run`, of commit dd83065 on a clean clone with an empty HOME, ran on all eight
cores of this machine with eight simulations at a time, because a two-core run of it would not
have finished within the session. It took 285.8 CPU-minutes (284.3 user and 1.6 system, from
`/usr/bin/time` over `.ci/run`) and 41.7 minutes of wall time up to the end of
`signoff/helda.toml`, and `signoff/slice.toml` took another 1.2 CPU-minutes. The table is written
by `python3 -m helda.cost` from that run's logs: each row sums the last "Total elapsed time" that
ngspice printed in each log, which on a busy machine is wall time of one thread.

| Bench | Runs | CPU-minutes | CPU a run |
|---|---|---|---|
| pattern, 456 ns, 36 cycles, five corners at 0.9 V | 5 | 129.6 | 25.9 min |
| access, 8 clocked cycles, five corners at their own supply and at 1.08 V | 10 | 72.3 | 7.2 min |
| margin, 60 mismatch samples at ss and ff, 0.9 V | 60 | 48.6 | 49 s |
| model, five corners at 0.9 V and at their own supply | 10 | 8.8 | 53 s |
| power, tt | 1 | 7.3 | 7.3 min |
| leakage fault (deck without initial conditions), ff | 1 | 4.2 | 4.2 min |
| model fault, five corners at 0.9 V | 5 | 3.6 | 43 s |
| sense, 30 samples at tt and ss, 0.9 V | 60 | 2.9 | 3 s |
| sense fault, the same | 60 | 2.8 | 3 s |
| leakage, ff, two copies of the macro | 1 | 2.8 | 2.8 min |
| wtrip, 30 samples at ss, extracted cell | 30 | 0.3 | under 1 s |
| all ngspice runs | 243 | 283.4 | |
| flow, synthesis, layout, pytest, Icarus, measurement and `signoff` itself, by difference | | about 2.4 | |

A second whole `.ci/run`, of commit 3798a16 (the same circuits and benches, with the pending rows
above), ran the same way and ended with exit 0, `SIGNOFF OPEN` for `signoff/helda.toml` and
`SIGNOFF PASS` for `signoff/slice.toml`, in 296.9 CPU-minutes and 43.2 minutes of wall time, both
configurations included. That is above the 200 CPU-minute limit, and the row `cpu_budget` stands
in `signoff/pending`.
Part of it is the machine on that day: the unchanged access deck of the previous commit took
327 s at tt on it, with five cores busy, against 204 s in the two-core reference run of commit
b100587 (175.5 CPU-minutes in all). The rest is the routed control, whose clock tree and wire
loads cost the access deck at tt 372 s against 327 s for the synthesised control on the same
machine at the same time (6,251 against 5,500 Newton iterations), and the model, the logic and
the flow, which add 12.4, under 0.1 and about 2 CPU-minutes. The model bench with its fault
takes 12.4 CPU-minutes against its own budget of 10. The margin bench's false-position search
saved about 9 s a sample at ss and 3 s at ff against the bisection (`doc/design_notes.rst`).

A run on eight busy cores reads higher than one on two quiet cores: the previous commit's run of
f36d95b took 303.6 CPU-minutes on a loaded machine where the two-core runs took 175.5 and 194.0.
On a two-core machine this version would take about 140 minutes of wall time at the figures
above, past CI's 120, so the cost of the whole-macro decks must come down before a release.

## Status

Every block is in transistors, the control is placed and routed by the stock flow and simulated
as its routed netlist, and column 0 with the reference column and the cell are drawn, DRC clean,
LVS matched and simulated after extraction. The model agrees with the transistors within 9.3 %
at every corner, the control's testbench and reset test pass, and the flow closes with no
violation and positive slack at both corners. Open, and listed in `signoff/pending`:

- the pattern at ss 0.9 V, which the routed control's clock tree and GO buffer push past the high
  phase;
- the planted copy of a deck without initial conditions, which fails with a simulator error
  rather than by its figure;
- the sign-off run's CPU time, 285.8 CPU-minutes on eight loaded cores against 200.

The stretch row `model_vmin` reads 0.919 V at ss, above its 0.85 V, bound by timing. The datasheet
is `doc/datasheet.rst`.
