# Block decks of the model

import functools
import os
import re
from pathlib import Path

import numpy as np

from helda import benchgen
from helda.ctrl_spice import join_continuations
from model.equations import ModelError

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
EDGE_PS = 100
CLOCK_NS = 0.2
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# the latch's input differentials for the resolve deck, in mV
RESOLVE_MV = [0.3, 1, 3, 10, 30, 100]


# the replica's sense inverter and the gates from it to ISO and SAE, as helda_timing holds them
CHAIN = ["XIS", "XIB", "XID", "XSN", "XSD1", "XSD2", "XSD3"]
CHAIN_PORTS = {"RBLR": "rblr", "PCHB": "pchb", "VDD": "vdd", "VSS": "0"}


TIMING_SCHEMATIC = ROOT / "spice" / "helda_timing.sp"


@functools.cache
def schematic_text(path):
    # read once, because a chains deck copies the chain for every instance
    return path.read_text()


def chain_source(netlist_text):
    """The timing block's body and the text that defines its gates.

    An extracted helda_timing is flat, so its chain is taken from the schematic, whose gate
    subcircuits the deck must then define itself.
    """
    body = subckt_body(netlist_text, "helda_timing")
    if any(line.split()[:1] and line.split()[0].upper() in CHAIN for line in body):
        return body, netlist_text
    schematic = schematic_text(TIMING_SCHEMATIC)
    return subckt_body(schematic, "helda_timing"), schematic


def chain_cells(netlist_text):
    """Definitions of the chain's gates, where the netlist itself lacks them."""
    body, source = chain_source(netlist_text)
    if source is netlist_text:
        return []
    names = re.findall(r"^\.subckt (helda_timing_\S+)", source, re.M | re.I)
    cells = [line for name in names for line in subckt_block(source, name)]
    return ["* gates of the timing block's sense chain, from its schematic", *cells, ""]


def chain(netlist_text, suffix, iso="iso", sae="sae"):
    """Instance lines of the timing chain from RBLR to ISO and SAE, with nets renamed."""
    body, _ = chain_source(netlist_text)
    found = {}
    for line in body:
        fields = line.split()
        if fields and fields[0].upper() in CHAIN:
            found[fields[0].upper()] = fields
    missing = [name for name in CHAIN if name not in found]
    if missing:
        raise ModelError(f"helda_timing has no {', '.join(missing)}, so its sense chain cannot be copied")
    ports = dict(CHAIN_PORTS, ISO=iso, SAE=sae)
    lines = []
    for name in CHAIN:
        fields = found[name]
        cell = next(k for k, field in enumerate(fields) if field.startswith("helda_timing_"))
        nets = [ports.get(net.upper(), f"{net.lower()}{suffix}") for net in fields[1:cell]]
        lines.append(" ".join([f"{name}{suffix}", *nets, *fields[cell:]]))
    return lines


def subckt_block(netlist_text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends."""
    lines = netlist_text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name} ")), None)
    if start is None:
        raise ModelError(f"the netlist holds no {name}")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


def subckt_body(netlist_text, name):
    return subckt_block(netlist_text, name)[1:-1]


def fmt(value):
    return f"{value:.6g}"


# The idle lines, latches and flop of these decks defeat ngspice's plain Newton solve of the
# operating point, so the decks go straight to gmin stepping instead of first spending its
# hundred iterations.
STRAIGHT_TO_GMIN = [".options noopiter", ""]


def common(title, includes, supply):
    return [title, *includes, "", "* supplies", f"VDD vdd 0 {fmt(supply)}", f"VDDA vdda 0 {fmt(supply)}", ""]


def stack_sweep(includes, netlist_text, supply):
    lines = common(f"HELDA model: stack currents against the line voltage at {supply} V", includes, supply)
    lines += [
        "* every line follows x times the supply, through its own ammeter",
        "VX x 0 0",
        f"EL line 0 x 0 {fmt(supply)}", "",
        "* cells held by their write port: stored 0 leaves QB high, so the stack conducts",
        "VMON line n_on 0",
        "XON vdd vdd 0 vdd n_on vdda 0 helda_cell",
        "VMSEL1 line n_sel1 0",
        "XSEL1 vdd vdd vdd 0 n_sel1 vdda 0 helda_cell",
        "VMLEAK line n_leak 0",
        "XLEAK vdd 0 0 vdd n_leak vdda 0 helda_cell",
        "VMHOLD line n_hold 0",
        "XHOLD vdd 0 vdd 0 n_hold vdda 0 helda_cell", "",
        "* one reference row selected and one off",
        "VMRON line n_ron 0",
        "XRON vdd n_ron vdda 0 helda_refstack",
        "VMROFF line n_roff 0",
        "XROFF 0 n_roff vdda 0 helda_refstack", "",
        "* replica with its wordline high and its precharge off",
        "VMREP line n_rep 0",
        "XREP vdd vdd n_rep vdd 0 helda_replica", "",
        "* the timing block's sense chain with the line on RBLR, for its inverter's trip",
        f"VPCHB pchb 0 {fmt(supply)}",
        "ERB rblr 0 line 0 1",
        *chain_cells(netlist_text),
        *chain(netlist_text, "t"), "",
        *STRAIGHT_TO_GMIN,
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "dc vx 0 1 0.01",
        "wrdata stacks.txt v(line) i(vmon) i(vmsel1) i(vmleak) i(vmhold) i(vmron) i(vmroff) i(vmrep) v(tript)",
        "rusage all",
        ".endc", ".end"]
    return lines


STACK_COLUMNS = ["x", "line", "on", "sel1", "leak", "hold", "ref_on", "ref_off", "replica", "trip"]


def capacitance(includes, netlist_text, supply, currents_ua, end_ns):
    # Each line sees what it sees in the macro: column 0 and the reference column as drawn,
    # fifteen more sense inputs on REF, the replica with the timing block's sense inverter.
    # Each test current is the line's own read current, because the sense inputs behind the
    # isolation devices follow a fast line only in part and would hide some of their charge.
    # A 40 ps step moved no capacitance by more than 1 % against 20 ps, at half the time points.
    rwl = " ".join("0" for _ in range(ROWS))
    cells = [benchgen.slice_node("xs", f"xcol.xc{row}.q") for row in range(ROWS)]
    current = currents_ua
    lines = common(f"HELDA model: line capacitance from a known current at {supply} V", includes, supply)
    lines += [
        "* lines idle: wordlines low, precharge off, isolation open, sense amplifiers off",
        f"VPCHB pchb 0 {fmt(supply)}", "VISO iso 0 0", "VSAE sae 0 0", "VD d 0 0", "",
        "* column 0 and the reference column",
        f"XS {rwl} {rwl} pchb iso sae ref d q0 rbl wbl wblb vdda vdd 0 helda_slice",
        "CQ0 q0 0 5f",
        "XWREF ref 0 cparasitic c=12f", "",
        "* the other fifteen sense amplifiers on REF and their bitlines",
        "XSD iso sae dbl ref dq vdd 0 helda_sense m=15",
        "XPD pchb dbl vdda helda_precharge m=15",
        "XLD dbl 0 cparasitic c=22f m=15",
        "CQD dq 0 75f", "",
        "* replica line and the timing block's sense inverter on it",
        "XREP 0 pchb rblr vdd 0 helda_replica",
        *chain_cells(netlist_text),
        *chain(netlist_text, "t", "t_iso", "t_sae"), "",
        "* known currents, on in 20 ps from 50 ps",
        "* Each current fades below 50 mV so that a line that has swung stays above ground.",
        *[f"B{line.upper()} {line} 0 I = {fmt(current[line] * 1e-6)} * tanh(max(v({line}), 0) / 0.02)"
          " * min(max((time - 5e-11) / 2e-11, 0), 1)" for line in ("rbl", "ref", "rblr")], "",
        "* lines precharged, row 1 stores 1 and every other row 0",
        f".ic v(rbl)={fmt(supply)} v(ref)={fmt(supply)} v(rblr)={fmt(supply)} v(dbl)={fmt(supply)}",
        ".ic " + " ".join(f"v({cell})={fmt(supply) if row == 1 else '0'}" for row, cell in enumerate(cells)),
        "",
        *STRAIGHT_TO_GMIN,
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "save v(rbl) v(ref) v(rblr)",
        f"tran 5p {fmt(end_ns)}n 0 40p",
        "wrdata caps.txt v(rbl) v(ref) v(rblr)",
        "rusage all",
        ".endc", ".end"]
    return lines


REPLICA_SCHEMATIC = ROOT / "spice" / "helda_replica.sp"


def replica_stack_cell():
    """The replica's read stack from its schematic, under a name of the model's own.

    A drawn replica is extracted flat, so the netlist need not hold the stack as a subcircuit.
    """
    block = subckt_block(schematic_text(REPLICA_SCHEMATIC), "helda_replica_stack")
    cell = [line.replace("helda_replica_stack", "model_replica_stack") for line in block]
    return ["* the replica's read stack, as its schematic holds it", *cell, ""]


def spread_sweep(includes, supply, count, low):
    # N instances of each block, each drawing its own mismatch
    lines = common(f"HELDA model: mismatch of {count} instances of each block at {supply} V", includes, supply)
    lines += replica_stack_cell()
    lines += ["VX x 0 0", f"EL line 0 x 0 {fmt(supply)}", ""]
    saves = []
    lines.append("* conducting cells, leaking cells, reference rows and replica pairs on the line")
    for k in range(count):
        lines += [f"VMON{k} line n_on{k} 0", f"XON{k} vdd vdd 0 vdd n_on{k} vdda 0 helda_cell",
                  f"VMLEAK{k} line n_leak{k} 0", f"XLEAK{k} vdd 0 0 vdd n_leak{k} vdda 0 helda_cell",
                  f"VMREF{k} line n_ref{k} 0", f"XREF{k} vdd n_ref{k} vdda 0 helda_refstack",
                  f"VMPAIR{k} line n_pair{k} 0",
                  f"XPA{k} vdd n_pair{k} vdd 0 model_replica_stack",
                  f"XPB{k} vdd n_pair{k} vdd 0 model_replica_stack"]
        saves += [f"i(vmon{k})", f"i(vmleak{k})", f"i(vmref{k})", f"i(vmpair{k})"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vx {fmt(low)} 1 0.05",
              "wrdata spread.txt v(line) " + " ".join(saves),
              "rusage all", ".endc", ".end"]
    return lines


def rblr_source(supply, times_ns, volts, start_ns):
    v = fmt(supply)
    pwl = [f"0 {v}", f"{fmt(start_ns)}n {v}"]
    pwl += [f"{fmt(start_ns + t)}n {fmt(level)}" for t, level in zip(times_ns[1:], volts[1:])]
    return [f"VRB rblr_src 0 pwl({' '.join(pwl)})", "RRB rblr_src rblr 100"]


# pins that the GO path holds inactive rather than traces back
HELD_HIGH = {"RESET_B", "SET_B"}
OUTPUTS = {"X", "Y", "Q", "Q_N"}
CONTROL_PORTS = {"CLK": "clk", "GO": "go", "VDDL": "vdd", "VSS": "0"}


def spice_lines(text):
    """Lines of a SPICE text with continuations joined, each stripped."""
    return [line.strip() for line in join_continuations(text)]


def cell_pins(text):
    """Pin names of every standard cell that a SPICE text defines."""
    pins = {}
    for line in spice_lines(text):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].startswith("sg13g2_"):
            pins[fields[1]] = fields[2:]
    return pins


def go_path(netlist_text, pins):
    """The routed control's cells from CLK to GO, their loads and wires, as deck lines.

    Returns the lines and the node of the GO flop's output, which starts low."""
    body = spice_lines(netlist_text)
    start = next((k for k, line in enumerate(body) if line.lower().startswith(".subckt helda_ctrl ")), None)
    if start is None:
        raise ModelError("the netlist holds no helda_ctrl")
    end = next(k for k in range(start, len(body)) if body[k].lower().startswith(".ends"))

    # cells and wire loads of the routed control
    cells, wires, drivers = [], {}, {}
    for line in body[start + 1:end]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].upper().startswith("X"):
            continue
        if "cparasitic" in fields:
            wires[fields[1]] = fields[fields.index("cparasitic") + 1]
            continue
        cell = fields[-1]
        if not cell.startswith("sg13g2_"):
            continue
        if cell not in pins or len(pins[cell]) != len(fields) - 2:
            raise ModelError(f"helda_ctrl instance {fields[0]} does not match the kit's {cell}")
        connections = dict(zip(pins[cell], fields[1:-1]))
        cells.append((fields[0], cell, connections))
        for pin, net in connections.items():
            if pin in OUTPUTS:
                drivers[net] = (fields[0], cell, connections)

    # trace GO back to CLK through every input but the held ones
    path, pending, flop = set(), ["GO"], None
    while pending:
        net = pending.pop()
        if net in path:
            continue
        path.add(net)
        if net == "CLK":
            continue
        if net not in drivers:
            raise ModelError(f"{net} on the GO path of helda_ctrl has no driver")
        name, cell, connections = drivers[net]
        if "CLK" in connections:
            flop = (name, net)
        pending += [other for pin, other in connections.items()
                    if pin not in OUTPUTS | HELD_HIGH | {"VDD", "VSS"}]
    if "CLK" not in path or flop is None:
        raise ModelError("GO of helda_ctrl is not clocked from CLK")

    def node(net):
        return CONTROL_PORTS.get(net, f"ctrl_{net}")

    # every cell on the path or loading it, with its other inputs held
    lines = []
    for name, cell, connections in cells:
        if not path & set(connections.values()):
            continue
        nets = []
        for pin, net in connections.items():
            if net in path or pin in OUTPUTS or net in CONTROL_PORTS:
                nets.append(node(net))
            else:
                nets.append("vdd" if pin in HELD_HIGH else "0")
        lines.append(" ".join([f"XC{name[1:]}", *nets, cell]))
    for net in sorted(path):
        if net in wires:
            lines.append(f"XCW_{net} {node(net)} 0 cparasitic {wires[net]}")
    return lines, node(flop[1])


def wordline_loads():
    # The margin bench's wire and fifteen columns' access gates on every row. Column 0's cell
    # and the reference row, which the slice adds there, are left out: on the selected row
    # they slowed the wordline by 19 ps and moved RWLE, RWLR and ISO by under 0.1 ps (ss 0.9 V),
    # for 1.4 s more CPU in every timing deck.
    lines = []
    for row in range(ROWS):
        lines += [f"XWR{row} rwl{row} 0 cparasitic c=35f",
                  f"XWG{row} 0 rwl{row} 0 0 sg13_lv_nmos w=9u l=0.13u ng=15 ad=2.7p as=2.7p pd=28u ps=28u"]
    return lines


def timing(includes, netlist_text, supply, rblr_times_ns, rblr_volts, v_cm, start_ns, hold_ns):
    # The clock stays high until the latches have resolved, so that SAE is not cut off, and
    # then falls, so that the same transient shows how long the block holds the release.
    # RBLR follows the model's replica line from start_ns, once RWLR is high. Six of the
    # sixteen sense amplifiers on ISO and SAE hold fixed differentials for the resolve time.
    v = fmt(supply)
    clock = CLOCK_NS
    fall = start_ns + rblr_times_ns[-1] + 2.5
    end = fall + hold_ns
    edge = EDGE_PS / 1000
    # GO comes from the routed control's cells on its path and their loads, in this deck.
    # At ss 0.9 V that path put GO 7 ps after the whole control instanced here, which cost
    # 22 s of CPU a deck against 3 s, and a deck of the whole control alone cost 6 s at each
    # supply and still lacked the timing block's load on GO.
    kit = cell_pins(netlist_text)
    extra = []
    if not kit:
        extra = [f".include {STDCELL}"]
        kit = cell_pins(Path(os.path.expandvars(STDCELL)).read_text())
    control, flop_q = go_path(netlist_text, kit)
    lines = common(f"HELDA model: timing block at {supply} V, RBLR from the model", includes + extra, supply)
    lines += [
        "* clock through the source resistance, falling once the read is over",
        f"VCLK clk_src 0 pwl(0 0 {clock}n 0 {fmt(clock + edge)}n {v} {fmt(fall)}n {v} {fmt(fall + edge)}n 0)",
        "RCLK clk_src clk 1k", "",
        "* routed control from CLK to GO: clock tree, GO toggle flop, hold buffer, net wires",
        *control,
        f"VRE re 0 {v}", "VWE we 0 0", "",
        "* timing block, with the replica as its RWLR and PCHB load and RBLR from the model",
        "XTIM go clk re we rblr pchb rwle rwlr wwle iso sae vdd 0 helda_timing",
        "XREP rwlr pchb rblr_own vdd 0 helda_replica",
        "XPL pchb pl vdda helda_precharge m=32",
        *rblr_source(supply, rblr_times_ns, rblr_volts, start_ns), "",
        "* read decoder on RWLE, row 0 selected",
        f"XDEC 0 0 0 0 rwle {' '.join(f'rwl{row}' for row in reversed(range(ROWS)))} vdd 0 helda_rowdec",
        *wordline_loads(), "",
        "* sixteen sense amplifiers on ISO and SAE, BL above REF in the first six",
        f"VCM cm_src 0 {fmt(v_cm)}", "RCM cm_src cm 100",
        f"XSL iso sae cm cm slq vdd 0 helda_sense m={16 - len(RESOLVE_MV)}",
        f"CSLQ slq 0 {5 * (16 - len(RESOLVE_MV))}f"]
    saves = ["v(clk)", "v(go)", "v(rwle)", "v(pchb)", "v(rwlr)", "v(iso)", "v(sae)", "v(xtim.act)", "v(xtim.saeb)"]
    ics = [f"v({flop_q})=0", "v(xsl.srq)=0", f"v(xsl.srqb)={v}"]
    for k, mv in enumerate(RESOLVE_MV):
        half = mv / 2000
        lines += [f"VBL{k} bl_src{k} 0 {fmt(v_cm + half)}", f"RBL{k} bl_src{k} bl{k} 1k",
                  f"VREF{k} ref_src{k} 0 {fmt(v_cm - half)}", f"RREF{k} ref_src{k} ref{k} 1k",
                  f"XSA{k} iso sae bl{k} ref{k} q{k} vdd 0 helda_sense", f"CQ{k} q{k} 0 5f"]
        saves += [f"v(xsa{k}.srqb)", f"v(xsa{k}.set_b)", f"v(xsa{k}.reset_b)"]
        ics += [f"v(xsa{k}.srq)=0", f"v(xsa{k}.srqb)={v}"]
    lines += [".ic " + " ".join(ics), "", *STRAIGHT_TO_GMIN,
              ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 5p {fmt(end)}n 0 100p",
              "wrdata timing.txt " + " ".join(saves),
              "rusage all", ".endc", ".end"]
    return lines, saves, fall


def chains(includes, netlist_text, supply, count, rblr_times_ns, rblr_volts, v_cm, end_ns):
    # Each instance is the sense chain with sixteen sense amplifiers on its ISO and SAE, both
    # inputs at the REF common mode through 1k each. Only the first of the sixteen gives the
    # offset. The other fifteen are one instance with m=15, which loads ISO and SAE as the rest
    # of a row does but is not a set of fifteen separate mismatch draws.
    v = fmt(supply)
    lines = common(f"HELDA model: {count} sense chains and amplifiers with mismatch at {supply} V",
                   includes, supply)
    lines += [f"VPCHB pchb 0 {v}", *rblr_source(supply, rblr_times_ns, rblr_volts, 0.1),
              f"VCM cm_src 0 {fmt(v_cm)}", ""]
    lines += chain_cells(netlist_text)
    saves = []
    ics = []
    for k in range(count):
        lines += chain(netlist_text, f"c{k}", f"iso{k}", f"sae{k}")
        lines += [f"RBL{k} cm_src bl{k} 1k", f"RREF{k} cm_src ref{k} 1k",
                  f"XSA{k} iso{k} sae{k} bl{k} ref{k} q{k} vdd 0 helda_sense", f"CQ{k} q{k} 0 5f",
                  f"RLD{k} cm_src ld{k} 66.7",
                  f"XSL{k} iso{k} sae{k} ld{k} ld{k} lq{k} vdd 0 helda_sense m=15", f"CLQ{k} lq{k} 0 75f"]
        saves += [f"v(iso{k})", f"v(sae{k})", f"v(xsa{k}.set_b)", f"v(xsa{k}.reset_b)"]
        ics += [f"v(xsa{k}.srq)=0", f"v(xsa{k}.srqb)={v}", f"v(xsl{k}.srq)=0", f"v(xsl{k}.srqb)={v}"]
    lines += [".ic " + " ".join(ics), "", *STRAIGHT_TO_GMIN,
              ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 5p {fmt(end_ns)}n 0 50p",
              "wrdata chains.txt " + " ".join(saves),
              "rusage all", ".endc", ".end"]
    return lines, saves


def corners(times_ns, volts, tolerance):
    """Indices of the points that keep a wave within tolerance of the straight lines between them."""
    keep = [0]
    end = 2
    while end < len(times_ns):
        start = keep[-1]
        span = slice(start + 1, end)
        line = np.interp(times_ns[span], [times_ns[start], times_ns[end]], [volts[start], volts[end]])
        if np.any(np.abs(volts[span] - line) > tolerance):
            keep.append(end - 1)
        end += 1
    if len(times_ns) > 1:
        keep.append(len(times_ns) - 1)
    return keep


def edge_source(name, node, times_ns, volts, tolerance=1e-4):
    # Each corner of a PWL is a breakpoint that restarts ngspice's step, and the timing deck
    # samples its quiet stretches densely at low supplies (185 corners and 962 time points
    # at fs 0.6 V), so only the corners that hold the wave within 0.1 mV are kept. Near the
    # threshold a millivolt on the wordline moves the cell current by about 3 %.
    times_ns, volts = np.asarray(times_ns, dtype=float), np.asarray(volts, dtype=float)
    points = " ".join(f"{fmt(times_ns[k])}n {fmt(volts[k])}" for k in corners(times_ns, volts, tolerance))
    return f"{name} {node} 0 pwl({points})"


def steps(includes, netlist_text, supply, times_ns, waves, end_ns):
    # Every line is held at the supply while PCHB and the wordlines take the timing deck's
    # edges, so the charge that each source delivers beyond the stacks' DC current is the
    # charge that the edges and the stack nodes take from the line.
    v = fmt(supply)
    rwl = " ".join(["0"] * (ROWS - 1) + ["rwl"])
    wwl = " ".join("0" for _ in range(ROWS))
    cells = [benchgen.slice_node("xs", f"xcol.xc{row}.q") for row in range(ROWS)]
    lines = common(f"HELDA model: charge of the precharge, wordline and isolation edges at {supply} V",
                   includes, supply)
    lines += [
        "* edges from the timing deck",
        edge_source("VPCHB", "pchb", times_ns, waves["pchb"]),
        edge_source("VRWL", "rwl", times_ns, waves["rwlr"]), "",
        "* column 0 and the reference column, row 0 storing 0 and every other row 1",
        f"VRBL hold 0 {v}",
        "VMRBL hold rbl 0", "VMREF hold ref 0",
        f"XS {rwl} {wwl} pchb 0 0 ref 0 q0 rbl wbl wblb vdda vdd 0 helda_slice",
        "CQ0 q0 0 5f",
        ".ic " + " ".join(f"v({cell})={'0' if row == 0 else v}" for row, cell in enumerate(cells)), "",
        "* a selected cell storing 1 and the replica",
        "VMSEL1 hold n_sel1 0",
        "XSEL1 0 rwl 0 vdd n_sel1 vdda 0 helda_cell",
        f".ic v(xsel1.q)={v}",
        "VMRBLR hold rblr 0",
        "XREP rwl pchb rblr vdd 0 helda_replica", ""]
    saves = ["i(vmrbl)", "i(vmref)", "i(vmsel1)", "i(vmrblr)"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 5p {fmt(end_ns)}n 0 50p",
              "wrdata steps.txt " + " ".join(saves),
              "rusage all", ".endc", ".end"]
    return lines, saves


def kicks(includes, supply, times_ns, iso, ramps, end_ns):
    # Each line's sense input follows the line's own fall through the sense instant, once
    # with ISO's edge and once with ISO held low; the difference in the charge that the
    # input draws is what the isolation edge does to the line, its coupled charge and the
    # load that the closing device takes off the line.
    lines = common(f"HELDA model: ISO's charge on a falling sense input at {supply} V", includes, supply)
    lines += ["* ISO from the timing deck", edge_source("VISO", "iso", times_ns, iso), ""]
    saves = []
    for name, (level_times, levels) in ramps.items():
        lines.append(f"* {name.upper()}")
        lines.append(edge_source(f"VL{name}", f"l{name}", level_times, levels))
        for gate, suffix in (("iso", "e"), ("0", "h")):
            node = f"{name}{suffix}"
            lines += [f"VM{node} l{name} in{node} 0",
                      f"XK{node} {gate} 0 in{node} l{name} q{node} vdd 0 helda_sense", f"CQ{node} q{node} 0 5f"]
            saves.append(f"i(vm{node})")
        lines.append("")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran 5p {fmt(end_ns)}n 0 10p",
              "wrdata kicks.txt " + " ".join(saves),
              "rusage all", ".endc", ".end"]
    return lines, saves


def noise(includes, supply, v_cm):
    # KLU breaks .noise, so this deck factors with the sparse solver. At this operating point
    # the input pair sits in triode under a latch that has settled at mid-rail, so its own
    # input referral means little; the model refers the output noise through the latch's
    # gain in the timing deck instead.
    lines = common(f"HELDA model: sense amplifier noise at {supply} V, balanced, SAE high", includes, supply)
    lines += [".options sparse", "",
              "* isolation open and SAE high, both inputs at the REF common mode",
              "VISO iso 0 0", f"VSAE sae 0 {fmt(supply)}",
              f"VBL bl 0 dc {fmt(v_cm)} ac 1", f"VREF ref 0 {fmt(v_cm)}",
              "XSA iso sae bl ref q vdd 0 helda_sense", "CQ q 0 5f", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "noise v(xsa.set_b, xsa.reset_b) vbl dec 20 1meg 100g",
              "setplot noise1",
              "wrdata noise.txt inoise_spectrum onoise_spectrum",
              "rusage all", ".endc", ".end"]
    return lines


def transistor_read(includes, netlist_text, supply, iso_ns, close_ns):
    # The margin bench's circuit without its offset search: two reads, row 0 storing 0 and
    # row 1 storing 1, with the corner's plain models. iso_ns is the model's delay from the
    # clock edge to ISO, close_ns its delay from CLK's fall to the wordline's close.
    circuit, schedule = benchgen.margin_deck()
    stop = next(k for k, line in enumerate(circuit) if line.strip().lower().startswith(".control"))
    body = []
    for line in circuit[1:stop]:
        if line.startswith(".include spice/"):
            name = line.split("/")[-1].removesuffix(".sp")
            if f".subckt {name} " in netlist_text:
                continue
            line = f".include {ROOT / 'spice' / (name + '.sp')}"
        body.append(line)
    # End the transient once the second read's ISO has risen, with a fifth of the model's
    # delay and 0.3 ns to spare. ISO can rise after CLK falls as long as the replica trips
    # before the wordline closes, so the end is bounded by that close, not by the high phase.
    end = schedule["read1_ns"] + min(schedule["high_ns"] + close_ns, 1.2 * iso_ns + 0.3)
    lines = ["HELDA model: transistor read of both stored values in the margin bench's circuit",
             *includes, *body, "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "save v(rbl0) v(ref) v(iso) v(vdd)",
             f"tran 20p {fmt(end)}n 0 100p",
             f"meas tran tiso0 when v(iso)={fmt(supply / 2)} rise=1 from={schedule['read0_ns']}n",
             f"meas tran tiso1 when v(iso)={fmt(supply / 2)} rise=1 from={schedule['read1_ns']}n",
             "meas tran line0 find v(rbl0) at=$&tiso0",
             "meas tran level0 find v(ref) at=$&tiso0",
             "meas tran line1 find v(rbl0) at=$&tiso1",
             "meas tran level1 find v(ref) at=$&tiso1",
             "let dv0 = level0 - line0",
             "let dv1 = line1 - level1",
             "echo \"dv0 = $&dv0\" > read.txt",
             "echo \"dv1 = $&dv1\" >> read.txt",
             "echo \"tiso0 = $&tiso0\" >> read.txt",
             "echo \"tiso1 = $&tiso1\" >> read.txt",
             "rusage all", ".endc", ".end"]
    return benchgen.with_nodesets("margin", lines), schedule
