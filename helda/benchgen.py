# HELDA bench decks
#
# Writes the whole-macro decks (access, pattern, power, leakage) and their schedules
# under benches/. Run as `python3 -m helda.benchgen` (make benches).

import argparse
import json
import sys
from pathlib import Path

PERIOD_NS = 12.5
HIGH_NS = 5.0
LOW_MIN_NS = 5.0
EDGE_NS = 0.1
SOURCE_OHMS = "1k"
INPUT_DELAY_NS = 1.0
END_MARGIN_NS = 1.0
GRID_NS = 0.25
# the quiet parts of a cycle need no finer step, and it saved 10 % of the iterations
MAX_STEP_NS = 1.0
# the leakage deck's start check, well before cells at a metastable point resolve
START_CHECK_NS = 0.5

# margin bench's offset search
SEARCH_RUNS = 7
SEARCH_STEP_V = 0.005
SEARCH_RANGE_V = 0.04
SEARCH_CLIP = 0.6
SEARCH_WIDTH_V = 2e-4
SEARCH_TOLERANCE_V = 2e-5

BITS = 16
ROWS = 16
ROOT = Path(__file__).resolve().parents[1]

GENERATED = "* written by helda/benchgen.py (make benches), do not edit"

PARENTS = ["helda_refcolumn", "helda_column", "helda_column_wires", "helda_slice", "helda_macro", "helda_top"]


# The slice's extracted netlist is flat, so a net x1/n inside it is x1_n.
SLICE_EXTRACTED = True


def slice_node(instance, path):
    if SLICE_EXTRACTED:
        return f"{instance}.{path.replace('.', '_')}"
    return f"{instance}.{path}"


def cell_node(top, row, column, net):
    if column == 0:
        return slice_node(f"{top}.xmac.xs0", f"xcol.xc{row}.{net}")
    return f"{top}.xmac.xcol{column}.xc{row}.{net}"


def sense_node(top, column, net):
    if column == 0:
        return slice_node(f"{top}.xmac.xs0", f"xcol.xsa.{net}")
    return f"{top}.xmac.xcol{column}.xsa.{net}"


def checkerboard(row):
    return 0xAAAA if row % 2 == 0 else 0x5555


def initial_pattern(row):
    return ((row * 0x1111) ^ 0x0F0F) & 0xFFFF


class Cycle:
    def __init__(self, edge, read=None, write=None, expect=None, label="", idle_read=None, idle_write=None):
        self.edge = edge
        self.read = read
        self.write = write
        self.expect = expect
        self.label = label

        # address and data on a disabled port, which a chip's own flops may still move
        self.idle_read = idle_read
        self.idle_write = idle_write


class Stimulus:
    """Piecewise-linear inputs, each through the source resistance."""

    def __init__(self):
        self.levels = {}

    def set(self, name, time, value):
        self.levels.setdefault(name, []).append((time, value))

    def source(self, name, node):
        points = ["0 0"]
        level = 0
        for time, value in sorted(self.levels.get(name, [])):
            if value == level:
                continue
            points.append(f"{time:.3f}n {'{vdd}' if level else '0'}")
            points.append(f"{time + EDGE_NS:.3f}n {'{vdd}' if value else '0'}")
            level = value
        return [f"V{name} {name}_src 0 pwl({' '.join(points)})", f"R{name} {name}_src {node} {SOURCE_OHMS}"]


def clock_source(edges, end):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.3f}n 0", f"{edge + EDGE_NS:.3f}n {{vdd}}",
                   f"{edge + HIGH_NS:.3f}n {{vdd}}", f"{edge + HIGH_NS + EDGE_NS:.3f}n 0"]
    return [f"VCLK clk_src 0 pwl({' '.join(points)})", f"RCLK clk_src clk {SOURCE_OHMS}"]


def input_nodes():
    return ["ren", "wen"] + [f"raddr{b}" for b in range(4)] + [f"waddr{b}" for b in range(4)] + \
        [f"wdata{b}" for b in range(BITS)]


def top_instance(name, suffix, supplies):
    address = lambda p: " ".join(f"{p}{b}{suffix}" for b in (3, 2, 1, 0))
    data = lambda p: " ".join(f"{p}{b}{suffix}" for b in reversed(range(BITS)))
    return (f"X{name} clk rst_n ren{suffix} {address('raddr')} wen{suffix} {address('waddr')} "
            f"{data('wdata')} {data('rdata')} {supplies} 0 helda_top")


def drive_cycles(stimulus, cycles, suffix="", data_of=None, delay=INPUT_DELAY_NS):
    # inputs of a cycle change one input delay after the edge before it
    for cycle in cycles:
        change = max(0.5, cycle.edge - PERIOD_NS + delay)
        stimulus.set(f"ren{suffix}", change, 1 if cycle.read is not None else 0)
        stimulus.set(f"wen{suffix}", change, 1 if cycle.write is not None else 0)
        read = cycle.read if cycle.read is not None else cycle.idle_read
        if read is not None:
            for bit in range(4):
                stimulus.set(f"raddr{bit}{suffix}", change, (read >> bit) & 1)
        write = cycle.write if cycle.write is not None else cycle.idle_write
        if write is not None:
            row, word = write
            if data_of is not None:
                word = data_of(word)
            for bit in range(4):
                stimulus.set(f"waddr{bit}{suffix}", change, (row >> bit) & 1)
            for bit in range(BITS):
                stimulus.set(f"wdata{bit}{suffix}", change, (word >> bit) & 1)


def initial_conditions(top, pattern):
    lines = []
    for row in range(ROWS):
        word = pattern(row)
        values = " ".join(
            f"v({cell_node(top, row, column, 'q')})={'{vdd}' if (word >> column) & 1 else '0'}"
            for column in range(BITS))
        lines.append(f".ic {values}")
    for column in range(BITS):
        lines.append(f".ic v({sense_node(top, column, 'srq')})=0 v({sense_node(top, column, 'srqb')})={{vdd}}")
    return lines


def header(title):
    lines = [title, GENERATED]
    lines += [f".include spice/{name}.sp" for name in PARENTS]
    lines += ["", "* supplies", "VDDA vdda 0 {vdd}", "VDD vdd 0 {vdd}", "VDDL vddl 0 {vdd}"]
    return lines


def reset_source(release_ns, pulses=()):
    points = ["0 0", f"{release_ns:.3f}n 0", f"{release_ns + EDGE_NS:.3f}n {{vdd}}"]
    for start, stop in pulses:
        points += [f"{start:.3f}n {{vdd}}", f"{start + EDGE_NS:.3f}n 0",
                   f"{stop:.3f}n 0", f"{stop + EDGE_NS:.3f}n {{vdd}}"]
    return [f"VRST rst_n_src 0 pwl({' '.join(points)})", f"RRST rst_n_src rst_n {SOURCE_OHMS}"]


def hold_times(cycles, end):
    times = [GRID_NS] + [cycle.edge - GRID_NS for cycle in cycles[1:]] + [end - GRID_NS]
    return sorted(set(round(t / GRID_NS) * GRID_NS for t in times))


def function_deck(name, title, cycles, end, pattern, reset_pulses=(), delay=INPUT_DELAY_NS):
    top = "xtop"
    macro = f"{top}.xmac"
    stimulus = Stimulus()
    drive_cycles(stimulus, cycles, delay=delay)

    lines = header(title)
    lines += ["", "* clock, reset and inputs through the source resistance"]
    lines += clock_source([c.edge for c in cycles], end)
    lines += reset_source(1.0, reset_pulses)
    for node in input_nodes():
        lines += stimulus.source(node, node)
    lines += ["", "* register file with its control", top_instance("TOP", "", "vdda vdd vddl")]
    lines += ["", "* output load"]
    lines += [f"CRD{bit} rdata{bit} 0 20f" for bit in range(BITS)]
    lines += ["", "* known start pattern"]
    lines += initial_conditions(top, pattern)

    nets = {
        "clk": "v(clk)",
        "rdata": [f"v(rdata{b})" for b in reversed(range(BITS))],
        "ra": [f"v({top}.ra{b})" for b in (3, 2, 1, 0)],
        "wa": [f"v({top}.wa{b})" for b in (3, 2, 1, 0)],
        "rwle": f"v({macro}.rwle)",
        "wwle": f"v({macro}.wwle)",
        "rbl": f"v({macro}.rbl0)",
        "ref": f"v({macro}.ref)",
        "iso": f"v({macro}.iso)",
        "sae": f"v({macro}.sae)",
    }
    wave = [nets["clk"]] + nets["rdata"] + nets["ra"] + nets["wa"]
    wave += [nets[k] for k in ("rwle", "wwle", "rbl", "ref", "iso", "sae")]
    holds = []
    saves = list(wave)
    for row in range(ROWS):
        for column in range(BITS):
            q, qb = (f"v({cell_node(top, row, column, net)})" for net in ("q", "qb"))
            saves += [q, qb]
            holds.append((f"hold_r{row}c{column}", f"{q} - {qb}"))

    lines += ["", f".tran {GRID_NS}n {end}n 0 {MAX_STEP_NS}n", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [_wrap("save", saves)]
    lines += ["run", "rusage all"]
    lines += [_wrap("wrdata wave.txt", wave)]
    lines += ["", "* cell hold check on the print grid"]
    lines += [f"let {name} = {expr}" for name, expr in holds]
    lines += [_wrap("linearize", [name for name, _ in holds])]
    lines += [_wrap("wrdata cells.txt", [name for name, _ in holds])]
    lines += [".endc", ".end"]

    reads = [{"edge_ns": c.edge, "expect": c.expect, "label": c.label} for c in cycles if c.read is not None]
    schedule = {
        "bench": name,
        "period_ns": PERIOD_NS,
        "high_ns": HIGH_NS,
        "end_ns": end,
        "nets": nets,
        "reads": reads,
        "gap_cycles": [c.edge for c in cycles if c.read is not None],
        "write_edges_ns": [c.edge for c in cycles if c.write is not None],
        "hold_ns": hold_times(cycles, end),
        "start_words": [pattern(row) for row in range(ROWS)],
    }
    return lines, schedule


def _wrap(command, items, width=16):
    # save accumulates, so a long list is split over several commands
    if command != "save":
        return f"{command} " + " ".join(items)
    return "\n".join(f"save {' '.join(items[i:i + width])}" for i in range(0, len(items), width))


def access_cycles():
    # the clock stops low after the first cycle while reset toggles GO, then reads follow at once
    first = 5.0
    restart = 40.0
    edges = [first] + [restart + k * PERIOD_NS for k in range(7)]
    plan = [
        (None, (3, 0xA5A5), None, "write before reset"),
        (3, (5, 0x5A5A), 0xA5A5, "first read after reset"),
        (5, (9, 0xFFFF), 0x5A5A, "inverse word"),
        (9, (9, 0x3C3C), 0x3C3C, "write-through"),
        (None, (12, 0x0000), None, "read disabled after write-through"),
        (9, (2, 0xC3C3), 0x3C3C, "array after write-through"),
        (12, None, 0x0000, "all zero"),
        (2, None, 0xC3C3, "last write"),
    ]
    cycles = [Cycle(edge, read, write, expect, label) for edge, (read, write, expect, label) in zip(edges, plan)]
    return cycles, edges[-1] + PERIOD_NS + END_MARGIN_NS, [(15.0, 20.0)]


def pattern_cycles():
    first = 5.0
    cycles = []
    edge = first
    for k in range(ROWS):
        write = (k - 1, checkerboard(k - 1) ^ 0xFFFF) if k > 0 else None
        cycles.append(Cycle(edge, k, write, checkerboard(k), f"checkerboard row {k}"))
        edge += PERIOD_NS
    for k in range(ROWS):
        write = (ROWS - 1, checkerboard(ROWS - 1) ^ 0xFFFF) if k == 0 else (k - 1, checkerboard(k - 1))
        cycles.append(Cycle(edge, k, write, checkerboard(k) ^ 0xFFFF, f"inverse row {k}"))
        edge += PERIOD_NS
    modified = checkerboard(6) ^ 0x0F0F
    cycles.append(Cycle(edge, 6, (15, checkerboard(15)), checkerboard(6), "read before modify"))
    edge += PERIOD_NS
    cycles.append(Cycle(edge, 6, (6, modified), modified, "write back, bypass"))
    edge += PERIOD_NS
    cycles.append(Cycle(edge, 6, (7, checkerboard(7) ^ 0x00FF), modified, "modified word from the array"))
    edge += PERIOD_NS
    cycles.append(Cycle(edge, 7, None, checkerboard(7) ^ 0x00FF, "neighbour row"))
    edge += PERIOD_NS
    return cycles, edge + END_MARGIN_NS


def edge_cycles():
    # Consecutive cycles drive complementary addresses and data, so that an input flop which
    # takes the next cycle's value at the edge shows as a wrong word.
    edges = [5.0 + k * PERIOD_NS for k in range(6)]
    plan = [
        (None, (5, 0x5A5A), None, "read disabled", 10, None),
        (5, (10, 0xA5A5), 0x5A5A, "word written the cycle before", None, None),
        (10, None, 0xA5A5, "write disabled", None, (5, 0x5A5A)),
        (5, (5, 0xC3C3), 0xC3C3, "write-through", None, None),
        (None, (10, 0x3C3C), None, "read disabled after write-through", 10, None),
        (10, None, 0x3C3C, "word written the cycle before, write disabled", None, (5, 0xC3C3)),
    ]
    cycles = [Cycle(edge, read, write, expect, label, idle_read, idle_write)
              for edge, (read, write, expect, label, idle_read, idle_write) in zip(edges, plan)]
    return cycles, edges[-1] + PERIOD_NS + END_MARGIN_NS


def access_deck():
    cycles, end, pulses = access_cycles()
    lines, schedule = function_deck("access", "HELDA access: clock to read data, whole register file with control",
                                    cycles, end, initial_pattern, pulses)
    slope = next(c.edge for c in cycles if c.expect is not None and c.read is not None and not c.expect & 1
                 and "write-through" not in c.label)
    schedule["slope_read_ns"] = slope
    return lines, schedule


def pattern_deck():
    cycles, end = pattern_cycles()
    return function_deck("pattern", "HELDA pattern: checkerboard, inverse and read-modify-write at 80 MHz",
                         cycles, end, checkerboard)


def edge_deck():
    cycles, end = edge_cycles()
    lines, schedule = function_deck("edge", "HELDA inputs at the clock edge: every input changes as CLK rises",
                                    cycles, end, initial_pattern, delay=0.0)

    # the access and pattern decks time the address gap, and a missed write here is a wrong word
    del schedule["gap_cycles"], schedule["write_edges_ns"]
    return lines, schedule


def power_deck():
    top = "xtop"
    cycles = []
    edge = 5.0
    for k in range(9):
        word = 0xFFFF if k % 2 == 0 else 0x0000
        cycles.append(Cycle(edge, k, (k + 8, word), None, "power"))
        edge += PERIOD_NS
    end = edge
    stimulus = Stimulus()
    drive_cycles(stimulus, cycles)
    lines = header("HELDA power: a read and a write every cycle at 80 MHz, toggling data")
    lines += ["", "* clock, reset and inputs through the source resistance"]
    lines += clock_source([c.edge for c in cycles], end)
    lines += reset_source(1.0)
    for node in input_nodes():
        lines += stimulus.source(node, node)
    lines += ["", "* register file with its control", top_instance("TOP", "", "vdda vdd vddl")]
    lines += ["", "* output load"] + [f"CRD{bit} rdata{bit} 0 20f" for bit in range(BITS)]
    lines += ["", "* every word written"] + initial_conditions(top, initial_pattern)
    lines += ["", f".tran {GRID_NS}n {end}n 0 {MAX_STEP_NS}n", "", ".control", "set wr_singlescale", "set wr_vecnames",
              "save i(vdda) i(vdd) v(clk)", "run", "rusage all", "wrdata wave.txt i(vdda) i(vdd) v(clk)", ".endc", ".end"]
    schedule = {
        "bench": "power",
        "period_ns": PERIOD_NS,
        "high_ns": HIGH_NS,
        "end_ns": end,
        "nets": {"ivdda": "i(vdda)", "ivdd": "i(vdd)"},
        "window_ns": [cycles[1].edge, end],
    }
    return lines, schedule


def leakage_deck():
    # Each copy writes one row in a single cycle, so its write data is opposite to the other fifteen rows.
    cycles = [Cycle(5.0, None, (15, 0xFFFF), None, "set write data")]
    end = 45.0
    stimulus = Stimulus()
    drive_cycles(stimulus, cycles, suffix="_a")
    drive_cycles(stimulus, cycles, suffix="_b", data_of=lambda word: word ^ 0xFFFF)
    lines = header("HELDA standby leakage: clock stopped low, two stored patterns")
    lines += ["VDDA_B vdda_b 0 {vdd}", "VDD_B vdd_b 0 {vdd}"]
    lines += ["", "* clock, reset and inputs through the source resistance"]
    lines += clock_source([c.edge for c in cycles], end)
    lines += reset_source(1.0)
    for suffix in ("_a", "_b"):
        for node in input_nodes():
            lines += stimulus.source(node + suffix, node + suffix)
    lines += ["", "* copy a stores QB high everywhere, copy b QB low"]
    lines += [top_instance("A", "_a", "vdda vdd vddl")]
    lines += [top_instance("B", "_b", "vdda_b vdd_b vddl")]
    lines += initial_conditions("xa", lambda row: 0x0000)
    lines += initial_conditions("xb", lambda row: 0xFFFF)
    words = {"a": 0x0000, "b": 0xFFFF}
    starts = []
    checks = []
    saves = ["i(vdda)", "i(vdd)", "i(vdda_b)", "i(vdd_b)", "v(vdd)"]
    for copy, word in words.items():
        for row in range(ROWS):
            for column in range(BITS):
                q, qb = (f"v({cell_node('x' + copy, row, column, net)})" for net in ("q", "qb"))
                name = f"start_{copy}_r{row}c{column}"
                saves += [q, qb]
                starts.append(f"let {name} = {q} - {qb}")
                # a cell is off its value if it ever comes within VDD/2 of the other state
                if (word >> column) & 1:
                    checks.append(f"(vecmin({name}) lt half)")
                else:
                    checks.append(f"(vecmax({name}) gt -half)")
    names = [line.split()[1] for line in starts]
    lines += ["", f".tran {GRID_NS}n {end}n 0 {MAX_STEP_NS}n", "", ".control", "set wr_singlescale", "set wr_vecnames", "",
              "* Pause at the start check, before cells left at a metastable point resolve and stop the",
              "* transient, so that the check is a figure even for a deck without its initial conditions.",
              f"stop when time > {START_CHECK_NS}n",
              _wrap("save", saves),
              "run", "",
              "* count the cells that do not hold their written value",
              "let half = v(vdd)[0] / 2"]
    lines += starts
    lines += [_wrap("wrdata start.txt", names), "let start_bad = 0"]
    lines += [f"let start_bad = start_bad + {' + '.join(checks[k:k + 16])}" for k in range(0, len(checks), 16)]
    lines += ["if start_bad = 0",
              "  delete 1",
              "  resume",
              "else",
              "  echo \"start check: $&start_bad cells off their written value, so the transient stops here\"",
              "end",
              "rusage all",
              "wrdata wave.txt i(vdda) i(vdd) i(vdda_b) i(vdd_b)", ".endc", ".end"]
    schedule = {
        "bench": "leakage",
        "end_ns": end,
        "nets": {},
        "patterns": [{"label": "qb_high", "ivdda": "i(vdda)", "ivdd": "i(vdd)"},
                     {"label": "qb_low", "ivdda": "i(vdda_b)", "ivdd": "i(vdd_b)"}],
        "window_ns": [35.0, end],
        "start_check": {"time_ns": START_CHECK_NS, "words": words},
    }
    return lines, schedule


def margin_deck():
    # Two read cycles of the slice under its own timing, then the offset of the same sense
    # amplifier by a search on the first cycle with both lines driven from sources.
    edges = [1.0, 1.0 + PERIOD_NS]
    end = edges[-1] + HIGH_NS + 1.5
    go_delay = 0.4
    rows = list(reversed(range(ROWS)))
    rwl = " ".join(f"rwl{r}" for r in rows)
    wwl = " ".join("0" for _ in rows)
    stimulus = Stimulus()
    for k, edge in enumerate(edges):
        stimulus.set("go", edge + go_delay, (k + 1) % 2)
    stimulus.set("ra0", edges[1] + go_delay, 1)
    cells = [slice_node("xs", f"xcol.xc{r}.q") for r in range(ROWS)]

    lines = ["HELDA read margin: differential at isolation less the sense amplifier's own offset", GENERATED]
    lines += [f".include spice/{name}.sp" for name in ("helda_refcolumn", "helda_column", "helda_slice")]
    lines += ["", "* supplies", "VDDA vdda 0 {vdd}", "VDD vdd 0 {vdd}", "",
              "* clock and the control's outputs through the source resistance"]
    lines += clock_source(edges, end)
    lines += stimulus.source("go", "go")
    lines += stimulus.source("ra0", "ra0")
    lines += ["VRE re 0 {vdd}", "VWE we 0 0", "VRA3 ra3 0 0", "VRA2 ra2 0 0", "VRA1 ra1 0 0", "",
              "* timing, replica and read decoder",
              "XTIM go clk re we rblr pchb rwle rwlr wwle iso sae vdd 0 helda_timing",
              "XREP rwlr pchb rblr vdd 0 helda_replica",
              f"XDEC ra3 ra2 ra1 ra0 rwle {rwl} vdd 0 helda_rowdec", "",
              "* wordline wire and the other fifteen columns' access gates"]
    for r in range(ROWS):
        lines.append(f"XWR{r} rwl{r} 0 cparasitic c=35f")
        lines.append(f"XWG{r} 0 rwl{r} 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u")
    lines += ["", "* column 0 and the reference column",
              f"XS {rwl} {wwl} pchb iso sae ref 0 q0 rbl0 wbl0 wblb0 vdda vdd 0 helda_slice",
              "CQ0 q0 0 5f",
              "XWREF ref 0 cparasitic c=12f", "",
              "* fifteen dummy bitlines, each with its own sense amplifier on REF"]
    for k in range(1, BITS):
        lines += [f"XPD{k} pchb dbl{k} vdda helda_precharge",
                  f"XSD{k} iso sae dbl{k} ref dq{k} vdd 0 helda_sense",
                  f"XLD{k} dbl{k} 0 cparasitic c=22f",
                  f"CQD{k} dq{k} 0 5f"]
    lines += ["", "* line sources for the offset search, a gigaohm off the lines in a read and",
              "* 100 ohm in the search, set by alter so that no search run reloads the circuit",
              "VBLS bl_src 0 {vdd}", "RBLS bl_src rbl0 1e9",
              "VREFS ref_src 0 {vdd}", "RREFS ref_src ref 1e9", "",
              "* row 1 stores 1, every other row 0, so fifteen unselected cells leak on a '1' read"]
    lines.append(".ic " + " ".join(f"v({cell})={'{vdd}' if r == 1 else '0'}" for r, cell in enumerate(cells)))
    sense = [slice_node("xs", "xcol.xsa.")] + [f"xsd{k}." for k in range(1, BITS)]
    lines += [f".ic v({path}srq)=0 v({path}srqb)={{vdd}}" for path in sense]

    # The search ends as CLK falls, while SAE still holds the latch evaluating, and takes the
    # latch's imbalance (set_b less reset_b) there, or at the instant that the first search
    # run's imbalance reached 0.6 VDD where the latch regenerates faster. Near the offset that
    # imbalance is close to linear in the input and has the sign of the decision as CLK falls,
    # so false position takes three to six transients where bisection took seven. An earlier
    # instant, before the latch pair has regenerated, misses part of the pair's own offset.
    # The selected row and the reference stacks draw current through the sources, so the
    # offset is the differential on the lines as ISO closes, interpolated at zero imbalance.
    search = edges[0] + HIGH_NS
    latch = slice_node("xs", "xcol.xsa.")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save v(rbl0) v(ref) v(iso) v(vdd) v({cells[0]}) v({cells[1]}) v({latch}set_b) v({latch}reset_b)",
              f"tran 20p {end}n 0 100p",
              "wrdata wave.txt v(rbl0) v(ref) v(iso)", "",
              "* check the two read cells, because a failed operating point drops the initial conditions",
              f"let start0 = v({cells[0]})[0] / v(vdd)[0]",
              f"let start1 = v({cells[1]})[0] / v(vdd)[0]",
              "if start0 > 0.1 or start1 < 0.9",
              "  echo \"error: the read cells did not start from their initial conditions\"",
              "  quit 1",
              "end", "",
              "* take the common mode of the search from REF at the two isolation instants",
              "let halfv = v(vdd)[0] / 2",
              "set half = \"$&halfv\"",
              f"let clipv = {SEARCH_CLIP} * v(vdd)[0]",
              "set clip = \"$&clipv\"",
              f"meas tran tiso0 when v(iso)=$half rise=1 from={edges[0]}n",
              f"meas tran tiso1 when v(iso)=$half rise=1 from={edges[1]}n",
              "meas tran ref0 find v(ref) at=$&tiso0",
              "meas tran ref1 find v(ref) at=$&tiso1",
              "let vcmv = (ref0 + ref1) / 2",
              "set vcm = \"$&vcmv\"",
              "alter rbls = 100",
              "alter rrefs = 100", "",
              "* search the first read cycle, keeping the state in variables because every",
              "* transient opens a new plot",
              "set dv = 0",
              f"set tmeasure = {search}e-9",
              "set runs = 0",
              "set ones = 0",
              "set zeros = 0",
              "set kept = 0",
              "set converged = 0",
              f"repeat {SEARCH_RUNS}",
              "  let vbl = $vcm + ($dv) / 2",
              "  let vref = $vcm - ($dv) / 2",
              "  alter vbls dc = $&vbl",
              "  alter vrefs dc = $&vref",
              f"  tran 20p {search + 0.05:.2f}n 0 100p",
              f"  meas tran tsearch when v(iso)=$half rise=1 from={edges[0]}n",
              "  meas tran held_bl find v(rbl0) at=$&tsearch",
              "  meas tran held_ref find v(ref) at=$&tsearch",
              "  let held = held_bl - held_ref",
              "  if $runs = 0",
              f"    let imbalance_size = abs(v({latch}set_b) - v({latch}reset_b))",
              "    if vecmax(imbalance_size) > $clip",
              f"      meas tran tclip when imbalance_size=$clip rise=1 from={edges[0]}n",
              f"      if tclip < {search}e-9",
              "        set tmeasure = \"$&tclip\"",
              "      end",
              "    end",
              "  end",
              f"  meas tran set_at find v({latch}set_b) at=$tmeasure",
              f"  meas tran reset_at find v({latch}reset_b) at=$tmeasure",
              "  let imbalance = set_at - reset_at",
              "  let count = $runs + 1",
              "  set runs = \"$&count\"",
              "  echo \"search: run $runs, dv $dv V, held $&held V, imbalance $&imbalance V at $tmeasure s\"",
              "",
              "  * keep the nearest run on each side, halving the weight of a side kept twice",
              "  if imbalance > 0",
              "    set dv_zero = \"$dv\"",
              "    set imbalance_zero = \"$&imbalance\"",
              "    set held_zero = \"$&held\"",
              "    set weight_zero = \"$&imbalance\"",
              "    set zeros = 1",
              "    if $kept = 1 and $ones = 1",
              "      let halved = ($weight_one) / 2",
              "      set weight_one = \"$&halved\"",
              "    end",
              "    set kept = 1",
              "  else",
              "    set dv_one = \"$dv\"",
              "    set imbalance_one = \"$&imbalance\"",
              "    set held_one = \"$&held\"",
              "    set weight_one = \"$&imbalance\"",
              "    set ones = 1",
              "    if $kept = 2 and $zeros = 1",
              "      let halved = ($weight_zero) / 2",
              "      set weight_zero = \"$&halved\"",
              "    end",
              "    set kept = 2",
              "  end",
              "",
              "  * step until the two sides are seen, then false position",
              "  if $ones = 1 and $zeros = 1",
              "    let dv_next = ($dv_one) - ($weight_one) * (($dv_zero) - ($dv_one)) / (($weight_zero) - ($weight_one))",
              "    let width = abs(($dv_zero) - ($dv_one))",
              "  else",
              f"    let dv_next = ($dv) - {SEARCH_STEP_V}",
              "    if imbalance > 0",
              f"      let dv_next = ($dv) + {SEARCH_STEP_V}",
              "    end",
              "    let width = 1",
              "  end",
              f"  if dv_next > {SEARCH_RANGE_V}",
              f"    let dv_next = {SEARCH_RANGE_V}",
              "  end",
              f"  if dv_next < -{SEARCH_RANGE_V}",
              f"    let dv_next = -{SEARCH_RANGE_V}",
              "  end",
              "  let step = abs(dv_next - ($dv))",
              "  set dv = \"$&dv_next\"",
              f"  if width < {SEARCH_WIDTH_V} or step < {SEARCH_TOLERANCE_V}",
              "    set converged = 1",
              "    break",
              "  end",
              "end",
              "rusage all",
              "* A latch that never flipped within the search range has no offset to report.",
              "if $ones = 0 or $zeros = 0",
              f"  echo \"error: the latch did not decide both ways within dv = +-{SEARCH_RANGE_V * 1e3:.0f} mV\"",
              "  quit 1",
              "end",
              "if $converged = 0",
              "  echo \"error: the offset search did not converge in $runs runs\"",
              "  quit 1",
              "end",
              "",
              "* interpolate the held differential at zero imbalance between the two sides",
              "let vos = ($held_one) + (($held_zero) - ($held_one)) * (0 - ($imbalance_one)) / (($imbalance_zero) - ($imbalance_one))",
              "echo \"search: $runs runs\"",
              "print vos > offset.txt",
              ".endc", ".end"]
    schedule = {
        "bench": "margin",
        "period_ns": PERIOD_NS,
        "high_ns": HIGH_NS,
        "end_ns": end,
        "nets": {"rbl": "v(rbl0)", "ref": "v(ref)", "iso": "v(iso)"},
        "read0_ns": edges[0],
        "read1_ns": edges[1],
    }
    return lines, schedule


DECKS = {
    "access": access_deck,
    "pattern": pattern_deck,
    "edge": edge_deck,
    "power": power_deck,
    "leakage": leakage_deck,
    "margin": margin_deck,
}


def with_nodesets(name, lines):
    # put the operating point guess ahead of the analysis, where one has been solved
    path = ROOT / "benches" / f"{name}.nodeset"
    if not path.exists():
        return lines
    start = next(k for k, line in enumerate(lines) if line.startswith((".tran", ".control")))
    return lines[:start] + path.read_text().splitlines() + [""] + lines[start:]


def main(argv=None):
    global HIGH_NS
    parser = argparse.ArgumentParser(description="write the generated bench decks and their schedules")
    parser.add_argument("out", nargs="?", default="benches")
    parser.add_argument("--high-ns", type=float, default=HIGH_NS, help="high phase of the clock")
    parser.add_argument("--only", choices=sorted(DECKS), help="write this deck alone")
    args = parser.parse_args(argv)
    if not HIGH_NS <= args.high_ns <= PERIOD_NS - LOW_MIN_NS:
        parser.error(f"the pin table allows a high phase of {HIGH_NS:g} to {PERIOD_NS - LOW_MIN_NS:g} ns at 80 MHz")
    HIGH_NS = args.high_ns
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, build in DECKS.items():
        if args.only and name != args.only:
            continue
        lines, schedule = build()
        lines = with_nodesets(name, lines)
        deck = out / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        (out / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")
        print(f"benchgen: wrote {deck} and its schedule, high phase {HIGH_NS:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
