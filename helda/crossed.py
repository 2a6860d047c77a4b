# HELDA crossed corners

import argparse
import fnmatch
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import threading
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from helda.ctrl_spice import join_continuations

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("crossed/crossed.toml")
PROJECT = Path("signoff/helda.toml")
LOCKED = Path("signoff/helda.limits.toml")
RESULTS = Path("crossed/results.json")
NOTES = Path("crossed/notes.toml")
DOC = Path("doc/crossed_corners.rst")
OUT = Path("build/crossed")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

LOW_VDD = 0.9
ACCESS_VDD = 1.08
JOBS = 2
SIGMAS = 5
REASON_LENGTH = 200
WTRIP_SAMPLES = 10
SENSE_SAMPLES = 10
MARGIN_SAMPLES = 3

BLOCKS = ["cell", "sense", "timing", "margin", "access"]
COPIED_BENCHES = ["access", "wtrip", "margin", "sense"]

# Crossings named in the configuration, each at its own supply (None) or at 0.9 V
CROSSINGS = [("ss_hot", None), ("ss_hot", LOW_VDD), ("ff_cold", None), ("ff_hot", LOW_VDD),
             ("ss_rc_bcs", None), ("ff_rc_wcs", None)]
LOW_SUPPLY_TOO = [("ff_cold", LOW_VDD), ("ss_rc_bcs", LOW_VDD), ("ff_rc_wcs", LOW_VDD)]
MARGIN_POINTS = [(name, LOW_VDD) for name in ("ss_hot", "ff_cold", "ff_hot", "ss_rc_bcs", "ff_rc_wcs")]

# The locked ff corner's own conditions, beside ff_rc_wcs, tell the capacitor corner from the rest.
SENSE_COMPARISON = [("ff_hot", None)]

REQUIRED = {
    "wtrip": ["trip_q_mv", "trip_qb_mv"],
    "stack": ["i_read_ua", "i_off_na"],
    "sense": ["vos_mv", "t_resolve_ps"],
    "timing": ["read_gap_ps", "write_gap_ps", "addr_gap_ps", "t_clk_sae_ps"],
    "margin": ["margin0_mv", "margin1_mv", "diff0_mv", "diff1_mv", "vos_mv"],
    "access": ["bit_errors", "t_access_ns", "addr_gap_ps"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ROW_LINE = re.compile(rf"^row (\w+), (measured|met|missed)( on the schematic)?: ({NUMBER})(?: \S+)?(?: \([^)]*\))? "
                      rf"at (.+), (\w+) of (\d+) samples$")
CLOSING = re.compile(r"^Not a sign-off\. (.+?); runs in (\S+)$")
RANGE = re.compile(rf"^({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")
ANALYSIS_TIME = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})", re.MULTILINE)


class CrossedError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    block: str
    bench: str
    corner: str
    vdd: float | None = None
    samples: int = 0

    @property
    def key(self):
        return f"{self.bench}.{self.corner}.{'own' if self.vdd is None else f'{self.vdd:g}'}"

    def command(self):
        words = [SIGNOFF, "sim", str(CONFIG), self.bench, "--corner", self.corner]
        if self.samples:
            words += ["--samples", str(self.samples)]
        if self.vdd is not None:
            words += ["--at", f"vdd={self.vdd:g}"]
        return words + ["-j", "1", "--out", str(OUT / self.key)]


def plan(block):
    if block == "cell":
        return ([Run("cell", "wtrip", corner, vdd, WTRIP_SAMPLES) for corner, vdd in CROSSINGS + LOW_SUPPLY_TOO]
                + [Run("cell", "stack", corner, vdd) for corner, vdd in CROSSINGS + LOW_SUPPLY_TOO])
    if block == "sense":
        return [Run("sense", "sense", corner, vdd, SENSE_SAMPLES) for corner, vdd in CROSSINGS + SENSE_COMPARISON]
    if block == "timing":
        return [Run("timing", "timing", corner, vdd) for corner, vdd in CROSSINGS + LOW_SUPPLY_TOO]
    if block == "margin":
        return [Run("margin", "margin", corner, vdd, MARGIN_SAMPLES) for corner, vdd in MARGIN_POINTS]
    raise CrossedError(f"no fixed plan for block {block}")


# Configuration

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CrossedError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path} is not TOML: {error}") from None


def check_config(config, project):
    if config.get("spice") != project.get("spice"):
        raise CrossedError(f"[spice] of {CONFIG} differs from {PROJECT}: {config.get('spice')} against {project.get('spice')}")

    # keep the project's leaf cells, layouts included, so every bench simulates what sign-off does
    ours = {entry["name"]: entry for entry in config.get("cell", [])}
    theirs = {entry["name"]: entry for entry in project.get("cell", [])}
    for name in sorted(set(ours) | set(theirs)):
        if name not in ours or name not in theirs:
            raise CrossedError(f"cell {name} is in {PROJECT if name in theirs else CONFIG} only")
        if ours[name] != theirs[name]:
            raise CrossedError(f"cell {name} of {CONFIG} differs from {PROJECT}: {ours[name]} against {theirs[name]}")

    # keep the copied benches as they are
    ours = {entry["name"]: entry for entry in config.get("bench", [])}
    theirs = {entry["name"]: entry for entry in project.get("bench", [])}
    for name in COPIED_BENCHES:
        if name not in theirs:
            raise CrossedError(f"{PROJECT} has no bench {name}")
        if ours.get(name) != theirs[name]:
            raise CrossedError(f"bench {name} of {CONFIG} differs from {PROJECT}")


def bounds(project, locked):
    goals = {goal["figure"]: goal for goal in locked.get("goal", [])}
    rows = {row["name"]: row for row in locked.get("spec", []) + project.get("spec", [])}
    try:
        return {
            "write_trip_mv": goals["write_trip_mv"]["min"],
            "read_margin_mv": goals["read_margin_mv"]["min"],
            "t_access_ns": rows["read_access"]["max"],
            "bit_errors": rows["function_corners"]["max"],
            "addr_gap_ps": rows["address_gap"]["min"],
            "vos_sigma_mv": rows["sense_offset_sigma"]["max"],
        }
    except KeyError as error:
        raise CrossedError(f"a bound is missing from {LOCKED} or {PROJECT}: {error}") from None


def corners(config):
    return {corner["name"]: corner for corner in config.get("corner", [])}


def digest(path):
    path = Path(path)
    if not path.is_file():
        return None
    return hashlib.sha256(path.read_bytes()).hexdigest()


def bench_files(config, bench):
    entry = next((item for item in config["bench"] if item["name"] == bench), None)
    if entry is None:
        raise CrossedError(f"{CONFIG} has no bench {bench}")
    files = [entry["deck"]]
    words = entry.get("post", "").split()
    files += [word for word in words if word.endswith(".json")]
    files += [word.replace(".", "/") + ".py" for before, word in zip(words, words[1:]) if before == "-m"]
    return files


# Every netlist that a run can read: the configured cells' schematics and layouts, and the
# deck's own includes (the levels above the cells).
def source_files(config, deck):
    files = []
    for entry in config.get("cell", []):
        schematic = entry.get("schematic", [])
        files += [schematic] if isinstance(schematic, str) else schematic
        if entry.get("layout"):
            files.append(entry["layout"].replace("{cell}", entry["name"]))
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include":
            files.append(words[1].strip("'\""))
    return sorted(set(files))


def combined_digest(digests):
    text = "\n".join(f"{path} {value}" for path, value in sorted(digests.items()))
    return hashlib.sha256(text.encode()).hexdigest()


def joined_lines(text):
    return [" ".join(line.split()) for line in join_continuations(text)]


# signoff drops comments, includes and cell definitions, and joins continuations
def deck_lines(text):
    kept = []
    control = inside = False
    for line in joined_lines(text)[1:]:
        lower = line.lower()
        control = control or lower.startswith(".control")
        if not control:
            line = line.split(" $ ", 1)[0]
        if lower.startswith(".subckt"):
            inside = True
        if lower.startswith(".ends"):
            inside = False
            continue
        if inside or not line or line.startswith("*") or lower.startswith((".include", ".end")):
            continue
        kept.append(line)
    return kept


def missing_from(deck_text, run_folder):
    if not (run_folder / "run.sp").is_file():
        return ["(no run.sp)"]
    have = set(joined_lines((run_folder / "run.sp").read_text()))
    return [line for line in deck_lines(deck_text) if line not in have]


# keep the title and the first initial condition, which shows how the deck names the cells
def deck_head(text):
    lines = text.splitlines()
    conditions = [line for line in lines if line.lower().startswith(".ic")]
    head = lines[:3] + conditions[:1]
    return [line if len(line) <= 100 else line[:97] + "..." for line in head]


# Parsing signoff's output

def parse_console(bench, output):
    figures = {}
    ranges = {}
    rows = {}
    errors = []
    for line in output.splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows[match.group(1)] = {"value": float(match.group(4)), "status": match.group(2),
                                    "on_schematic": bool(match.group(3)), "statistic": match.group(6),
                                    "count": int(match.group(7))}
            continue
        if not line.startswith(f"{bench} ") or ": " not in line:
            continue
        body = line.split(": ", 1)[1]
        items = body.split(", ")
        pairs = [item.split("=", 1) for item in items]
        if not all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
            errors.append(line)
            continue
        for name, value in pairs:
            span = RANGE.match(value)
            if span:
                ranges[name] = [span.group(1), span.group(2), span.group(3)]
            elif re.fullmatch(NUMBER, value):
                figures[name] = float(value)
            else:
                ranges[name] = value
    return figures, ranges, rows, errors


def log_figures(run_folder, names):
    found = {name: [] for name in names}
    for log in ("run.log", "post.log"):
        path = run_folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in found:
                found[match.group(1)].append(float(match.group(2)))
    for name in names:
        if len(found[name]) != 1:
            raise CrossedError(f"{run_folder}: {name} printed {len(found[name])} times")
    return {name: values[0] for name, values in found.items()}


def run_folders(folder, bench):
    folders = [path for path in (folder / "spec" / bench).glob("*") if path.is_dir()]
    return sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1]) if "_sample_" in path.name else 0)


def analysis_seconds(folder):
    total = 0.0
    logs = 0
    for log in (folder / "spec").rglob("run.log"):
        times = ANALYSIS_TIME.findall(log.read_text(errors="replace"))
        if times:
            total += sum(float(value) for value in times)
            logs += 1
    return total if logs else None


# signoff rounds what it prints, so a printed value agrees within half its last digit
def agrees(printed, value):
    mantissa = printed.lower().split("e")[0]
    exponent = int(printed.lower().split("e")[1]) if "e" in printed.lower() else 0
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return abs(float(printed) - value) <= 0.5001 * 10 ** (exponent - decimals) + 1e-12 * abs(value)


def statistics_of(values):
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values) if len(values) > 1 else 0.0,
            "min": min(values), "max": max(values), "values": values}


def collect(run, folder, output, config):
    figures, ranges, rows, _ = parse_console(run.bench, output)
    required = REQUIRED[run.bench]
    result = {"figures": {}, "stats": {}, "rows": rows}

    # take the figures from each run's own logs, because signoff shortens its summary
    folders = run_folders(folder, run.bench)
    if len(folders) != max(run.samples, 1):
        raise CrossedError(f"{len(folders)} run folders, {max(run.samples, 1)} expected", result)
    measured = []
    for run_folder in folders:
        try:
            measured.append(log_figures(run_folder, required))
        except CrossedError as error:
            raise CrossedError(str(error), result) from None
    if not run.samples:
        result["figures"] = measured[0]
        for name, value in figures.items():
            if name in required and not math.isclose(value, measured[0][name], rel_tol=1e-4, abs_tol=1e-9):
                raise CrossedError(f"{name}: signoff printed {value}, the log {measured[0][name]}", result)
        return result

    # compare every statistic with signoff's range and rows
    for name in required:
        stats = result["stats"][name] = statistics_of([sample[name] for sample in measured])
        span = ranges.get(name)
        if not isinstance(span, list):
            raise CrossedError(f"signoff printed no range of {name}", result)
        if not (agrees(span[0], stats["min"]) and agrees(span[1], stats["max"]) and agrees(span[2], stats["sigma"])):
            raise CrossedError(f"{name}: signoff's range {span} differs from the sample logs", result)
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    unprinted = [name for name, spec in specs.items() if spec["figure"].split(".")[0] == run.bench and name not in rows]
    if unprinted:
        raise CrossedError(f"signoff printed no row {', '.join(unprinted)}", result)
    for name, row in rows.items():
        if row["count"] != run.samples:
            raise CrossedError(f"row {name} of {row['count']} samples, {run.samples} asked for", result)
        bench, figure = specs[name]["figure"].split(".")
        stats = result["stats"].get(figure)
        if bench == run.bench and stats and not math.isclose(row["value"], stats[row["statistic"]], rel_tol=1e-5):
            raise CrossedError(f"row {name} gives {row['value']}, the sample logs {stats[row['statistic']]}", result)
    return result


# Netlists

def subcircuits(path):
    found = {}
    comment = ""
    name = None
    for line in joined_lines(Path(path).read_text(errors="replace")):
        lower = line.lower()
        if name is None and line.startswith("*"):
            comment = line
        elif lower.startswith(".subckt") and len(line.split()) > 1:
            name = line.split()[1]
            found[name] = {"comment": comment, "body": []}
        elif lower.startswith(".ends"):
            name = None
            comment = ""
        elif name is not None and line and not line.startswith("*"):
            found[name]["body"].append(line)
    return found


# A subcircuit is flat when it instantiates no other subcircuit of the run's own cells.
def is_flat(body, names):
    for line in body:
        if line[:1].lower() != "x":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if words and words[-1] in names:
            return False
    return True


def closing_line(output):
    lines = [CLOSING.match(line.strip()) for line in output.splitlines()]
    lines = [match.group(1) for match in lines if match]
    if not lines:
        raise CrossedError("signoff printed no closing line naming its netlists")
    words = lines[-1]
    named = []
    if words.startswith("Schematic of "):
        named = [name for name in re.split(r", | and ", words[len("Schematic of "):]) if not re.fullmatch(r"\d+ more", name)]
    elif words != "Configured netlists":
        raise CrossedError(f"signoff's closing line reads {words!r}, which names no netlist that the script knows")
    return words, named


# Every run folder's cells.spice shows which netlist of each drawn block the run simulated. An
# extracted one is flat and equal to the netlist in the run's netlists folder.
def netlist_record(folder, bench, output, drawn):
    words, schematic_of = closing_line(output)
    held = {}
    folders = run_folders(folder, bench)
    if not folders:
        raise CrossedError(f"{folder} holds no run folder of {bench}")
    for run_folder in folders:
        path = run_folder / "cells.spice"
        if not path.is_file():
            raise CrossedError(f"{run_folder} has no cells.spice")
        cells = subcircuits(path)
        for name in drawn:
            if name not in cells:
                continue
            extraction = folder / "netlists" / f"{name}.spice"
            same = extraction.is_file() and subcircuits(extraction).get(name, {}).get("body") == cells[name]["body"]
            kind = "extracted" if same and is_flat(cells[name]["body"], cells) else "schematic"
            if held.setdefault(name, kind) != kind:
                raise CrossedError(f"{name} is {kind} in {run_folder} but {held[name]} in another run folder")
    return {"netlists": held, "closing": words, "schematic_of": schematic_of}


def check_netlists(record):
    for name, kind in sorted(record["netlists"].items()):
        if kind != "extracted":
            raise CrossedError(f"{name} ran from its schematic, but sign-off simulates its extraction")
    named = sorted(set(record["schematic_of"]) & set(record["netlists"]))
    if named:
        raise CrossedError(f"signoff names the schematic of {', '.join(named)}, a drawn block")


def drawn_cells(config):
    return sorted(entry["name"] for entry in config.get("cell", []) if entry.get("layout"))


# Running

class Store:
    def __init__(self):
        self.lock = threading.Lock()
        self.results = json.loads(RESULTS.read_text()) if RESULTS.is_file() else {}

    def put(self, key, result):
        with self.lock:
            self.results[key] = result
            RESULTS.write_text(json.dumps(self.results, indent=1, sort_keys=True) + "\n")


def execute(run, config, store):
    folder = OUT / run.key
    command = run.command()
    files = bench_files(config, run.bench)
    before = {path: digest(path) for path in files}
    sources = {path: digest(path) for path in source_files(config, files[0])}
    deck_text = Path(files[0]).read_text()
    label = f"{run.bench} at {run.corner}" + ("" if run.vdd is None else f", {run.vdd:g} V")
    label += f", {run.samples} samples" if run.samples else ""
    print(f"crossed: start {label}", flush=True)

    # run signoff and take the CPU time of its whole process tree
    started = time.time()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    after = {path: digest(path) for path in files}
    sources_after = {path: digest(path) for path in sources}

    result = {"block": run.block, "bench": run.bench, "corner": run.corner, "vdd": run.vdd,
              "samples": run.samples, "command": " ".join(command), "exit": process.returncode,
              "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - started,
              "analysis_s": analysis_seconds(folder) if (folder / "spec").is_dir() else None,
              "files": before, "sources": sources,
              "output": output.strip().splitlines()[-12:], "status": "ok", "reason": ""}
    if run.bench == "margin":
        result["deck_head"] = deck_head(deck_text)

    # judge the run and keep whatever it measured
    try:
        result.update(collect(run, folder, output, config))
        record = netlist_record(folder, run.bench, output, drawn_cells(config))
        result.update(record)
        check_netlists(record)

        # A deck edited in the work tree while signoff runs is harmless once every run folder
        # holds the version read before the start, so the folders decide.
        for run_folder in run_folders(folder, run.bench):
            missing = missing_from(deck_text, run_folder)
            if missing:
                raise CrossedError(f"{run_folder}/run.sp lacks the line {missing[0]!r} of {files[0]}")
        # A netlist source that changes while signoff runs leaves the samples' versions unknown.
        moved = [path for path in sources if sources[path] != sources_after[path]]
        if moved:
            raise CrossedError(f"{', '.join(moved)} changed during the run")
        missing_sources = [path for path, value in sources.items() if value is None]
        if missing_sources:
            raise CrossedError(f"{', '.join(missing_sources)} missing at the start")
        changed = [path for path in files if before[path] != after[path]]
        if changed:
            result["note"] = f"{', '.join(changed)} changed in the work tree during the run"
            if any(path != files[0] for path in changed):
                raise CrossedError(f"{', '.join(changed)} changed during the run")
        if process.returncode != 0:
            raise CrossedError(f"signoff exited with {process.returncode}")
    except CrossedError as error:
        result["status"] = "failed"
        result["detail"] = str(error.args[0])
        if len(error.args) > 1:
            result.update(error.args[1])

        # record the netlists of a failed run too, where its folders allow
        if "netlists" not in result:
            try:
                result.update(netlist_record(folder, run.bench, output, drawn_cells(config)))
            except CrossedError as other:
                result["netlists"] = None
                result["detail"] += f"; netlists unknown: {other}"

        # prefer signoff's own words, shortened, to the first thing that the script missed
        errors = [line.split(": ", 1)[1] for line in parse_console(run.bench, output)[3]]
        reason = " ".join(" ".join(errors).split()) if errors else result["detail"]
        result["reason"] = reason if len(reason) <= REASON_LENGTH else reason[:REASON_LENGTH - 3] + "..."
    store.put(run.key, result)

    verdict = "done" if result["status"] == "ok" else f"FAILED ({result['reason']})"
    print(f"crossed: {verdict}: {label}, {result['cpu_s']:.0f} CPU s", flush=True)
    return result


def run_all(runs, config, store):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda run: execute(run, config, store), runs))


# Worst crossing

# Each figure's worst point, as (bench, name, which end is worse). Failed runs do not rank,
# because a deck that stops at every corner says nothing of the crossing.
WORST = [
    ("timing", "address gap (ps)", min, lambda result: result["figures"]["addr_gap_ps"]),
    ("margin", "lower mean margin of the two values (mV)", min,
     lambda result: min(result["stats"]["margin0_mv"]["mean"], result["stats"]["margin1_mv"]["mean"])),
    ("margin", "least margin sample (mV)", min,
     lambda result: min(result["stats"]["margin0_mv"]["min"], result["stats"]["margin1_mv"]["min"])),
    ("wtrip", f"write trip, mean less {SIGMAS} sigma of the worse side (mV)", min,
     lambda result: min(result["stats"][name]["mean"] - SIGMAS * result["stats"][name]["sigma"]
                        for name in ("trip_q_mv", "trip_qb_mv"))),
    ("stack", "read current (uA)", min, lambda result: result["figures"]["i_read_ua"]),
    ("stack", "off current (nA)", max, lambda result: result["figures"]["i_off_na"]),
    ("sense", "offset sigma (mV)", max, lambda result: result["stats"]["vos_mv"]["sigma"]),
]


def worst_of(results, bench, pick, value_of, vdd=None):
    ranked = [(value_of(result), key) for key, result in results.items()
              if result["bench"] == bench and result["status"] == "ok" and (vdd is None or result["vdd"] == vdd)]
    if not ranked:
        return None
    value, key = pick(ranked)
    return results[key]["corner"], key, value


# The access run goes where the address gap is shortest, because that is the figure of the
# crossings that bears on access.
def access_corner(results):
    worst = worst_of(results, "timing", min, WORST[0][3])
    if worst is None:
        raise CrossedError("the access run needs a stored timing result that did not fail")
    return worst


# Document

def number(value, digits=4):
    if value is None:
        return ""
    if isinstance(value, int) or float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def supply(result, corner_table):
    vdd = result["vdd"] if result["vdd"] is not None else corner_table[result["corner"]]["vdd"]
    return f"{vdd:g} V"


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def ordered(results, bench, corner_table):
    names = list(corner_table)

    def place(result):
        return (names.index(result["corner"]) if result["corner"] in names else len(names),
                -(result["vdd"] or corner_table.get(result["corner"], {}).get("vdd", 0)))
    return sorted((result for result in results.values() if result["bench"] == bench), key=place)


def misses_of(result, limits):
    misses = []
    figures = result.get("figures", {})
    stats = result.get("stats", {})
    if result["bench"] == "wtrip":
        for side in ("q", "qb"):
            item = stats.get(f"trip_{side}_mv")
            if item and item["mean"] - SIGMAS * item["sigma"] < limits["write_trip_mv"]:
                misses.append(f"{side.upper()} side mean less {SIGMAS} sigma "
                              f"{number(item['mean'] - SIGMAS * item['sigma'])} mV, below {number(limits['write_trip_mv'])} mV")
    elif result["bench"] == "sense":
        item = stats.get("vos_mv")
        if item and item["sigma"] > limits["vos_sigma_mv"]:
            misses.append(f"offset sigma {number(item['sigma'])} mV, above {number(limits['vos_sigma_mv'])} mV")
    elif result["bench"] == "timing":
        gap = figures.get("addr_gap_ps")
        if gap is not None and gap < limits["addr_gap_ps"]:
            misses.append(f"address gap {number(gap)} ps, below {number(limits['addr_gap_ps'])} ps")
    elif result["bench"] == "margin":
        for name in ("margin0_mv", "margin1_mv"):
            item = stats.get(name)
            if item and item["min"] < limits["read_margin_mv"]:
                misses.append(f"a sample of {name[:-3]} at {number(item['min'])} mV, below {number(limits['read_margin_mv'])} mV")
    elif result["bench"] == "access":
        access = figures.get("t_access_ns")
        errors = figures.get("bit_errors")
        if access is not None and access > limits["t_access_ns"]:
            misses.append(f"access {number(access)} ns, above {number(limits['t_access_ns'])} ns")
        if errors is not None and errors > limits["bit_errors"]:
            misses.append(f"{number(errors)} bit errors")
    return misses


def verdict(result, limits):
    if result["status"] != "ok":
        return f"failed: {result['reason']}"
    misses = misses_of(result, limits)
    text = "missed: " + "; ".join(misses) if misses else "met"
    return f"{text} ({result['note']}, every run folder holds the version read at the start)" if result.get("note") else text


def command_cell(result):
    return f"``{result['command']}``"


def cell_rows(results, corner_table, limits):
    rows = []
    for result in ordered(results, "wtrip", corner_table):
        cells = [result["corner"], supply(result, corner_table)]
        for side in ("q", "qb"):
            item = result.get("stats", {}).get(f"trip_{side}_mv")
            cells.append(f"{number(item['mean'])} / {number(item['sigma'])} / "
                         f"{number(item['mean'] - SIGMAS * item['sigma'])}" if item else "")
        rows.append(cells + [verdict(result, limits), command_cell(result)])
    return rows


def figure_rows(results, bench, names, corner_table, limits):
    """One row a run of a bench whose table gives plain figures, in the order of names."""
    rows = []
    for result in ordered(results, bench, corner_table):
        figures = result.get("figures", {})
        rows.append([result["corner"], supply(result, corner_table)]
                    + [number(figures.get(name)) for name in names]
                    + [verdict(result, limits), command_cell(result)])
    return rows


def sense_rows(results, corner_table, limits):
    rows = []
    for result in ordered(results, "sense", corner_table):
        offset = result.get("stats", {}).get("vos_mv")
        resolve = result.get("stats", {}).get("t_resolve_ps")
        rows.append([result["corner"], supply(result, corner_table),
                     f"{number(offset['mean'])} / {number(offset['sigma'])}" if offset else "",
                     f"{number(resolve['mean'])} / {number(resolve['max'])}" if resolve else "",
                     verdict(result, limits), command_cell(result)])
    return rows


def margin_rows(results, corner_table, limits):
    rows = []
    for result in ordered(results, "margin", corner_table):
        stats = result.get("stats", {})
        cells = [result["corner"], supply(result, corner_table)]
        for name in ("margin0_mv", "margin1_mv"):
            item = stats.get(name)
            cells.append(f"{number(item['mean'])} ({number(item['min'])} to {number(item['max'])})" if item else "")
        for name in ("diff0_mv", "diff1_mv", "vos_mv"):
            item = stats.get(name)
            cells.append(number(item["mean"]) if item else "")
        rows.append(cells + [verdict(result, limits), command_cell(result)])
    return rows


# a reading is given by run, or by a pattern such as margin.*
def reading_of(notes, key):
    if key in notes:
        return notes[key].strip()
    for pattern, text in notes.items():
        if fnmatch.fnmatchcase(key, pattern):
            return text.strip()
    return ""


def netlist_text(result):
    held = result.get("netlists")
    if held is None:
        return "unknown"
    if not held:
        return "none held"
    return ", ".join(f"{name} {kind}" for name, kind in sorted(held.items()))


def key_of(result):
    return f"{result['bench']}.{result['corner']}.{'own' if result['vdd'] is None else format(result['vdd'], 'g')}"


def write_doc(results, config, limits, notes):
    corner_table = corners(config)
    text = notes.get("text", {})
    run_notes = notes.get("run", {})
    lines = [".. Generated by helda/crossed.py (python3 -m helda.crossed) from crossed/results.json and crossed/notes.toml.",
             ".. Edit those and rerun the script, not this page.", "",
             "Crossed corners", "===============", ""]
    lines += [text.get("intro", "").strip(), ""]

    # corners
    rows = []
    for name, corner in corner_table.items():
        used = sorted({supply(result, corner_table) for result in results.values() if result["corner"] == name})
        rows.append([name, corner["process"], f"{corner['temp']} C", f"{corner['vdd']:g} V", corner["res"],
                     corner["cap"], corner["hbt"], ", ".join(used)])
    lines += ["Corners", "-------", ""]
    lines += list_table("Crossed corners", ["Corner", "Process", "Temperature", "Own supply", "Resistors",
                                            "Capacitors", "HBT", "Supplies run"], rows)
    lines += ["Running", "-------", "", text.get("running", "").strip(), ""]

    # netlists
    lines += ["Netlists", "--------", "", text.get("netlists", "").strip(), ""]
    rows = []
    for bench in REQUIRED:
        runs = [result for result in results.values() if result["bench"] == bench]
        if not runs:
            continue
        kinds = sorted({netlist_text(result) for result in runs})
        closings = sorted({result.get("closing") or "none" for result in runs})
        rows.append([bench, str(len(runs)), "; ".join(kinds), "; ".join(closings)])
    lines += list_table("Netlists of the drawn blocks in the stored runs",
                        ["Bench", "Runs", "Drawn blocks held", "signoff's closing line"], rows)

    # worst crossing
    lines += ["Worst crossing", "--------------", ""]
    targets = {"address gap (ps)": f"at least {number(limits['addr_gap_ps'])}",
               "least margin sample (mV)": f"at least {number(limits['read_margin_mv'])}",
               f"write trip, mean less {SIGMAS} sigma of the worse side (mV)": f"at least {number(limits['write_trip_mv'])}",
               "offset sigma (mV)": f"at most {number(limits['vos_sigma_mv'])}"}
    rows = []
    for bench, name, pick, value_of in WORST:
        worst = worst_of(results, bench, pick, value_of)
        rows.append([name, f"``{worst[1]}``" if worst else "no run", number(worst[2]) if worst else "",
                     targets.get(name, "none")])
    lines += list_table("Worst point of each figure, over the stored runs that did not fail",
                        ["Figure", "Run", "Value", "Target"], rows)
    try:
        corner, key, value = access_corner(results)
        lines += [textwrap.fill(
            f"The address gap is shortest at ``{key}`` ({number(value)} ps), so the whole-macro access run is "
            f"made at {corner} and {ACCESS_VDD:g} V.", width=100), ""]
    except CrossedError as error:
        lines += [f"No access corner: {error}.", ""]
    lines += [text.get("worst", "").strip(), ""]

    # misses and failures
    # group the runs that failed or missed in the same words
    groups = {}
    for block in BLOCKS:
        for result in [item for item in results.values() if item["block"] == block]:
            if result["status"] == "ok" and not misses_of(result, limits):
                continue
            reading = reading_of(run_notes, key_of(result)) or "No reading is written yet."
            groups.setdefault((verdict(result, limits), " ".join(reading.split())), []).append(key_of(result))
    rows = [[", ".join(f"``{key}``" for key in keys), text, reading] for (text, reading), keys in groups.items()]
    lines += ["Misses and failures", "-------------------", ""]
    if rows:
        lines += list_table("Runs that missed a target or failed", ["Runs", "Result", "Reading"], rows)
    else:
        lines += ["Every stored run met its target.", ""]

    # blocks
    sections = [
        ("Cell", "cell", [
            ("Write trip, 10 samples (mean / sigma / mean less 5 sigma, mV)",
             ["Corner", "Supply", "Q side", "QB side", "Result", "Command"], cell_rows(results, corner_table, limits),
             "wtrip"),
            ("Read stack", ["Corner", "Supply", "i_read_ua", "i_off_na", "Result", "Command"],
             figure_rows(results, "stack", ["i_read_ua", "i_off_na"], corner_table, limits), "stack")]),
        ("Sense amplifier", "sense", [
            ("Sense amplifier, 10 samples", ["Corner", "Supply", "vos_mv (mean / sigma)",
                                             "t_resolve_ps (mean / worst)", "Result", "Command"],
             sense_rows(results, corner_table, limits), "sense")]),
        ("Timing chain", "timing", [
            ("Timing chain", ["Corner", "Supply", "read_gap_ps", "write_gap_ps", "addr_gap_ps", "t_clk_sae_ps",
                              "Result", "Command"],
             figure_rows(results, "timing", ["read_gap_ps", "write_gap_ps", "addr_gap_ps", "t_clk_sae_ps"],
                         corner_table, limits), "timing")]),
        ("Read margin", "margin", [
            ("Read margin, 3 samples (mean, least to greatest, mV)",
             ["Corner", "Supply", "margin0_mv", "margin1_mv", "diff0_mv", "diff1_mv", "vos_mv", "Result", "Command"],
             margin_rows(results, corner_table, limits), "margin")]),
        ("Whole-macro access", "access", [
            ("Access", ["Corner", "Supply", "t_access_ns", "bit_errors", "addr_gap_ps", "Result", "Command"],
             figure_rows(results, "access", ["t_access_ns", "bit_errors", "addr_gap_ps"], corner_table, limits),
             "access")]),
    ]
    for heading, block, tables in sections:
        lines += [heading, "-" * len(heading), "", text.get(block, "").strip(), ""]
        for title, header, rows, bench in tables:
            if rows:
                lines += list_table(title, header, rows)
            else:
                lines += [f"{title}: not run.", ""]

    # decks
    lines += ["Decks", "-----", "", text.get("decks", "").strip(), ""]
    rows = []
    for path in sorted({path for result in results.values() for path in result["files"]}):
        seen = sorted({result["files"][path] or "missing" for result in results.values() if path in result["files"]})
        now = digest(path) or "missing"
        rows.append([f"``{path}``", ", ".join(value[:12] for value in seen),
                     "same" if seen == [now] else f"{now[:12]}, changed since"])
    lines += list_table("Deck and schedule digests (SHA-256, first 12 digits)",
                        ["File", "Digest at the runs", "Work tree now"], rows)
    rows = []
    for bench in REQUIRED:
        runs = [result for result in results.values() if result["bench"] == bench]
        if not runs:
            continue
        seen = sorted({combined_digest(result["sources"])[:12] if result.get("sources") else "not recorded"
                       for result in runs})
        now = combined_digest({path: digest(path) for path in source_files(config, bench_files(config, bench)[0])})
        state = "same" if seen == [now[:12]] else now[:12] if "not recorded" in seen else f"{now[:12]}, changed since"
        rows.append([bench, ", ".join(seen), state])
    lines += list_table("Netlist sources of each bench: the configured cells' schematics and layouts and the "
                        "deck's includes (SHA-256 over the list, first 12 digits)",
                        ["Bench", "Digest at the runs", "Work tree now"], rows)
    heads = {tuple(result.get("deck_head", [])) for result in results.values() if result["bench"] == "margin"}
    for head in sorted(heads):
        lines += ["The margin deck that ran begins with::", ""] + [f"   {line}" for line in head] + [""]

    # CPU time
    lines += ["CPU time", "--------", "", text.get("cpu", "").strip(), ""]
    rows = []
    total = 0.0
    for block in BLOCKS:
        for result in [item for item in results.values() if item["block"] == block]:
            total += result["cpu_s"]
            analysis = result["analysis_s"]
            rows.append([f"{result['bench']} {result['corner']} {supply(result, corner_table)}",
                         str(result["samples"] or 1), f"{result['cpu_s']:.0f}",
                         "" if analysis is None else number(analysis, 3), netlist_text(result)])
    rows.append(["Total", "", f"{total:.0f} ({total / 60:.1f} min)", "", ""])
    lines += list_table("CPU time of each run", ["Run", "Simulations", "CPU s", "ngspice analysis s",
                                                 "Drawn blocks"], rows)

    # not run
    planned = [run for block in BLOCKS if block != "access" for run in plan(block)]
    missing = [run.key for run in planned if run.key not in results]
    lines += ["Not run", "-------", "", text.get("not_run", "").strip(), ""]
    if missing:
        lines += ["These planned runs have no stored result: " + ", ".join(f"``{key}``" for key in missing) + ".", ""]

    DOC.write_text("\n".join(line for line in squeeze(lines)) + "\n")
    print(f"crossed: wrote {DOC}", flush=True)


def squeeze(lines):
    blank = True
    for line in lines:
        if line == "" and blank:
            continue
        blank = line == ""
        yield line


# Entry

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m helda.crossed")
    parser.add_argument("blocks", nargs="*", help=f"blocks to rerun, of {', '.join(BLOCKS)} (default: all)")
    parser.add_argument("--doc", action="store_true", help="only rewrite the document from the stored results")
    arguments = parser.parse_args(argv)
    os.chdir(ROOT)
    unknown = [block for block in arguments.blocks if block not in BLOCKS]
    if unknown:
        parser.error(f"unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    if arguments.doc and arguments.blocks:
        parser.error("--doc runs nothing, so it takes no blocks")
    blocks = [] if arguments.doc else arguments.blocks or BLOCKS

    try:
        config = load_toml(CONFIG)
        project = load_toml(PROJECT)
        limits = bounds(project, load_toml(LOCKED))
        notes = load_toml(NOTES) if NOTES.is_file() else {}
        check_config(config, project)
        store = Store()

        # run the blocks in order, so the access run can find the worst crossing
        failed = []
        for block in [name for name in BLOCKS if name in blocks]:
            if block == "access":
                corner, key, _ = access_corner(store.results)
                print(f"crossed: shortest address gap at {corner} (from {key})", flush=True)
                for stale in [key for key, result in store.results.items() if result["bench"] == "access"]:
                    del store.results[stale]
                runs = [Run("access", "access", corner, ACCESS_VDD)]
            else:
                runs = plan(block)
            print(f"crossed: {block}, {len(runs)} runs, {JOBS} at a time", flush=True)
            failed += [result for result in run_all(runs, config, store) if result["status"] != "ok"]

        write_doc(store.results, config, limits, notes)
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 2
    for result in failed:
        print(f"crossed: FAILED {result['command']}: {result['reason']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
