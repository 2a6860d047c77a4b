# HELDA bench measurements

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

WAVE_FILE = "wave.txt"
CELLS_FILE = "cells.txt"
OFFSET_FILE = "offset.txt"
START_FILE = "start.txt"

NS = 1e-9
PS = 1e-12
SAMPLE_LEAD_S = 100 * PS
GAP_MIN_PS = 150.0
STEP_INNER_S = 50 * PS
STEP_OUTER_S = 150 * PS
MIN_ROWS = 2

# A '0' read has lost about twice the sense differential by ISO, so a smaller fall
# means the slope read is not a '0' read and its ratio would be noise.
MIN_SLOPE_FALL_V = 0.01

LABEL = re.compile(r"[a-z0-9_]+")
CELL_NAME = re.compile(r"hold_r(\d+)c(\d+)")
START_NAME = re.compile(r"start_([a-z])_r(\d+)c(\d+)")
VOS_LINE = re.compile(r"^\s*vos\s*=\s*(\S+)\s*$", re.IGNORECASE)


class MeasureError(Exception):
    pass


class Report:
    def __init__(self):
        self.names = set()
        self.failures = []

    def figure(self, name, value):
        if name in self.names:
            raise MeasureError(f"figure {name} measured twice")
        if isinstance(value, (int, np.integer)):
            text = str(int(value))
        else:
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not a finite number")
            text = np.format_float_positional(float(value), precision=7, unique=False, fractional=False, trim="0")
        self.names.add(name)
        print(f"{name} = {text}", flush=True)

    def progress(self, text):
        print(text.replace("=", ":"), flush=True)

    def fail(self, text):
        self.failures.append(text)
        self.progress(f"FAIL {text}")


# Schedule

def load_schedule(path, bench):
    path = Path(path)
    try:
        schedule = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read schedule {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"schedule {path} is not JSON: {error}") from None
    if not isinstance(schedule, dict):
        raise MeasureError(f"schedule {path} is not a JSON object")
    named = schedule.get("bench")
    if named != bench:
        raise MeasureError(f"schedule {path} is for bench {named!r}, not {bench!r}")
    need(schedule, "end_ns", "number")
    need(schedule, "nets", "object")
    return schedule


def need(schedule, key, kind):
    if key not in schedule:
        raise MeasureError(f"schedule lacks {key}")
    return check_kind(schedule[key], key, kind)


def check_kind(value, key, kind):
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"schedule {key} must be a number")
    elif kind == "window":
        if not isinstance(value, list) or len(value) != 2:
            raise MeasureError(f"schedule {key} must be [t0, t1]")
        for item in value:
            check_kind(item, key, "number")
        if value[1] <= value[0]:
            raise MeasureError(f"schedule {key} ends before it starts")
    elif kind == "numbers":
        if not isinstance(value, list):
            raise MeasureError(f"schedule {key} must be a list of numbers")
        for item in value:
            check_kind(item, key, "number")
    elif kind == "list":
        if not isinstance(value, list):
            raise MeasureError(f"schedule {key} must be a list")
    elif kind == "object":
        if not isinstance(value, dict):
            raise MeasureError(f"schedule {key} must be an object")
    return value


def net(schedule, role):
    nets = schedule["nets"]
    if role not in nets:
        raise MeasureError(f"schedule nets lack {role}")
    value = nets[role]
    if not isinstance(value, str) or not value:
        raise MeasureError(f"schedule net {role} must be a column name")
    return value.lower()


def net_list(schedule, role):
    nets = schedule["nets"]
    if role not in nets:
        raise MeasureError(f"schedule nets lack {role}")
    value = nets[role]
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise MeasureError(f"schedule net {role} must be a list of column names")
    return [item.lower() for item in value]


# Waveform files

class Waves:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.index = {name: position for position, name in enumerate(names)}
        self.data = data
        self.time = data[:, 0]
        self.cache = {}

    def __getitem__(self, name):
        return self.data[:, self.index[name]]

    def at(self, name, time):
        slack = 1e-6 * abs(self.time[-1])
        if time < self.time[0] - slack or time > self.time[-1] + slack:
            raise MeasureError(f"{self.path.name}: {time / NS:.4f} ns is outside the file")
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, direction):
        key = (name, level)
        if key not in self.cache:
            self.cache[key] = find_crossings(self.time, self[name], level)
        times, rising = self.cache[key]
        if direction > 0:
            return times[rising]
        if direction < 0:
            return times[~rising]
        return times

    def first(self, name, level, direction, start, stop):
        times = self.crossings(name, level, direction)
        times = times[(times >= start) & (times <= stop)]
        return float(times[0]) if len(times) else None

    def last(self, name, level, start, stop):
        times = self.crossings(name, level, 0)
        times = times[(times >= start) & (times <= stop)]
        return float(times[-1]) if len(times) else None


def find_crossings(time, values, level):
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    before = values[index]
    after = values[index + 1]
    fraction = (level - before) / (after - before)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]


def read_waves(path, columns, reach_s):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{path} is empty")

    # check the shape before parsing
    if not text.endswith("\n"):
        raise MeasureError(f"{path} is truncated: its last line is not terminated")
    lines = [line for line in text.splitlines() if line.strip()]
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path} has no header starting with time (write it with wr_vecnames and wr_singlescale)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name (write it with wr_singlescale)")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path} is truncated: {len(rows)} rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} is truncated: line {number} has {len(row)} fields, the header {len(names)}")

    # parse and check values
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path} holds {data[row, column]} in {names[column]} at line {row + 2}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has a time axis that goes backwards")
    if data[-1, 0] < reach_s * (1 - 1e-6):
        raise MeasureError(f"{path} is truncated: it ends at {data[-1, 0] / NS:.4f} ns, the schedule needs {reach_s / NS:.4f} ns")

    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks column {', '.join(missing)}")
    return Waves(path, names, data)


def read_vos(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = []
    for line in path.read_text().splitlines():
        match = VOS_LINE.match(line)
        if not match:
            if line.strip().lower().startswith("vos"):
                raise MeasureError(f"{path}: cannot parse {line.strip()!r}")
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasureError(f"{path}: cannot parse {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: vos is {value}")
        values.append(value)
    if not values:
        raise MeasureError(f"{path} holds no vos line")

    # keep the last value because a bisection may print its steps
    return values[-1]


def window_mean(waves, name, window):
    start, stop = window
    edges = [waves.at(name, start), waves.at(name, stop)]
    time = waves.time
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([edges[:1], waves[name][inside], edges[1:]])
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


# Clock

def clock_edge(waves, clk, nominal, period, vdd):
    rising = waves.crossings(clk, vdd / 2, +1)
    if len(rising):
        nearest = float(rising[np.argmin(np.abs(rising - nominal))])
        if abs(nearest - nominal) < period / 2:
            return nearest
    raise MeasureError(f"no rising CLK crossing near {nominal / NS:g} ns")


def sample_time(waves, clk, edge, period, vdd):
    rising = waves.crossings(clk, vdd / 2, +1)
    later = rising[rising > edge + period / 2]
    sample = (float(later[0]) if len(later) else edge + period) - SAMPLE_LEAD_S
    if sample > waves.time[-1]:
        raise MeasureError(f"{waves.path.name} ends before the sample of the read at {edge / NS:.3f} ns")
    return sample


# Read data

def measure_reads(waves, schedule, vdd, report, timed=True):
    clk = net(schedule, "clk")
    rdata = net_list(schedule, "rdata")
    period = need(schedule, "period_ns", "number") * NS
    reads = need(schedule, "reads", "list")
    if not reads:
        raise MeasureError("schedule lists no reads")
    width = len(rdata)
    level = vdd / 2

    errors = 0
    worst = None
    correct = {bit: set() for bit in range(width)}
    for number, read in enumerate(reads):
        if not isinstance(read, dict):
            raise MeasureError(f"schedule read {number} must be an object")
        nominal = check_kind(read.get("edge_ns"), f"reads[{number}].edge_ns", "number") * NS
        expect = read.get("expect")
        if isinstance(expect, bool) or not isinstance(expect, int) or not 0 <= expect < 2**width:
            raise MeasureError(f"schedule read {number} needs an expect of {width} bits")
        label = str(read.get("label", f"{nominal / NS:g}ns"))

        # sample every bit before the next edge
        edge = clock_edge(waves, clk, nominal, period, vdd)
        sample = sample_time(waves, clk, edge, period, vdd)
        word = 0
        slowest = (0.0, None)
        for position, name in enumerate(rdata):
            bit = width - 1 - position
            want = (expect >> bit) & 1
            got = int(waves.at(name, sample) >= level)
            word |= got << bit
            if got != want:
                errors += 1
                report.progress(f"read {label}: bit {bit} is {got}, expected {want}")
                continue
            correct[bit].add(want)
            last = waves.last(name, level, edge, sample)
            access = 0.0 if last is None else last - edge
            if access >= slowest[0]:
                slowest = (access, bit)
            if worst is None or access > worst[0]:
                worst = (access, label, bit)
        text = f"read {label} at {edge / NS:.3f} ns: expected {expect:04x}, read {word:04x}"
        if slowest[1] is not None:
            text += f", slowest bit {slowest[1]} at {slowest[0] / NS:.3f} ns"
        report.progress(text)

    report.figure("bit_errors", errors)
    if not timed:
        return

    # require both data values on every bit
    never0 = [str(bit) for bit in range(width) if 0 not in correct[bit]]
    never1 = [str(bit) for bit in range(width) if 1 not in correct[bit]]
    if never0 or never1:
        report.fail(f"t_access_ns needs every bit read correctly as 0 and as 1 "
                    f"(never 0: {', '.join(never0) or 'none'}; never 1: {', '.join(never1) or 'none'})")
        return
    report.progress(f"slowest bit {worst[2]} in read {worst[1]}")
    report.figure("t_access_ns", worst[0] / NS)


def measure_gaps(waves, schedule, vdd, report):
    clk = net(schedule, "clk")
    period = need(schedule, "period_ns", "number") * NS
    high = need(schedule, "high_ns", "number") * NS
    cycles = []
    for edge in check_kind(schedule.get("gap_cycles", []), "gap_cycles", "numbers"):
        cycles.append(("read", edge, net(schedule, "rwle"), net_list(schedule, "ra")))
    for edge in check_kind(schedule.get("write_edges_ns", []), "write_edges_ns", "numbers"):
        cycles.append(("write", edge, net(schedule, "wwle"), net_list(schedule, "wa")))
    if not cycles:
        raise MeasureError("schedule lists no gap cycles")
    level = vdd / 2

    gaps = []
    for kind, nominal, enable, address in cycles:
        edge = clock_edge(waves, clk, nominal * NS, period, vdd)
        rise = waves.first(enable, level, +1, edge, edge + high)
        if rise is None:
            report.fail(f"{kind} cycle at {nominal:g} ns: {enable} does not rise in the high phase")
            continue
        changes = [waves.last(name, level, edge, rise) for name in address]
        changes = [time for time in changes if time is not None]
        start = max(changes) if changes else edge
        gaps.append(rise - start)
        origin = "last address bit" if changes else "CLK, address unchanged"
        report.progress(f"{kind} cycle at {nominal:g} ns: {(rise - start) / PS:.1f} ps from {origin}")

    if gaps:
        gap = min(gaps) / PS
        report.figure("addr_gap_ps", gap)
        if gap < GAP_MIN_PS:
            report.fail(f"address to wordline enable gap {gap:.1f} ps is below {GAP_MIN_PS:g} ps")


def measure_slope(waves, schedule, vdd, report):
    clk = net(schedule, "clk")
    rwle = net(schedule, "rwle")
    iso = net(schedule, "iso")
    rbl = net(schedule, "rbl")
    ref = net(schedule, "ref")
    period = need(schedule, "period_ns", "number") * NS
    high = need(schedule, "high_ns", "number") * NS
    nominal = need(schedule, "slope_read_ns", "number")
    level = vdd / 2

    # find the wordline and isolation edges
    edge = clock_edge(waves, clk, nominal * NS, period, vdd)
    start = waves.first(rwle, level, +1, edge, edge + high)
    stop = waves.first(iso, level, +1, edge, edge + high)
    if start is None or stop is None:
        missing = " and ".join(name for name, time in ((rwle, start), (iso, stop)) if time is None)
        report.fail(f"slope read at {nominal:g} ns: {missing} does not rise in the high phase")
        return
    if stop <= start:
        report.fail(f"slope read at {nominal:g} ns: {iso} rises before {rwle}")
        return

    # compare the slopes
    fall = waves.at(rbl, start) - waves.at(rbl, stop)
    if fall < MIN_SLOPE_FALL_V:
        report.fail(f"slope read at {nominal:g} ns: {rbl} falls {fall * 1e3:.2f} mV, not a '0' read")
        return
    report.figure("ref_slope_ratio", (waves.at(ref, start) - waves.at(ref, stop)) / fall)

    # measure the step across ISO
    def differential(time):
        return waves.at(ref, time) - waves.at(rbl, time)

    before = differential(stop - STEP_INNER_S)
    after = differential(stop + STEP_INNER_S)
    earlier = differential(stop - STEP_OUTER_S)
    trend = (before - earlier) * (2 * STEP_INNER_S) / (STEP_OUTER_S - STEP_INNER_S)
    report.figure("iso_step_mv", (after - before - trend) * 1e3)


def load_cells(directory, schedule):
    hold = check_kind(schedule["hold_ns"], "hold_ns", "numbers")
    if not hold:
        raise MeasureError("schedule hold_ns is empty")
    cells = read_waves(directory / CELLS_FILE, [], max(hold) * NS)
    if len(cells.names) < 2:
        raise MeasureError(f"{cells.path} holds no cell columns")
    return cells


def check_cells(cells, schedule, vdd, report):
    hold = schedule["hold_ns"]
    names = cells.names[1:]
    weak = []
    for name in names:
        held = [abs(cells.at(name, time * NS)) for time in hold]
        if min(held) < vdd / 2:
            weak.append(name)
            report.progress(f"cell {name} holds {min(held) * 1e3:.0f} mV")
    report.progress(f"{len(names)} cells checked at {len(hold)} times")
    report.figure("weak_cells", len(weak))
    if weak:
        report.fail(f"{len(weak)} of {len(names)} cells hold less than VDD/2 between Q and QB")
    if "start_words" in schedule:
        check_start(cells, schedule, hold[0], report)


# A failed operating point drops the initial conditions without an error, so the cells
# must start from the schedule's words (hold_r<row>c<column>, row index into start_words).
def check_start(cells, schedule, time, report):
    words = check_kind(schedule["start_words"], "start_words", "numbers")
    wrong = []
    for name in cells.names[1:]:
        match = CELL_NAME.fullmatch(name)
        if not match:
            raise MeasureError(f"{cells.path.name}: column {name} is not hold_r<row>c<column>")
        row, column = int(match.group(1)), int(match.group(2))
        if row >= len(words):
            raise MeasureError(f"start_words has no row {row}")
        expected = (int(words[row]) >> column) & 1
        if (cells.at(name, time * NS) > 0) != bool(expected):
            wrong.append(name)
    report.figure("start_errors", len(wrong))
    if wrong:
        report.fail(f"{len(wrong)} cells did not start from their initial conditions, first {wrong[0]}")


# Benches

def read_bench(directory, schedule, vdd, report, checks_required, timed=True):
    has_gaps = "gap_cycles" in schedule or "write_edges_ns" in schedule
    has_slope = "slope_read_ns" in schedule
    if checks_required:
        need(schedule, "slope_read_ns", "number")
        if not has_gaps:
            raise MeasureError("schedule lacks gap_cycles and write_edges_ns")
    need(schedule, "hold_ns", "numbers")

    # load every file before the first figure
    columns = [net(schedule, "clk"), *net_list(schedule, "rdata")]
    if has_gaps:
        if schedule.get("gap_cycles"):
            columns += [net(schedule, "rwle"), *net_list(schedule, "ra")]
        if schedule.get("write_edges_ns"):
            columns += [net(schedule, "wwle"), *net_list(schedule, "wa")]
    if has_slope:
        columns += [net(schedule, role) for role in ("rwle", "iso", "rbl", "ref")]
    waves = read_waves(directory / WAVE_FILE, columns, schedule["end_ns"] * NS)
    report.progress(f"{waves.path.name}: {len(waves.time)} rows, {len(waves.names) - 1} columns")

    measure_reads(waves, schedule, vdd, report, timed)
    if has_gaps:
        measure_gaps(waves, schedule, vdd, report)
    if has_slope:
        measure_slope(waves, schedule, vdd, report)


def bench_access(directory, schedule, vdd, report):
    read_bench(directory, schedule, vdd, report, checks_required=True)


def bench_pattern(directory, schedule, vdd, report):
    read_bench(directory, schedule, vdd, report, checks_required=False)


# The edge deck counts wrong bits only, so that a race at the input flops shows as its figure
# rather than as a read or wordline that the access and gap checks could not time.
def bench_edge(directory, schedule, vdd, report):
    for key in ("gap_cycles", "write_edges_ns", "slope_read_ns"):
        if key in schedule:
            raise MeasureError(f"schedule of the edge deck holds {key}, which it does not measure")
    read_bench(directory, schedule, vdd, report, checks_required=False, timed=False)


def bench_power(directory, schedule, vdd, report):
    window = [time * NS for time in need(schedule, "window_ns", "window")]
    ivdda = net(schedule, "ivdda")
    ivdd = net(schedule, "ivdd")
    waves = read_waves(directory / WAVE_FILE, [ivdda, ivdd], schedule["end_ns"] * NS)
    report.progress(f"average over {window[0] / NS:g} to {window[1] / NS:g} ns")

    power_vdda = -vdd * window_mean(waves, ivdda, window) * 1e3
    power_vdd = -vdd * window_mean(waves, ivdd, window) * 1e3
    report.figure("p_vdda_mw", power_vdda)
    report.figure("p_vdd_mw", power_vdd)
    report.figure("p_mw", power_vdda + power_vdd)


# The leakage deck pauses at its start check and goes on only if every cell holds its written
# value, because cells left at a metastable point resolve together and stop the transient. Its
# start.txt holds Q - QB of every cell (start_<copy>_r<row>c<column>) up to the check.
def leakage_start(directory, schedule, vdd, report):
    check = need(schedule, "start_check", "object")
    time = check_kind(check.get("time_ns"), "start_check time_ns", "number")
    words = check_kind(check.get("words"), "start_check words", "object")
    starts = read_waves(directory / START_FILE, [], time * NS)
    if len(starts.names) < 2:
        raise MeasureError(f"{starts.path} holds no cell columns")
    wrong = []
    for name in starts.names[1:]:
        match = START_NAME.fullmatch(name)
        if not match:
            raise MeasureError(f"{starts.path.name}: column {name} is not start_<copy>_r<row>c<column>")
        copy, column = match.group(1), int(match.group(3))
        if copy not in words:
            raise MeasureError(f"start_check words has no copy {copy}")
        word = check_kind(words[copy], f"start_check word of copy {copy}", "number")
        values = starts[name][starts.time <= time * NS * (1 + 1e-6)]
        held = values.min() >= vdd / 2 if (int(word) >> column) & 1 else values.max() <= -vdd / 2
        if not held:
            wrong.append(name)
    report.progress(f"{len(starts.names) - 1} cells checked up to {time:g} ns")
    report.figure("start_errors", len(wrong))
    if wrong:
        report.progress(f"{len(wrong)} cells do not hold their written value, first {wrong[0]}")
    return len(wrong)


def bench_leakage(directory, schedule, vdd, report):
    # A start check that fails is the figure start_errors, and the deck then runs no further, so
    # the leakage figures are left out and the rows that need them fail for want of a value.
    if leakage_start(directory, schedule, vdd, report):
        report.progress("the deck stopped at its start check, so no leakage is measured")
        return
    window = [time * NS for time in need(schedule, "window_ns", "window")]
    patterns = need(schedule, "patterns", "list")
    if not patterns:
        raise MeasureError("schedule lists no patterns")
    labels = set()
    for number, pattern in enumerate(patterns):
        if not isinstance(pattern, dict):
            raise MeasureError(f"schedule pattern {number} must be an object")
        label = pattern.get("label")
        if not isinstance(label, str) or not LABEL.fullmatch(label) or label in labels:
            raise MeasureError(f"schedule pattern {number} needs its own label of a-z, 0-9 and _")
        labels.add(label)
        for role in ("ivdda", "ivdd"):
            if not isinstance(pattern.get(role), str) or not pattern[role]:
                raise MeasureError(f"schedule pattern {label} needs an {role} column")
    columns = [pattern[role].lower() for pattern in patterns for role in ("ivdda", "ivdd")]
    waves = read_waves(directory / WAVE_FILE, columns, schedule["end_ns"] * NS)

    # average each copy over the settled window
    currents = []
    for pattern in patterns:
        array = -window_mean(waves, pattern["ivdda"].lower(), window) * 1e6
        periphery = -window_mean(waves, pattern["ivdd"].lower(), window) * 1e6
        currents.append((array, periphery, pattern["label"]))
        report.progress(f"pattern {pattern['label']}: VDDA {array:.4f} uA, VDD {periphery:.4f} uA")
        report.figure(f"i_vdda_{pattern['label']}_ua", array)

    array, periphery, label = max(currents, key=lambda item: item[0])
    report.progress(f"largest VDDA leakage with pattern {label}")
    report.figure("i_ua", array)
    report.figure("i_vdd_ua", periphery)


def bench_margin(directory, schedule, vdd, report):
    high = need(schedule, "high_ns", "number") * NS
    reads = [need(schedule, key, "number") for key in ("read0_ns", "read1_ns")]
    rbl = net(schedule, "rbl")
    ref = net(schedule, "ref")
    iso = net(schedule, "iso")
    vos = read_vos(directory / OFFSET_FILE)
    waves = read_waves(directory / WAVE_FILE, [rbl, ref, iso], schedule["end_ns"] * NS)
    report.figure("vos_mv", vos * 1e3)

    # take the differential at ISO of each read
    for value, nominal in enumerate(reads):
        edge = nominal * NS
        close = waves.first(iso, vdd / 2, +1, edge, edge + high)
        if close is None:
            report.fail(f"read{value} at {nominal:g} ns: {iso} does not rise in the high phase")
            continue
        differential = waves.at(ref, close) - waves.at(rbl, close)
        if value == 0:
            margin = differential + vos
        else:
            differential = -differential
            margin = differential - vos
        report.progress(f"read{value}: ISO at {close / NS:.4f} ns")
        report.figure(f"diff{value}_mv", differential * 1e3)
        report.figure(f"margin{value}_mv", margin * 1e3)


def bench_wtrip(directory, schedule, vdd, report):
    phases = [("q", need(schedule, "phase_q_ns", "window"), net(schedule, "wbl"), -1),
              ("qb", need(schedule, "phase_qb_ns", "window"), net(schedule, "wblb"), +1)]
    q = net(schedule, "q")
    qb = net(schedule, "qb")
    waves = read_waves(directory / WAVE_FILE, [q, qb, phases[0][2], phases[1][2]], schedule["end_ns"] * NS)
    state = waves[q] - waves[qb]

    for side, (start, stop), bitline, direction in phases:
        start *= NS
        stop *= NS
        if start < waves.time[0] or stop > waves.time[-1]:
            raise MeasureError(f"phase {side} {start / NS:g} to {stop / NS:g} ns is outside {waves.path.name}")
        initial = float(np.interp(start, waves.time, state))
        if initial * direction >= 0:
            report.fail(f"phase {side}: the cell does not start with {side.upper()} high")
            continue
        times, rising = find_crossings(waves.time, state, 0.0)
        times = times[(rising == (direction > 0)) & (times >= start) & (times <= stop)]
        if not len(times):
            report.fail(f"phase {side}: the cell does not flip")
            continue
        flip = float(times[0])
        report.progress(f"phase {side}: flip at {flip / NS:.4f} ns")
        report.figure(f"trip_{side}_mv", waves.at(bitline, flip) * 1e3)


BENCHES = {
    "access": bench_access,
    "pattern": bench_pattern,
    "edge": bench_edge,
    "power": bench_power,
    "leakage": bench_leakage,
    "margin": bench_margin,
    "wtrip": bench_wtrip,
}


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a supply")
    return vdd


def run_folder():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasureError("SIGNOFF_DIR is not set")
    directory = Path(text)
    if not directory.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {directory} is not a folder")
    return directory


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in BENCHES:
        print(f"usage: python3 -m helda.measure {{{','.join(BENCHES)}}} SCHEDULE", file=sys.stderr)
        return 2
    bench, schedule_path = argv
    report = Report()
    try:
        vdd = supply()
        directory = run_folder()
        schedule = load_schedule(schedule_path, bench)
        report.progress(f"measuring {bench} in {directory} at {vdd:g} V")

        # load cells.txt before the first figure
        cells = load_cells(directory, schedule) if "hold_ns" in schedule else None
        BENCHES[bench](directory, schedule, vdd, report)
        if cells is not None:
            check_cells(cells, schedule, vdd, report)
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    if report.failures:
        for failure in report.failures:
            print(f"measure {bench}: {failure}", file=sys.stderr)
        return 1
    report.progress(f"{bench} measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
