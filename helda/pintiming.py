# HELDA pin timing

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("pins/pins.toml")
DECK = Path("pins/pins.sp")
BENCH = "pins"
NETLIST = Path("build/ctrl/helda_ctrl.sp")
RESULTS = Path("pins/results.json")
DOC = Path("doc/pin_timing.rst")
OUT = Path("build/pins")
STEPS_FILE = "pins.txt"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

JOBS = 2
LOW_VDD = 0.9
CORNERS = ["tt", "ss", "ff"]
CONDITIONS = [(corner, vdd) for corner in CORNERS for vdd in (None, LOW_VDD)]

# An output is read by its side of half the supply. One that is still more than a tenth of the
# supply from both rails at the sample was resolving, which the page reports.
RAIL_SHARE = 0.1
PS = 1e-12
SLACK_S = 0.05 * PS
HOLD_LIMIT_PS = 0.0

# The pins lag their sources by the 200 ohm and the pin load, a few picoseconds. A larger gap
# means that a crossing was taken from another edge.
PIN_SKEW_MAX_S = 100 * PS

# largest time step of the deck's transients, stated on the page
STEP_PS = 200


@dataclass(frozen=True)
class Probe:
    pin: str
    edge: str
    new: str
    outputs: int


# The deck's probes: the pin, its edge near the clock edge, the level that counts as taken and
# the number of watched outputs
PROBES = {
    "rst_n": Probe("RST_N", "release", "high", 4),
    "raddr0_fall": Probe("RADDR0", "fall", "low", 1),
    "ren_fall": Probe("REN", "fall", "low", 1),
    "wdata0_fall": Probe("WDATA0", "fall", "low", 1),
    "raddr0_rise": Probe("RADDR0", "rise", "high", 1),
    "ren_rise": Probe("REN", "rise", "high", 1),
    "wdata0_rise": Probe("WDATA0", "rise", "high", 1),
    "wen_fall": Probe("WEN", "fall", "low", 1),
    "wen_rise": Probe("WEN", "rise", "high", 1),
}

# Inputs with their probes, the outputs watched, and the names of the two figures
INPUTS = [
    ("raddr0", "RADDR0", "RA0", ["raddr0_fall", "raddr0_rise"], ("setup", "hold")),
    ("wdata0", "WDATA0", "D0 (WEN high)", ["wdata0_fall", "wdata0_rise"], ("setup", "hold")),
    ("ren", "REN", "RE", ["ren_fall", "ren_rise"], ("setup", "hold")),
    ("wen", "WEN", "WE", ["wen_fall", "wen_rise"], ("setup", "hold")),
    ("rst_n", "RST_N", "GO, RE, WE, RA0", ["rst_n"], ("recovery", "removal")),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(rf"^resolution ({NUMBER}) vdd ({NUMBER}) period ({NUMBER}) sample ({NUMBER})$")
BRACKET = re.compile(rf"^bracket (\w+) ({NUMBER}) ({NUMBER})$")
RECORD = re.compile(rf"^run (\d+) probe (\w+) offset ({NUMBER}) pin ({NUMBER}) new (high|low) levels((?: {NUMBER})+)$")
ELAPSED = re.compile(rf"^Total elapsed time \(seconds\) = ({NUMBER})", re.MULTILINE)
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class PinError(Exception):
    pass


# Search records

@dataclass(frozen=True)
class Point:
    run: int
    offset: float
    pin: float
    outcome: str
    resolving: bool


def parse_steps(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PinError("the search wrote no records")
    header = HEADER.match(lines[0])
    if not header:
        raise PinError(f"the first line is not the search's settings: {lines[0]!r}")
    resolution, vdd, period, sample = (float(value) for value in header.groups())
    if resolution <= 0 or vdd <= 0 or not 0 < sample < period:
        raise PinError(f"a resolution of {resolution:g} s at {vdd:g} V, read {sample:g} s into {period:g} s cycles, "
                       f"makes no search")

    # one bracket for each probe, then the records of the runs
    brackets = {}
    records = []
    for number, line in enumerate(lines[1:], start=2):
        bracket = BRACKET.match(line)
        if bracket and not records:
            name, low, high = bracket.group(1), float(bracket.group(2)), float(bracket.group(3))
            if name in brackets:
                raise PinError(f"line {number} gives a second bracket for {name}")
            if not low < high:
                raise PinError(f"line {number} gives {name} an empty bracket")
            brackets[name] = (low, high)
            continue
        match = RECORD.match(line)
        if not match:
            raise PinError(f"line {number} is not a search record: {line!r}")
        run, probe, offset, pin, new, levels = match.groups()
        records.append((int(run), probe, float(offset), float(pin), new, [float(value) for value in levels.split()]))
    if set(brackets) != set(PROBES):
        raise PinError(f"the brackets name {', '.join(sorted(brackets)) or 'no probe'}, not the deck's nine probes")
    return {"resolution": resolution, "vdd": vdd, "period": period, "sample": sample, "brackets": brackets}, records


def outcome(levels, new, vdd):
    taken = sum((level > vdd / 2) == (new == "high") for level in levels)
    if taken == len(levels):
        return "new"
    if taken == 0:
        return "old"
    return "mixed"


def resolving(levels, vdd):
    return any(RAIL_SHARE < level / vdd < 1 - RAIL_SHARE for level in levels)


def collect(search, records):
    points = {name: [] for name in PROBES}
    seen = set()
    for run, name, offset, pin, new, levels in records:
        probe = PROBES.get(name)
        if probe is None:
            raise PinError(f"run {run} names an unknown probe {name}")
        if (run, name) in seen:
            raise PinError(f"run {run} records {name} twice")
        seen.add((run, name))
        if new != probe.new:
            raise PinError(f"run {run} takes {new} as the new level of {name}, which is {probe.new}")
        if len(levels) != probe.outputs:
            raise PinError(f"run {run} gives {len(levels)} levels for {name}, which watches {probe.outputs}")
        low, high = search["brackets"][name]
        if not low - SLACK_S <= offset <= high + SLACK_S:
            raise PinError(f"run {run} puts {name} at {offset:g} s, outside its bracket")
        if abs(pin - offset) > PIN_SKEW_MAX_S:
            raise PinError(f"run {run} measures {name} at {pin:g} s at the pins for {offset:g} s at the source")
        points[name].append(Point(run, offset, pin, outcome(levels, new, search["vdd"]), resolving(levels, search["vdd"])))
    missing = [name for name, found in points.items() if not found]
    if missing:
        raise PinError(f"no record of {', '.join(missing)}")
    return points


# Latest offset at which every watched flop took the new value, and earliest at which every one
# kept the old, each with its pin offset
def boundary(name, points, resolution):
    taken = [point for point in points if point.outcome == "new"]
    kept = [point for point in points if point.outcome == "old"]
    if not taken:
        raise PinError(f"{name} never took the new value in the bracket, so it has no setup side")
    if not kept:
        raise PinError(f"{name} never kept the old value in the bracket, so it has no hold side")
    last_taken = max(taken, key=lambda point: point.offset)
    first_kept = min(kept, key=lambda point: point.offset)
    not_taken = [point for point in points if point.outcome != "new"]
    not_kept = [point for point in points if point.outcome != "old"]

    # check that the outcome moves one way with the offset
    if min(point.offset for point in not_taken) <= last_taken.offset:
        raise PinError(f"{name} took the new value at {last_taken.offset:g} s after failing to at an earlier offset")
    if max(point.offset for point in not_kept) >= first_kept.offset:
        raise PinError(f"{name} kept the old value at {first_kept.offset:g} s and lost it at a later offset")

    # check that both sides were searched down to the resolution
    setup_gap = min(point.offset for point in not_taken) - last_taken.offset
    hold_gap = first_kept.offset - max(point.offset for point in not_kept)
    for side, gap in (("setup", setup_gap), ("hold", hold_gap)):
        if gap > resolution + SLACK_S:
            raise PinError(f"{name} {side} side is known only to {gap / PS:.1f} ps, not {resolution / PS:.1f} ps")
    return {
        "setup_ps": -last_taken.pin / PS,
        "hold_ps": first_kept.pin / PS,
        "points": len(points),
        "mixed": sum(point.outcome == "mixed" for point in points),
        "resolving": sum(point.resolving for point in points),
    }


def judge(text, vdd=None):
    search, records = parse_steps(text)
    if vdd is not None and abs(search["vdd"] - vdd) > 1e-6 * vdd:
        raise PinError(f"the search ran at {search['vdd']:g} V, not {vdd:g} V")
    points = collect(search, records)
    probes = {name: boundary(name, found, search["resolution"]) for name, found in points.items()}

    # each input's figures are the worse of its two edges
    figures = {}
    for key, _, _, names, (early, late) in INPUTS:
        figures[f"{key}_{early}_ps"] = max(probes[name]["setup_ps"] for name in names)
        figures[f"{key}_{late}_ps"] = max(probes[name]["hold_ps"] for name in names)
    for name, found in probes.items():
        if name != "rst_n":
            figures[f"{name}_setup_ps"] = found["setup_ps"]
            figures[f"{name}_hold_ps"] = found["hold_ps"]
    runs = sorted({record[0] for record in records})
    data_runs = {record[0] for record in records if record[1] != "rst_n"}
    return {
        "brackets_ps": {name: [low / PS, high / PS] for name, (low, high) in search["brackets"].items()},
        "resolution_ps": search["resolution"] / PS,
        "vdd": search["vdd"],
        "period_ns": search["period"] * 1e9,
        "sample_ns": search["sample"] * 1e9,
        "runs": len(runs),
        "full_runs": len(data_runs),
        "probes": probes,
        "figures": figures,
    }


# Post script of the bench

def measure():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    try:
        if not folder:
            raise PinError("SIGNOFF_DIR is not set")
        if not supply:
            raise PinError("SIGNOFF_VDD is not set")
        path = Path(folder) / STEPS_FILE
        try:
            text = path.read_text()
        except OSError as error:
            raise PinError(f"cannot read {path}: {error.strerror}") from None
        try:
            vdd = float(supply)
        except ValueError:
            raise PinError(f"SIGNOFF_VDD {supply!r} is not a number") from None
        result = judge(text, vdd)
    except PinError as error:
        print(f"pintiming: {error}", file=sys.stderr)
        return 1
    print(f"pintiming: {len(PROBES)} probes over {result['runs']} runs, {result['full_runs']} of them with "
          f"every edge", flush=True)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.1f}", flush=True)
    return 0


# Runs

def key_of(corner, vdd):
    return f"{corner}.{'own' if vdd is None else f'{vdd:g}'}"


def command_of(corner, vdd):
    words = [SIGNOFF, "sim", str(CONFIG), BENCH, "--corner", corner]
    if vdd is not None:
        words += ["--at", f"vdd={vdd:g}"]
    return words + ["-j", "1", "--out", str(OUT / key_of(corner, vdd))]


def run_folder(corner, vdd):
    name = corner if vdd is None else f"{corner}_vdd_{vdd:g}"
    return OUT / key_of(corner, vdd) / "spec" / BENCH / name


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest() if Path(path).is_file() else None


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return None
    if found.returncode != 0:
        return None
    return found.stdout.strip() or None


def ngspice_seconds(log):
    if not log.is_file():
        return None
    found = ELAPSED.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def printed_figures(folder):
    figures = {}
    path = folder / "post.log"
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_one(corner, vdd, corners, lock):
    words = command_of(corner, vdd)
    key = key_of(corner, vdd)
    OUT.mkdir(parents=True, exist_ok=True)
    log = OUT / f"{key}.log"
    sources = {"deck_sha256": digest(DECK), "netlist_sha256": digest(NETLIST)}
    tree = commit()
    with lock:
        print(f"pintiming: started {' '.join(words)}", flush=True)
    start = time.monotonic()

    # wait for the process here, so that its CPU time and its children's come back with it
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(words, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
        except OSError as error:
            output.write(f"cannot start {words[0]}: {error.strerror}\n")
            process = None
        if process is not None:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    console = log.read_text(errors="replace")
    exit_code = process.returncode if process is not None else None
    folder = run_folder(corner, vdd)
    result = {
        "corner": corner,
        "vdd": vdd,
        "supply_v": corners[corner]["vdd"] if vdd is None else vdd,
        "temp_c": corners[corner]["temp"],
        "command": " ".join(words),
        "exit": exit_code,
        "wall_s": round(time.monotonic() - start, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1) if process is not None else 0.0,
        "ngspice_s": ngspice_seconds(folder / "run.log"),
        "closing": console.strip().splitlines()[-1] if console.strip() else "",
        "commit": tree,
        **sources,
    }

    # judge the records again here rather than trust the console
    try:
        if exit_code != 0:
            lines = [line for line in console.splitlines() if line.startswith(f"{BENCH} ")]
            raise PinError(lines[0] if lines else console.strip().splitlines()[-1] if console.strip()
                           else f"signoff sim exited with {exit_code}")
        if result["ngspice_s"] is None:
            raise PinError(f"{folder / 'run.log'} gives no CPU time of ngspice")
        if sources != {"deck_sha256": digest(DECK), "netlist_sha256": digest(NETLIST)}:
            raise PinError(f"{DECK} or {NETLIST} changed while the run went on")
        steps = folder / STEPS_FILE
        if not steps.is_file():
            raise PinError(f"the run left no {steps}")
        measured = judge(steps.read_text(), result["supply_v"])
        printed = printed_figures(folder)
        for name, value in measured["figures"].items():
            if name not in printed or abs(printed[name] - value) > 0.051:
                raise PinError(f"the bench printed {name} as {printed.get(name)}, the records give {value:.1f}")
        result.update(status="ok", reason="", **measured)
    except PinError as error:
        result.update(status="failed", reason=str(error))
    with lock:
        verdict = "ok" if result["status"] == "ok" else f"FAILED: {result['reason']}"
        print(f"pintiming: {key} {verdict}, {result['cpu_s']:.0f} CPU-s", flush=True)
    return key, result


def run_all(corners):
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_one, corner, vdd, corners, lock) for corner, vdd in CONDITIONS]
        return dict(future.result() for future in futures)


def load_corners():
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PinError(f"cannot read {CONFIG}: {error}") from None
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PinError(f"{CONFIG} lacks the corners {', '.join(missing)}")
    if "include" in config:
        raise PinError(f"{CONFIG} must not include the locked limits")
    return corners


def load_results():
    try:
        stored = json.loads(RESULTS.read_text())
    except OSError as error:
        raise PinError(f"cannot read {RESULTS}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PinError(f"{RESULTS} is not JSON: {error}") from None
    if not isinstance(stored, dict) or not isinstance(stored.get("conditions"), dict):
        raise PinError(f"{RESULTS} holds no conditions")
    return stored["conditions"]


def write_results(results):
    stored = {
        "note": "Generated by helda/pintiming.py (python3 -m helda.pintiming). Do not edit.",
        "conditions": {key_of(corner, vdd): results[key_of(corner, vdd)]
                       for corner, vdd in CONDITIONS if key_of(corner, vdd) in results},
    }
    RESULTS.write_text(json.dumps(stored, indent=1) + "\n")
    print(f"pintiming: wrote {RESULTS}", flush=True)


# Page

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def condition_name(result):
    return f"{result['corner']} {result['supply_v']:g} V {result['temp_c']:g} C"


def paragraph(text):
    return textwrap.fill(text, width=100).splitlines() + [""]


def late_violations(results):
    found = []
    for key, result in results.items():
        if result.get("status") != "ok":
            continue
        for name, pin, _, _, (_, late) in INPUTS:
            value = result["figures"][f"{name}_{late}_ps"]
            if value > HOLD_LIMIT_PS:
                found.append((key, pin, late, value))
    return found


def write_doc(results):
    ordered = [results.get(key_of(corner, vdd)) for corner, vdd in CONDITIONS]
    done = [result for result in ordered if result and result["status"] == "ok"]
    names = [condition_name(result) if result else f"{corner} {'own supply' if vdd is None else f'{vdd:g} V'}"
             for result, (corner, vdd) in zip(ordered, CONDITIONS)]
    lines = [".. Generated by helda/pintiming.py (python3 -m helda.pintiming) from pins/results.json.",
             ".. Rerun make pin-timing, or python3 -m helda.pintiming --doc, rather than edit this page.", "",
             "Pin timing", "==========", ""]
    lines += [
        "The control registers every input of HELDA at the rising edge of CLK, and RST_N clears its flops",
        "asynchronously. The routed control's clock tree (a root buffer and eight leaf buffers) delays the",
        "flops' clock behind the CLK pin, so the flow repairs hold on the input paths with buffers. This page",
        "gives the setup and hold time of each tested input at the pins to its own port register, measured",
        "on the routed transistor netlist with its wire capacitance. WEN also loads the write-data register",
        "and, with REN, RADDR and WADDR, sets the write-through flag, through longer paths whose setup is not",
        "measured here. Each input must have a hold time of zero or less at every corner and at 0.9 V (HELDA",
        "architecture, section Pins), so that a chip's own flops on the same clock can drive it.",
        "",
    ]

    # summary
    lines += ["Results", "-------", ""]
    lines += [
        "Setup time is the latest change of the pin before the rising edge of CLK that is still captured at",
        "that edge, and hold time the earliest change after the edge that leaves the old value captured. A",
        "negative hold time means that the input may change before the edge. For RST_N they are recovery",
        "(the latest release before the edge at which every flop leaves reset at that edge) and removal (the",
        "earliest release after the edge at which none does). Each figure is the worse of the input's rising",
        "and falling edge, in picoseconds, between the 50 % points of CLK and the input at the pins.",
        "",
    ]
    rows = []
    for name, pin, seen, _, figures in INPUTS:
        for figure in figures:
            cells = []
            for result in ordered:
                cells.append(f"{result['figures'][f'{name}_{figure}_ps']:.0f}" if result and result["status"] == "ok"
                             else "failed" if result else "not run")
            rows.append([pin, seen, figure, *cells])
    lines += list_table("Setup and hold at the pins (ps)", ["Pin", "Seen at", "Figure", *names], rows)

    violations = late_violations(results)
    if violations:
        text = ", ".join(f"{pin} {figure} of {value:.0f} ps at ``{key}``" for key, pin, figure, value in violations)
        lines += paragraph(f"The requirement of a hold time of zero or less is missed with {text}.")
    elif len(done) == len(CONDITIONS):
        worst = max(((result["figures"][f"{name}_{late}_ps"], pin, late, condition_name(result))
                     for result in done for name, pin, _, _, (_, late) in INPUTS))
        lines += paragraph(f"Every hold and removal time is below zero, so the requirement is met at all six "
                           f"conditions. The largest is the {worst[1]} {worst[2]} time of {worst[0]:.0f} ps at "
                           f"{worst[3]}.")
    else:
        lines += ["Not every condition has a result, so the requirement is not shown to be met.", ""]

    # each edge
    rows = []
    for name, probe in PROBES.items():
        if name == "rst_n":
            continue
        cells = []
        for result in ordered:
            if result and result["status"] == "ok":
                found = result["probes"][name]
                cells.append(f"{found['setup_ps']:.0f} / {found['hold_ps']:.0f}")
            else:
                cells.append("")
        rows.append([probe.pin, probe.edge, *cells])
    lines += ["Rising and falling edges", "------------------------", ""]
    lines += ["The table gives setup and hold of each edge of the data inputs, in picoseconds.", ""]
    lines += list_table("Setup / hold of each edge (ps)", ["Pin", "Edge", *names], rows)

    # method
    lines += ["Method", "------", ""]
    if done:
        first = done[0]
        data_low, data_high = first["brackets_ps"]["raddr0_fall"]
        reset_low, reset_high = first["brackets_ps"]["rst_n"]
        lines += [
            "The testbench ``pins/pins.sp`` holds the routed control alone. CLK and each tested input are",
            "driven through 200 ohm with 50 ps edges, every output carries 10 fF and every other input is held",
            f"low. CLK rises five times, {first['period_ns']:g} ns apart, and each output is read "
            f"{first['sample_ns']:g} ns after its edge, before CLK",
            "falls. RST_N is released near the first edge while REN, WEN, RADDR0 and WDATA0 are high. RADDR0,",
            "REN and WDATA0 fall near the second edge and rise near the third, while WEN stays high so that",
            "WDATA0 loads. WEN falls near the fourth edge and rises near the fifth. These inputs feed separate",
            "flops, so every edge is searched in the same transient.",
            "",
            "Each output is read by its side of half the supply at that instant. The release of RST_N is",
            "judged on GO, RE, WE and RA0, one flop on each branch of the reset buffer tree. Recovery needs all",
            "four out of reset and removal needs all four still in it, so a release between the two leaves the",
            "flops in different states.",
            "",
            "Each edge is found by bisection inside the ngspice control block, from a bracket of source",
            f"offsets of {data_low:.0f} to {data_high:.0f} ps around the clock edge for the data inputs and from "
            f"{reset_low:.0f} to {reset_high:.0f} ps",
            f"for RST_N, down to {first['resolution_ps']:.0f} ps. The sources are changed with ``alter`` between "
            "transients, and",
            "once the data edges are found the reset edge runs alone in a transient of one clock edge. An end",
            "of a bracket counts only after a run has shown it, and the search stops with an error when an edge",
            "takes the new value at neither end or keeps the old value at neither. Each transient starts from",
            f"zero with RST_N asserted, and its time step is at most {STEP_PS} ps.",
            "``python3 -m helda.pintiming measure`` reads every run from the bench's records again, checks that",
            "each outcome moves one way with the offset and that both sides are known to the resolution, and",
            "prints the figures. The figure on each side is the pin offset of the last run on that side, so",
            "setup plus hold of one edge exceeds zero by up to the resolution.",
            "",
        ]
        readings = sum(found["points"] for result in done for found in result["probes"].values())
        slow = [(sum(found["resolving"] for found in result["probes"].values()), condition_name(result))
                for result in done]
        text = ", ".join(f"{count} at {name}" for count, name in slow if count)
        lines += paragraph(f"Near a boundary a flop can still be resolving at the sample. In "
                           f"{sum(count for count, _ in slow)} of the {readings} readings an output was then still "
                           f"more than a tenth of the supply from both rails" + (f" ({text})." if text else "."))
        netlists = sorted({(result.get("netlist_sha256") or "unknown")[:12] for result in done})
        trees = {}
        for result in done:
            trees.setdefault(result.get("commit") or "unknown", []).append(condition_name(result))
        where = " and ".join(f"{tree} ({', '.join(found)})" for tree, found in trees.items())
        lines += paragraph(f"The runs simulated ``build/ctrl/helda_ctrl.sp`` with a SHA-256 beginning "
                           f"{' or '.join(netlists)}, in the work tree at commit {where}.")
    else:
        lines += ["No condition has a result, so the search's settings are not shown.", ""]

    # cost
    lines += ["Simulation cost", "---------------", ""]
    rows = []
    total_cpu = total_ngspice = 0.0
    for result, name in zip(ordered, names):
        if not result:
            rows.append([name, "", "", "", "not run"])
            continue
        total_cpu += result["cpu_s"]
        total_ngspice += result["ngspice_s"] or 0.0
        runs = f"{result['runs']} ({result['full_runs']} with every edge)" if result["status"] == "ok" else ""
        rows.append([name, runs, "" if result["ngspice_s"] is None else f"{result['ngspice_s']:.0f}",
                     f"{result['cpu_s']:.0f}", result["status"] if result["status"] == "ok" else result["reason"]])
    rows.append(["Total", "", f"{total_ngspice:.0f} ({total_ngspice / 60:.1f} min)",
                 f"{total_cpu:.0f} ({total_cpu / 60:.1f} min)", ""])
    lines += [
        "Each condition is one ngspice run on one thread. The ngspice time is the last total that the deck",
        "prints with ``rusage all``, and the CPU time is that of the whole ``signoff sim`` command, the",
        "netlist preparation and the measurement included.",
        "",
    ]
    lines += list_table("CPU time of each condition",
                        ["Condition", "Transients", "ngspice (s)", "signoff sim CPU (s)", "Result"], rows)

    # running
    lines += ["Running", "-------", ""]
    lines += [
        "You run every condition with ``make pin-timing``, which builds the routed control first and then",
        "calls ``python3 -m helda.pintiming``. It runs two conditions at a time, each on one core, keeps",
        "every run under ``build/pins``, writes ``pins/results.json`` and this page, and exits non-zero",
        "when a run fails or a hold or removal time is above zero. ``python3 -m helda.pintiming --doc``",
        "only rewrites this page from the stored results. The configuration ``pins/pins.toml`` sits outside",
        "``signoff/``, because CI runs every configuration there, and it does not include the locked",
        "limits. None of these runs is part of sign-off. The results above come from these commands:",
        "",
        "::",
        "",
    ]
    lines += [f"   {result['command']}" for result in ordered if result]
    lines += [""]
    failed = [(key, result) for key, result in results.items() if result.get("status") != "ok"]
    if failed:
        lines += ["Failed runs", "-----------", ""]
        lines += list_table("Runs without a figure", ["Run", "Reason"],
                            [[f"``{key}``", result["reason"]] for key, result in failed])
    DOC.write_text("\n".join(lines) + "\n")
    print(f"pintiming: wrote {DOC}", flush=True)


# Entry

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m helda.pintiming")
    parser.add_argument("action", nargs="?", choices=["run", "measure"], default="run",
                        help="run every condition (default), or measure one run as the bench's post script")
    parser.add_argument("--doc", action="store_true", help="only rewrite the page from the stored results")
    arguments = parser.parse_args(argv)
    if arguments.action == "measure":
        if arguments.doc:
            parser.error("--doc runs nothing, so it takes no action")
        return measure()
    os.chdir(ROOT)

    try:
        if arguments.doc:
            results = load_results()
        else:
            corners = load_corners()
            for path in (DECK, NETLIST):
                if not path.is_file():
                    raise PinError(f"{path} is missing; make ctrl builds the netlist")
            print(f"pintiming: {len(CONDITIONS)} conditions, {JOBS} at a time", flush=True)
            results = run_all(corners)
            write_results(results)
        write_doc(results)
    except PinError as error:
        print(f"pintiming: {error}", file=sys.stderr)
        return 2

    # report what failed and every hold above zero
    status = 0
    for key, result in results.items():
        if result.get("status") != "ok":
            print(f"pintiming: FAILED {key}: {result.get('reason')}", file=sys.stderr)
            status = 1
    for key, pin, figure, value in late_violations(results):
        print(f"pintiming: {pin} {figure} is {value:.1f} ps at {key}, above {HOLD_LIMIT_PS:.0f} ps", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
