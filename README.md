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
synthesised to the kit's standard cells and simulated as transistors with the macro.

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
them (capacitance only), with the other fifteen columns, the replica, the decoders, the timing
and the synthesised control as schematics whose wire loads are taken from the extracted column.
The Source column names the netlist of the block that sets the figure. All figures come from one
run of `.ci/run` on a clean clone of commit b100587 (88.8 minutes on two cores), whose circuits and
benches are those of this version. It ended in `SIGNOFF OPEN` for `signoff/helda.toml`, because
the rows of the parts not built yet stand in `signoff/pending`, and in `SIGNOFF PASS` for
`signoff/slice.toml`.

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_typical: bit errors, write and read back both values and a write-through | 0 | 0 | tt 1.2 V | extracted slice |
| function_corners: the same at each corner's supply | 0 | 0 at all five | every corner | extracted slice |
| read_access: clock to valid RDATA at 1.08 V | at most 4 ns | 3.38 ns (tt 2.65, sf 2.66, fs 2.69, ff 2.13 ns) | ss -20 C | extracted slice |
| pattern: checkerboard, inverse, read-modify-write at 80 MHz, 0.9 V | 0 bits | 0 at all five | every corner | extracted slice |
| read_margin_mv: mean less 5 sigma of the margin, 30 samples each | at least 20 mV | 99.9 mV (margin0 at ff: 176.0 mV, sigma 15.2 mV) | ff 85 C 0.9 V | extracted slice |
| margin0 and margin1 at ss, margin1 at ff: mean (sigma), mean less 5 sigma | | 291.6 (32.1), 131.3; 237.6 (9.2), 191.5; 171.3 (5.5), 144.0 mV | | extracted slice |
| write_trip_mv: mean less 5 sigma, each side, 30 samples | at least 100 mV | 110.6 mV on the QB side (mean 183.9, sigma 14.7 mV), 141.4 mV on the Q side | ss -20 C 0.9 V | extracted cell |
| power: array and periphery, a read and a write each cycle at 80 MHz | at most 0.7 mW | 0.385 mW (VDDA 0.109, VDD 0.276 mW) | tt 1.2 V 27 C | extracted slice |
| standby_leakage: VDDA, clock stopped, worse of two patterns | at most 2 uA | 1.70 uA (VDD 1.78 uA beside it) | ff 1.32 V 85 C | extracted slice |
| model_agreement, model_vmin (stretch) | within 15 %, 0.85 V | not built | | |
| address_gap (project row): last address bit to RWLE or WWLE | at least 150 ps | 234 ps (at 0.9 V: 504 ps) | ff | schematic timing and decoders |
| reference_slope (project row): REF fall over a '0' bitline's, whole macro | 0.45 to 0.55 | 0.458 to 0.484 (0.490 at fs 1.08 V) | ss | extracted slice |
| reference_slope (slice row): the same on the slice alone, `benches/slice.sp` | 0.45 to 0.55 | 0.479 (ss), 0.499 (tt), 0.517 (ff) | ff | extracted slice |
| sense_offset_sigma (project row), 30 samples at 0.9 V | at most 6 mV | 4.81 mV (ss: 4.20 mV) | tt | schematic amplifier |

The margin bench holds the timing, replica, read decoder, the extracted slice and fifteen dummy
bitlines, each with its own sense amplifier on REF. The margin is RBL minus REF as ISO crosses
VDD/2, less the offset of the same amplifier, found by bisection on its own latch outputs with both
lines driven from sources. Over the thirty samples at ss that in-situ offset has a mean of
+0.39 mV and a sigma of 3.2 mV, against -1.7 mV and 4.20 mV for the lone amplifier
(`doc/design_notes.rst`). The mean differential at ISO at 0.9 V is 291 mV for a '0' and 238 mV
for a '1' at ss, and 175 and 172 mV at ff, above the plan's 100 to 180 mV band at ss.

The extracted slice is what ran: in the run folder of the access bench at tt,
`cells.spice` holds `helda_slice` as one flat subcircuit of 451 devices and 836 extracted
capacitors, and the deck reaches the cells of column 0 by their flat names
(`xtop.xmac.xs0.xcol_xc0_q`).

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
transistors) are run outside CI by `make crossed` and written to `doc/crossed_corners.rst`. No
block failed there. The least headroom was the address gap at ff -20 C 1.32 V (230 ps against
150 ps) and the write trip at ss with best-case passives at 0.9 V (134 mV against 100 mV, ten
samples).

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
`signoff/pending` with their reasons. CI prints that list.

## Setting up and running

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice 45, Yosys with
`read_slang`, KLayout, Magic and netgen, Python 3.11, and `signoff`, the project's sign-off tool.
`make` and `make check` install the Python packages of `requirements.txt` first. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the control, draws the slice, writes the bench decks and runs the whole-macro access bench at tt, reporting each of its two runs as it finishes |
| `make check` | builds everything from source, runs pytest, then `signoff run` on every configuration in `signoff/`, about 300 CPU-minutes |
| `make crossed` | runs the crossed corners outside CI and writes `doc/crossed_corners.rst`, about an hour of CPU |
| `make layout` | draws the slice and the cell into `build/layout` |
| `make nodesets` | solves each deck's operating point again from the last sign-off run and rewrites the decks, after a netlist change |
| `make tables` | remakes the gm/ID, leakage, read stack and delay tables in `tables/` from ngspice sweeps |
| `make benches` | remakes the generated decks and schedules in `benches/` |

While you design, run one bench at one corner, for example
`signoff sim signoff/helda.toml access --corner tt`.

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
| `rtl/helda_ctrl.sv` | the control; `scripts/synth_ctrl.tcl` and `helda/ctrl_spice.py` turn it into `build/ctrl/helda_ctrl.sp` |
| `benches/` | ngspice decks, their schedules and operating point guesses; `helda/benchgen.py` writes the whole-macro and margin decks, `helda/nodesets.py` the `.nodeset` files, and `doc/benches.rst` describes them all |
| `helda/measure.py` | measurement of the generated decks and of `wtrip.sp`, run by `signoff` after each simulation |
| `helda/progress.py`, `helda/cpuwatch.py`, `helda/cost.py` | progress of a run, CPU time of each ngspice run, and the cost table below |
| `crossed/`, `helda/crossed.py` | the crossed corners' configuration, results and page |
| `tables/` | device tables generated by `helda/tables.py` |
| `signoff/` | `helda.toml` and `slice.toml` with their locked limits, and `pending` |
| `tests/` | pytest, its cases, and the planted faults in `tests/faults/` |
| `doc/` | design review findings, design notes, benches, crossed corners and plots |

The planted faults are patches that `signoff` applies to a copy of the project. In
`signoff/helda.toml` the sense amplifier's input pair is written at a quarter of its width, which
must fail `sense_offset_sigma`, and in `signoff/slice.toml` the tail device of the sense amplifier
is drawn without drain contacts, which must fail LVS. Both are caught.

## Simulation cost

The whole macro with its control holds about 4,600 transistors (1,490 in the control). The whole
`.ci/run` of commit b100587, on a clean clone with an empty HOME and held to two cores of this
8-core machine by `taskset -c 0,1` with nothing else running on them, took 175.5 CPU-minutes
(174.8 user and 0.8 system, from `/usr/bin/time` over the whole of `.ci/run`) and 88.8 minutes
of wall time. `signoff` takes its worker count from the cores a process may use, so it ran two
simulations at a time, as on a 2-core machine. That is within the plan's 200 CPU-minutes and
within 100 minutes on 2 cores. The table gives each bench's CPU time as `helda/cpuwatch.py`
sampled it every two seconds during that run. The sense and wtrip runs last about two seconds and
the sampling missed some of them, so their rows give the sum of ngspice's own elapsed time from
each run's log instead, which for the longer runs agrees with the sampled CPU time within 1 %.

| Bench | Runs | CPU-minutes | CPU a run |
|---|---|---|---|
| pattern, 456 ns, 36 cycles, five corners at 0.9 V | 5 | 78.9 | 15.8 min |
| margin, 60 mismatch samples at ss and ff, 0.9 V | 60 | 48.7 | 49 s |
| access, 128.5 ns, 8 clocked cycles, five corners at their own supply and at 1.08 V | 10 | 33.6 | 3.4 min |
| power, tt | 1 | 5.2 | 5.2 min |
| sense, 30 samples at tt and ss, 0.9 V, and the same with the planted fault (ngspice's log) | 120 | 4.0 | 2 s |
| leakage, ff, two copies of the macro | 1 | 1.7 | 1.7 min |
| slice row, extracted slice, three corners | 3 | 0.2 | 3 s |
| wtrip, 30 samples at ss, extracted cell (ngspice's log) | 30 | 0.2 | under 1 s |
| DRC, LVS, extraction, synthesis, pytest, measurement and `signoff` itself, outside ngspice | | about 3 | |

A second whole `.ci/run`, of commit 146173a, whose circuits, benches and configuration are those
of b100587, ran the same way on the same two cores and gave the same figures in 194.0
CPU-minutes (193.2 user and 0.8 system) and 98.1 minutes of wall time. Its pattern runs took 94.6
CPU-minutes against 78.9 and its access runs 39.1 against 33.6, with the same iteration counts,
so the machine itself ran slower during that run. Both runs are within the 200 CPU-minutes and
the 100 minutes on 2 cores, the second one with little to spare.

CPU time depends on what else the machine runs. The run of commit f36d95b took 303.6
CPU-minutes on all 8 cores while two crossed-corner runs and a few comparison runs shared the
machine (load 8 to 15), and the access and pattern decks, which have not changed since, took 5.9
and 22.6 CPU-minutes a run there against 3.4 and 15.8 here. A run on all 8 cores of a busy
machine can therefore read well above 200 CPU-minutes while its wall time is short.

The first cut's run took 447 CPU-minutes without the extracted slice and the faults. KLU and the
operating point guesses halved each whole-macro run, the guesses by removing the dynamic gmin
stepping (about 86 s a run at tt), and the 1 ns maximum step saved another 10 % of the
iterations. The offset searches of the margin and sense benches set their line sources with
`alter` instead of reloading the circuit at every step, which took a third off each margin sample
and about three quarters off each sense run (design notes). Looser truncation tolerances would have
saved 14 to 19 % of a whole-macro run, but moved the margins by more than 1 mV and the REF slope
at ss towards its lower limit, so they were not taken (design notes). The rest is the cost of the
rows themselves: the whole-macro benches hold the whole array and control for every clocked cycle
that the rows name, at about 41 ms of CPU a Newton iteration and 4.4 iterations a time point.
Note that `signoff` runs the access bench twice at ss and sf, once for the corner's own supply
and once for `read_access` at 1.08 V, which is the same supply. The access stimulus keeps its
eight clocked cycles, one for each case it checks (a write before reset, the first read after
it, both data values, a write-through, a read-disabled cycle after it, the array after it, an
all-zero word and the last write), and the leakage bench keeps its 45 ns, because the VDDA
current of its QB-high copy still falls by 0.2 % from the 20 to 25 ns window to the 35 to 45 ns
one (`signoff sim` of leakage at ff, extracted slice).

## Status

Every block is in transistors, and column 0 with the reference column and the cell are drawn,
DRC clean, LVS matched and simulated after extraction in every binding row, all of which are met
at every corner. The crossed corners were run outside CI and none failed. The whole sign-off run
fits the plan's 200 CPU-minutes and ran in 89 and 98 minutes on two cores (two runs). The model, the control's own
bench and flow, the planted faults of the model and the logic, and the datasheet come next, and
each stands in `signoff/pending` until it is built.
