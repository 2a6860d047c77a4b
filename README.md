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

## Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads and
junction areas), simulated by ngspice with the kit's PSP models through `signoff`. None comes
from an extracted layout, because the slice is not drawn yet. The run that made the figures is
named below the table.

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_typical: bit errors, write and read back both values and a write-through | 0 | 0 | tt 1.2 V | schematic |
| function_corners: the same at each corner's supply | 0 | 0 at all five | every corner | schematic |
| read_access: clock to valid RDATA at 1.08 V | at most 4 ns | 3.08 ns | ss -20 C | schematic |
| pattern: checkerboard, inverse, read-modify-write at 80 MHz, 0.9 V | 0 bits | 0 at all five | every corner | schematic |
| read_margin_mv: mean less 5 sigma of the margin, 30 samples each | at least 20 mV | 127 mV (margin0 at ss: 293 mV, sigma 29.5 mV) | ss -20 C 0.9 V | schematic |
| margin1 at ss, margin0 and margin1 at ff (means, sigmas) | | 248 (6.8), 197 (14.0), 193 (7.1) mV | | schematic |
| write_trip_mv: mean less 5 sigma, each side, 30 samples | at least 100 mV | 127 mV (QB side: 192 mV, sigma 13.1 mV) | ss -20 C 0.9 V | schematic |
| power: array and periphery, a read and a write each cycle at 80 MHz | at most 0.7 mW | 0.324 mW | tt 1.2 V 27 C | schematic |
| standby_leakage: VDDA, clock stopped, worse of two patterns | at most 2 uA | 1.72 uA (VDD 1.80 uA beside it) | ff 1.32 V 85 C | schematic |
| model_agreement, model_vmin (stretch) | within 15 %, 0.85 V | not built | | |
| address_gap (project row): last address bit to RWLE or WWLE | at least 150 ps | 234 ps (at 0.9 V: 504 ps) | ff | schematic |
| reference_slope (project row): REF fall over a '0' bitline's | 0.45 to 0.55 | 0.465 to 0.474 | ff | schematic |
| sense_offset_sigma (project row), 30 samples at 0.9 V | at most 6 mV | 4.79 mV (ss: 4.18 mV) | tt | schematic |

All figures come from one `signoff run signoff/helda.toml`, run by `.ci/run` on a clean clone of
commit 7f24231 (whose circuits and benches are those of this version), which ended in
`SIGNOFF OPEN` because the rows of the parts not built yet stand in `signoff/pending`. The differential at ISO behind the margins is above the
plan's design band (see `doc/design_notes.rst`), and `doc/read_cycle.png` shows a read of a
stored 0 at tt from an access run (schematic).

Rows that are not met yet, and parts of the specification that are not built yet, are listed in
`signoff/pending` with their reasons. CI prints that list.

## Setting up and running

You need the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), ngspice 45, Yosys with
`read_slang`, Python 3.11 with the packages that `.ci/run` installs, and `signoff`, the project's
sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN`
means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the control, writes the bench decks and runs the whole-macro access bench at tt, printing its figures |
| `make check` | builds everything from source, runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make tables` | remakes the gm/ID, leakage, read stack and delay tables in `tables/` from ngspice sweeps |
| `make benches` | remakes the generated decks and schedules in `benches/` |

While you design, run one bench at one corner, for example
`signoff sim signoff/helda.toml access --corner tt`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, rising edge, high phase at least 5 ns |
| RST_N | in | asynchronous reset of the control, active low |
| REN, RADDR[3:0] | in | read enable and address, sampled at the rising edge |
| WEN, WADDR[3:0], WDATA[15:0] | in | write enable, address and data, sampled at the rising edge |
| RDATA[15:0] | out | read data, valid from the access time after the edge of a read cycle until the next rising edge, 0 after reset until the first read |
| VDDA | supply | array cells, reference column, bitline precharge and write drivers |
| VDD | supply | decoders, timing, replica column and sense amplifiers |
| VDDL | supply | control logic |
| VSS | ground | common |

A read of an address that is written in the same cycle returns the new word (write-through).
RDATA is not held across cycles without a read.

## Files

| Path | Content |
|---|---|
| `spice/` | one subcircuit a file, each size with its reason; `helda_top.sp` joins the control and the macro |
| `rtl/helda_ctrl.sv` | the control; `scripts/synth_ctrl.tcl` and `helda/ctrl_spice.py` turn it into `build/ctrl/helda_ctrl.sp` |
| `benches/` | ngspice decks and their schedules; `helda/benchgen.py` generates all but `wtrip.sp` and `sense.sp` |
| `helda/measure.py` | measurement of every deck, run by `signoff` after each simulation |
| `tables/` | device tables generated by `helda/tables.py` |
| `signoff/` | `helda.limits.toml` (locked), `helda.toml` (cells, benches and project rows) and `pending` |
| `doc/` | design review findings, design notes and plots |

## Simulation cost

The whole macro with its control holds about 4,600 transistors (1,490 in the control). Figures
from the same sign-off run on 8 cores, with up to eight ngspice runs sharing the machine, so the
CPU times vary with the load while the iteration counts do not:

| Run | CPU time | Newton iterations | Per clocked cycle |
|---|---|---|---|
| access, tt at 1.08 V, 128.5 ns with 8 clocked cycles and a stopped clock | 139 s operating point, 497 s transient | 5,833 transient | about 60 s and 730 iterations |
| pattern, tt at 0.9 V, 456 ns with 36 cycles | 142 s operating point, 1,954 s transient | 26,382 transient | about 54 s and 733 iterations |

The whole CI run (`.ci/run`, with `make check` and the full `signoff run`) took 70 minutes of
wall time and 447 CPU-minutes on 8 cores. The plan budgets 60 minutes, so the CI time is over
its budget and under the 120-minute limit.

## Status

This is the first cut: every block is in transistors and the whole register file with its
control writes and reads back both data values and a write-through at every corner. Corners
with mismatch beyond the locked rows, the crossed corners, the drawn and extracted slice, the
model, the control's own bench and flow, the planted faults and the datasheet come next, and
each stands in `signoff/pending` until it is built. The mean differential at ISO is above the
plan's 100 to 180 mV band (see `doc/design_notes.rst`).
