"""Bench measurement tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))

from helda import measure  # noqa: E402

VDD = 1.2
PERIOD = 12.5
HIGH = 6.25
SKEW = 0.03
RAMP = 0.04
ISO_NS = 1.5
SLOPE = 0.25
WORDS = [0xA5A5, 0x5A5A, 0xFFFF, 0x0000]
READ_ADDRESSES = [3, 12, 5, 5]
WRITE_ADDRESSES = [9, 9, 6, 1]
HOLD_NS = [5.5, 30.5, 60.25]
CELL_COUNT = 8


# Waveform writers

def digital(changes, vdd, initial=0):
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        points += [(time - RAMP / 2, level * vdd), (time + RAMP / 2, new * vdd)]
        level = new
    return points


def write_wrdata(path, signals, end_ns, step_ns=0.1):
    knots = [np.arange(0.0, end_ns, step_ns), [end_ns]]
    for name, points in signals.items():
        times = [time for time, _ in points]
        assert all(b > a for a, b in zip(times, times[1:])), name
        knots.append(times)
    grid = np.unique(np.concatenate(knots))
    grid = grid[(grid >= 0) & (grid <= end_ns)]
    columns = [grid * 1e-9]
    for points in signals.values():
        times, values = zip(*points)
        columns.append(np.interp(grid, times, values))
    names = ["time", *signals]
    lines = [" " + "".join(f"{name:<15}" for name in names) + " "]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


class Case:
    def __init__(self, bench, schedule, waves, end_ns, vdd=VDD):
        self.bench = bench
        self.schedule = schedule
        self.waves = waves
        self.end_ns = end_ns
        self.vdd = vdd
        self.cells = None
        self.offset = None
        self.starts = None
        self.starts_end_ns = None

    def write(self, tmp_path):
        run = tmp_path / "run"
        run.mkdir(exist_ok=True)
        write_wrdata(run / "wave.txt", self.waves, self.end_ns)
        if self.cells is not None:
            write_wrdata(run / "cells.txt", self.cells, self.end_ns, step_ns=1.0)
        if self.offset is not None:
            (run / "offset.txt").write_text(self.offset)
        if self.starts is not None:
            write_wrdata(run / "start.txt", self.starts, self.starts_end_ns, step_ns=0.05)
        schedule = tmp_path / f"{self.bench}.json"
        schedule.write_text(json.dumps(self.schedule, indent=1))
        return run, schedule


# Read benches

def access_case(bench="access", vdd=VDD, words=WORDS, delays=None, glitches=None, rwle_ns=None, wwle_ns=None,
                ratio=0.45, step_mv=12.0, clock_edges=6, end_ns=64.5, weak=None):
    delays = delays or {}
    glitches = glitches or {}
    rwle_ns = rwle_ns or [1.10] * 4
    wwle_ns = wwle_ns or [1.05] * 4
    edges = [k * PERIOD + SKEW for k in range(clock_edges)]
    read_edges = edges[1:5]
    waves = {"v(clk)": digital([(edge, 1) for edge in edges] + [(edge + HIGH, 0) for edge in edges], vdd)}

    # read data, one ramp per changed bit
    for bit in range(15, -1, -1):
        changes = []
        for number, (edge, word) in enumerate(zip(read_edges, words)):
            delay = delays.get((number, bit), 1.5 + 0.02 * bit + 0.05 * number)
            changes.append((edge + delay, (word >> bit) & 1))
            if (number, bit) in glitches:
                early, back = glitches[number, bit]
                changes += [(edge + early, (word >> bit) & 1), (edge + back, 1 - ((word >> bit) & 1))]
        waves[f"v(rdata{bit})"] = digital(changes, vdd)

    # addresses and wordline enables, with a glitch on ra0 after RWLE
    for bit in range(3, -1, -1):
        changes = [(edge + 0.60 + 0.03 * bit, (address >> bit) & 1) for edge, address in zip(read_edges, READ_ADDRESSES)]
        if bit == 0:
            changes += [(read_edges[0] + 2.0, 0), (read_edges[0] + 2.1, 1)]
        waves[f"v(ra{bit})"] = digital(changes, vdd)
        changes = [(edge + 0.62 + 0.02 * bit, (address >> bit) & 1) for edge, address in zip(read_edges, WRITE_ADDRESSES)]
        waves[f"v(wa{bit})"] = digital(changes, vdd)
    for name, delays_ns in (("v(rwle)", rwle_ns), ("v(wwle)", wwle_ns)):
        changes = []
        for edge, delay in zip(read_edges, delays_ns):
            if delay is not None:
                changes += [(edge + delay, 1), (edge + HIGH + 0.1, 0)]
        waves[name] = digital(changes, vdd)
    waves["v(iso)"] = digital([(edge + ISO_NS, 1) for edge in read_edges] + [(edge + HIGH + 0.05, 0) for edge in read_edges], vdd)

    # '0' read on column 0 in the last read cycle, REF at ratio times the RBL slope
    edge = read_edges[3]
    start = edge + rwle_ns[3]
    iso = edge + ISO_NS
    step = step_mv / 1000

    def rbl(time):
        return vdd - SLOPE * (time - start)

    def ref(time):
        return vdd - ratio * SLOPE * (time - start)

    settle = iso + 0.3
    waves["v(rbl0)"] = [(0.0, vdd), (start, vdd), (iso, rbl(iso)), (iso + 0.04, rbl(iso + 0.04) - step),
                        (settle, rbl(settle) - step), (edge + HIGH + 0.1, rbl(settle) - step), (edge + HIGH + 0.2, vdd)]
    waves["v(ref)"] = [(0.0, vdd), (start, vdd), (settle, ref(settle)), (edge + HIGH + 0.1, ref(settle)),
                       (edge + HIGH + 0.2, vdd)]

    schedule = {
        "bench": bench,
        "period_ns": PERIOD,
        "high_ns": HIGH,
        "end_ns": end_ns,
        "nets": {
            "clk": "v(clk)",
            "rdata": [f"v(rdata{bit})" for bit in range(15, -1, -1)],
            "ra": [f"v(ra{bit})" for bit in range(3, -1, -1)],
            "wa": [f"v(wa{bit})" for bit in range(3, -1, -1)],
            "rwle": "v(rwle)",
            "wwle": "v(wwle)",
            "rbl": "v(rbl0)",
            "ref": "v(ref)",
            "iso": "v(iso)",
        },
        "reads": [{"edge_ns": PERIOD * (number + 1), "expect": word, "label": f"r{number}"} for number, word in enumerate(words)],
        "gap_cycles": [PERIOD * cycle for cycle in range(1, 5)],
        "write_edges_ns": [PERIOD * cycle for cycle in range(1, 5)],
        "slope_read_ns": PERIOD * 4,
        "hold_ns": HOLD_NS,
    }
    if bench in ("pattern", "edge"):
        for key in ("gap_cycles", "write_edges_ns", "slope_read_ns"):
            del schedule[key]
    case = Case(bench, schedule, waves, end_ns, vdd)

    # cells alternate in sign, one may sag at 30.5 ns
    case.cells = {}
    for index in range(CELL_COUNT):
        held = (1 if index % 2 else -1) * 0.95 * vdd
        points = [(0.0, held), (30.0, held), (30.5, held), (31.0, held)]
        if weak is not None and weak[0] == index:
            points[2] = (30.5, weak[1] * vdd)
        case.cells[f"cell{index}"] = points
    return case


def test_access_figures(tmp_path, monkeypatch, capsys):
    result = run_inline(access_case(), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    # slowest default bit: read 3, bit 15 changes at 1.5 + 0.3 + 0.15 ns
    assert result.figures["t_access_ns"] == pytest.approx(1.95, abs=1e-4)
    assert result.figures["bit_errors"] == 0
    # write cycle 1 and 3: WWLE at 1.05 ns, last WA bit (bit 3) at 0.68 ns
    assert result.figures["addr_gap_ps"] == pytest.approx(370.0, abs=0.1)
    assert result.figures["ref_slope_ratio"] == pytest.approx(0.45, abs=1e-4)
    assert result.figures["iso_step_mv"] == pytest.approx(12.0, abs=0.01)
    assert result.figures["weak_cells"] == 0
    assert set(result.figures) == {"t_access_ns", "bit_errors", "addr_gap_ps", "ref_slope_ratio", "iso_step_mv", "weak_cells"}


def test_access_at_low_supply(tmp_path):
    case = access_case(vdd=0.9, delays={(1, 6): 2.42}, ratio=0.55, step_mv=-7.5)
    result = run_module(case, tmp_path)
    assert result.code == 0, result.errors
    assert result.figures["t_access_ns"] == pytest.approx(2.42, abs=1e-4)
    assert result.figures["ref_slope_ratio"] == pytest.approx(0.55, abs=1e-4)
    assert result.figures["iso_step_mv"] == pytest.approx(-7.5, abs=0.01)


@pytest.mark.parametrize("slow", [{(0, 2): 2.61, (3, 14): 2.34}, {(0, 2): 2.34, (3, 14): 2.61}])
def test_access_worst_in_either_order(tmp_path, monkeypatch, capsys, slow):
    result = run_inline(access_case(delays=slow), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["t_access_ns"] == pytest.approx(2.61, abs=1e-4)


def test_access_counts_last_crossing(tmp_path, monkeypatch, capsys):
    # bit 8 of read 1 reaches its value at 1.2 ns, drops back at 1.4 ns and settles at 2.8 ns
    case = access_case(delays={(1, 8): 2.8}, glitches={(1, 8): (1.2, 1.4)})
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["t_access_ns"] == pytest.approx(2.8, abs=1e-4)


def test_access_samples_at_half_supply(tmp_path, monkeypatch, capsys):
    # bit 0 swings to 0.6 VDD only, which still reads as 1
    case = access_case()
    case.waves["v(rdata0)"] = [(time, 0.6 * value) for time, value in case.waves["v(rdata0)"]]
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["bit_errors"] == 0
    assert result.figures["t_access_ns"] == pytest.approx(1.95, abs=1e-4)


def test_access_late_bit_is_one_error(tmp_path, monkeypatch, capsys):
    # bit 4 of the last read settles 50 ps after the sample, bit 5 50 ps before it
    result = run_inline(access_case(delays={(3, 4): 12.45, (3, 5): 12.35}), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["bit_errors"] == 1
    assert result.figures["t_access_ns"] == pytest.approx(12.35, abs=1e-4)


def test_access_sample_without_next_edge(tmp_path, monkeypatch, capsys):
    case = access_case(delays={(3, 5): 12.35, (3, 4): 12.45}, clock_edges=5, end_ns=62.5)
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["bit_errors"] == 1
    assert result.figures["t_access_ns"] == pytest.approx(12.35, abs=1e-4)


def test_access_wrong_expect_is_one_error(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.schedule["reads"][2]["expect"] = 0xFFFF ^ (1 << 9)
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["bit_errors"] == 1


def test_access_needs_both_values(tmp_path, monkeypatch, capsys):
    words = [0xA5A5, 0x5A52, 0xFFF7, 0x0000]
    result = run_inline(access_case(words=words), tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert "t_access_ns" not in result.figures
    assert result.figures["bit_errors"] == 0
    assert "never 1: 3" in result.errors


def test_pattern_without_project_checks(tmp_path, monkeypatch, capsys):
    case = access_case(bench="pattern")
    for name in ("v(ra3)", "v(wa3)", "v(rwle)", "v(iso)"):
        del case.waves[name]
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert set(result.figures) == {"t_access_ns", "bit_errors", "weak_cells"}


def test_edge_counts_wrong_bits_only(tmp_path, monkeypatch, capsys):
    # the third read returns the fourth word, as a flop that takes the next cycle's address would
    words = [WORDS[0], WORDS[1], WORDS[3], WORDS[3]]
    case = access_case(bench="edge", words=words)
    case.schedule["reads"][2]["expect"] = WORDS[2]
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["bit_errors"] == 16
    assert "t_access_ns" not in result.figures and "addr_gap_ps" not in result.figures


def test_edge_correct_reads(tmp_path, monkeypatch, capsys):
    result = run_inline(access_case(bench="edge"), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert set(result.figures) == {"bit_errors", "weak_cells"}
    assert result.figures["bit_errors"] == 0


def test_edge_schedule_with_gap_checks_fails(tmp_path, monkeypatch, capsys):
    case = access_case(bench="edge")
    case.schedule["gap_cycles"] = [PERIOD]
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 1
    assert "gap_cycles" in result.errors


def test_column_names_ignore_case(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.schedule["nets"]["clk"] = "V(CLK)"
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors


# Address gap

@pytest.mark.parametrize("rwle_ns, wwle_ns", [([1.10, 0.93, 1.10, 1.10], [1.05, 1.05, 1.05, 0.96]),
                                              ([1.10, 0.99, 1.10, 1.10], [1.05, 1.05, 1.05, 0.90])])
def test_gap_minimum_in_either_order(tmp_path, monkeypatch, capsys, rwle_ns, wwle_ns):
    # read cycle 2 and write cycle 4 end their address changes at 0.69 and 0.66 ns
    result = run_inline(access_case(rwle_ns=rwle_ns, wwle_ns=wwle_ns), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["addr_gap_ps"] == pytest.approx(240.0, abs=0.1)


def test_gap_from_clock_without_address_change(tmp_path, monkeypatch, capsys):
    result = run_inline(access_case(rwle_ns=[1.10, 1.10, 1.10, 0.20]), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["addr_gap_ps"] == pytest.approx(200.0, abs=0.1)


def test_gap_below_limit_fails(tmp_path):
    result = run_module(access_case(rwle_ns=[1.10, 1.10, 0.82, 1.10]), tmp_path)
    assert result.code != 0
    assert result.figures["addr_gap_ps"] == pytest.approx(130.0, abs=0.1)
    assert "150" in result.errors


def test_gap_missing_wordline_enable_fails(tmp_path, monkeypatch, capsys):
    result = run_inline(access_case(rwle_ns=[1.10, None, 1.10, 1.10]), tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert result.figures["addr_gap_ps"] == pytest.approx(370.0, abs=0.1)
    assert "v(rwle)" in result.errors


# Cell hold

@pytest.mark.parametrize("index, level, weak", [(3, 0.45, 1), (2, -0.45, 1), (3, 0.55, 0), (2, -0.55, 0)])
def test_cell_hold(tmp_path, monkeypatch, capsys, index, level, weak):
    result = run_inline(access_case(weak=(index, level)), tmp_path, monkeypatch, capsys)
    assert result.figures["weak_cells"] == weak
    assert (result.code != 0) == bool(weak)


def start_case(flip=None, words=(0b01, 0b10)):
    case = access_case()
    case.schedule["start_words"] = list(words)
    case.cells = {}
    for row, word in enumerate((0b01, 0b10)):
        for column in range(2):
            sign = 1 if (word >> column) & 1 else -1
            if flip == (row, column):
                sign = -sign
            held = sign * 0.95 * VDD
            case.cells[f"hold_r{row}c{column}"] = [(0.0, held), (31.0, held)]
    return case


def test_start_pattern_met(tmp_path, monkeypatch, capsys):
    result = run_inline(start_case(), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["start_errors"] == 0


@pytest.mark.parametrize("flip", [(0, 0), (1, 1), (0, 1)])
def test_start_pattern_one_wrong_cell(tmp_path, monkeypatch, capsys, flip):
    result = run_inline(start_case(flip=flip), tmp_path, monkeypatch, capsys)
    assert result.figures["start_errors"] == 1
    assert result.code != 0


def test_start_pattern_rows_swapped(tmp_path, monkeypatch, capsys):
    result = run_inline(start_case(words=(0b10, 0b01)), tmp_path, monkeypatch, capsys)
    assert result.figures["start_errors"] == 4
    assert result.code != 0


def test_start_pattern_needs_cell_names(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.schedule["start_words"] = [0, 0]
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert "hold_r" in result.errors


def test_cells_missing_fails_before_figures(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.cells = None
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert result.figures == {}
    assert "cells.txt" in result.errors


# Broken files

def test_missing_wave_file(tmp_path):
    case = access_case()
    run, _ = case.write(tmp_path)
    (run / "wave.txt").unlink()
    result = run_module(case, tmp_path, write=False)
    assert result.code != 0
    assert result.figures == {}
    assert "wave.txt is missing" in result.errors


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[: text.rstrip().rfind(" ")] + "\n", "fields"),
    (lambda text: text[:-9], "not terminated"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "rows"),
    (lambda text: "", "empty"),
    (lambda text: text.replace(text.splitlines()[40].split()[3], "nan", 1), "nan"),
])
def test_damaged_wave_file(tmp_path, monkeypatch, capsys, damage, message):
    case = access_case()
    run, _ = case.write(tmp_path)
    wave = run / "wave.txt"
    wave.write_text(damage(wave.read_text()))
    result = run_inline(case, tmp_path, monkeypatch, capsys, write=False)
    assert result.code != 0
    assert result.figures == {}
    assert message in result.errors


def test_schedule_end_not_reached(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.write(tmp_path)
    case.schedule["end_ns"] = 70.0
    (tmp_path / "access.json").write_text(json.dumps(case.schedule))
    result = run_inline(case, tmp_path, monkeypatch, capsys, write=False)
    assert result.code != 0
    assert result.figures == {}
    assert "ends at 64.5000 ns" in result.errors


def test_missing_column(tmp_path, monkeypatch, capsys):
    case = access_case()
    del case.waves["v(rdata3)"]
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert result.figures == {}
    assert "lacks column v(rdata3)" in result.errors


def test_schedule_for_another_bench(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.schedule["bench"] = "pattern"
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert result.figures == {}


def test_supply_must_be_set(tmp_path, monkeypatch, capsys):
    case = access_case()
    case.write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["access", str(tmp_path / "access.json")]) != 0
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_reader_on_ngspice_output():
    waves = measure.read_waves(CASES / "rc_wave.txt", ["v(clk)", "v(a)", "i(vdda)"], 3e-9)
    assert waves.names == ["time", "v(clk)", "v(a)", "i(vdda)"]
    assert len(waves.time) == 67
    assert waves.first("v(clk)", 0.6, +1, 0, 3e-9) == pytest.approx(1.025e-9, abs=1e-15)
    assert waves.first("v(clk)", 0.6, -1, 0, 3e-9) is None
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_waves(CASES / "rc_wave.txt", [], 3.1e-9)


# Power and leakage

def power_case(vdd=VDD):
    edges = [k * PERIOD for k in range(6)]

    def supply(base_ma, peak_ma, offset_ns):
        points = [(0.0, -10e-3), (5.0, -10e-3), (5.5, -base_ma * 1e-3)]
        for edge in edges[1:]:
            centre = edge + offset_ns
            points += [(centre - 0.05, -base_ma * 1e-3), (centre, -(base_ma + peak_ma) * 1e-3), (centre + 0.05, -base_ma * 1e-3)]
        return points

    # add dense samples on each pulse, so that a plain mean of the rows is wrong
    waves = {"i(vdda)": supply(0.1, 2.0, 1.0), "i(vdd)": supply(0.05, 5.0, 0.5)}
    for name, points in list(waves.items()):
        dense = []
        for time, _ in points[3:]:
            dense += [time + 0.001 * k for k in range(1, 50)]
        times, values = zip(*points)
        merged = sorted(set(times) | set(dense))
        waves[name] = list(zip(merged, np.interp(merged, times, values)))
    schedule = {
        "bench": "power", "period_ns": PERIOD, "high_ns": HIGH, "end_ns": 65.0,
        "nets": {"ivdda": "i(vdda)", "ivdd": "i(vdd)"},
        "window_ns": [12.7, 62.7],
    }
    return Case("power", schedule, waves, 65.0, vdd)


def test_power(tmp_path):
    result = run_module(power_case(), tmp_path)
    assert result.code == 0, result.errors
    # four pulses of 0.05 ns x peak in 50 ns
    assert result.figures["p_vdda_mw"] == pytest.approx(1.2 * (0.1 + 2.0 * 0.004), rel=1e-5)
    assert result.figures["p_vdd_mw"] == pytest.approx(1.2 * (0.05 + 5.0 * 0.004), rel=1e-5)
    assert result.figures["p_mw"] == pytest.approx(1.2 * 0.178, rel=1e-5)


def test_power_follows_supply(tmp_path, monkeypatch, capsys):
    result = run_inline(power_case(vdd=0.9), tmp_path, monkeypatch, capsys)
    assert result.figures["p_mw"] == pytest.approx(0.9 * 0.178, rel=1e-5)


START_NS = 0.5


def leakage_case(settled_ua, starts=None):
    waves = {}
    patterns = []
    for copy, (label, array_ua, periphery_ua) in enumerate(settled_ua):
        for role, current in (("vdda", array_ua), ("vdd", periphery_ua)):
            waves[f"i({role}{copy})"] = [(0.0, -50e-6), (10.0, -5e-6), (20.0, -current * 1e-6), (60.0, -current * 1e-6)]
        patterns.append({"label": label, "ivdda": f"i(vdda{copy})", "ivdd": f"i(vdd{copy})"})
    schedule = {"bench": "leakage", "end_ns": 60.0, "nets": {}, "patterns": patterns, "window_ns": [30.0, 55.0],
                "start_check": {"time_ns": START_NS, "words": {"a": 0x0000, "b": 0x0005}}}
    case = Case("leakage", schedule, waves, 60.0, 1.32)

    # two cells of copy a store 0, three of copy b store 1, 0, 1 (word 0x0005)
    held = 0.95 * 1.32
    case.starts = {
        "start_a_r0c0": [(0.0, -held), (START_NS, -held)],
        "start_a_r3c1": [(0.0, -held), (START_NS, -held)],
        "start_b_r0c0": [(0.0, held), (START_NS, held)],
        "start_b_r0c1": [(0.0, -held), (START_NS, -held)],
        "start_b_r2c2": [(0.0, held), (START_NS, held)],
    }
    case.starts.update(starts or {})
    case.starts_end_ns = START_NS
    return case


@pytest.mark.parametrize("settled", [[("ones", 1.1, 0.4), ("zeros", 1.5, 0.3)],
                                     [("zeros", 1.5, 0.3), ("ones", 1.1, 0.4)]])
def test_leakage_larger_pattern(tmp_path, monkeypatch, capsys, settled):
    result = run_inline(leakage_case(settled), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["start_errors"] == 0
    assert result.figures["i_ua"] == pytest.approx(1.5, rel=1e-5)
    assert result.figures["i_vdd_ua"] == pytest.approx(0.3, rel=1e-5)
    assert result.figures["i_vdda_ones_ua"] == pytest.approx(1.1, rel=1e-5)
    assert result.figures["i_vdda_zeros_ua"] == pytest.approx(1.5, rel=1e-5)


SETTLED = [("ones", 1.1, 0.4), ("zeros", 1.5, 0.3)]


@pytest.mark.parametrize("starts, errors", [
    # a cell of copy a that sags to 0.3 VDD below its other side, past VDD/2
    ({"start_a_r3c1": [(0.0, -1.25), (0.3, -0.4), (START_NS, -1.25)]}, 1),
    # a cell of copy b stored the wrong way round
    ({"start_b_r0c1": [(0.0, 1.25), (START_NS, 1.25)]}, 1),
    # every cell at the metastable point, as without initial conditions
    ({name: [(0.0, 0.01), (START_NS, 0.02)] for name in
      ("start_a_r0c0", "start_a_r3c1", "start_b_r0c0", "start_b_r0c1", "start_b_r2c2")}, 5),
])
def test_leakage_start_errors(tmp_path, monkeypatch, capsys, starts, errors):
    result = run_inline(leakage_case(SETTLED, starts), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["start_errors"] == errors
    assert "i_ua" not in result.figures


def test_leakage_start_after_the_check_is_ignored(tmp_path, monkeypatch, capsys):
    # the deck pauses just past the check, where the file may hold one later row
    case = leakage_case(SETTLED, {"start_a_r0c0": [(0.0, -1.25), (START_NS, -1.25), (0.55, 0.0)]})
    case.starts_end_ns = 0.55
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["start_errors"] == 0


def test_leakage_start_file_missing(tmp_path, monkeypatch, capsys):
    case = leakage_case(SETTLED)
    case.starts = None
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 1
    assert "start.txt" in result.errors and "missing" in result.errors
    assert not result.figures


def test_leakage_start_file_short(tmp_path, monkeypatch, capsys):
    case = leakage_case(SETTLED)
    case.starts_end_ns = 0.3
    case.starts = {name: [(0.0, value), (0.3, value)] for name, value in
                   (("start_a_r0c0", -1.25), ("start_b_r0c0", 1.25))}
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code == 1
    assert "truncated" in result.errors


@pytest.mark.parametrize("name, message", [("hold_r0c0", "is not start_"), ("start_c_r0c0", "no copy c")])
def test_leakage_start_garbled_column(tmp_path, monkeypatch, capsys, name, message):
    result = run_inline(leakage_case(SETTLED, {name: [(0.0, -1.25), (START_NS, -1.25)]}), tmp_path, monkeypatch, capsys)
    assert result.code == 1
    assert message in result.errors


# Margin

def margin_case(vos_text, read1_iso=True):
    vdd = 0.9

    # the '0' read: RBL falls from 10.8 ns, REF at half its slope, 110 mV apart at ISO (11.4 ns)
    slope = 0.110 / 0.3
    rbl = [(0.0, vdd), (10.8, vdd), (12.0, vdd - 1.2 * slope), (16.4, vdd - 1.2 * slope), (16.6, vdd)]
    ref = [(0.0, vdd), (10.8, vdd), (12.0, vdd - 0.6 * slope), (16.4, vdd - 0.6 * slope), (16.6, vdd)]

    # the read with the stack off: RBL leaks 0.025 V/ns, REF falls at half the '0' slope
    rbl += [(23.3, vdd), (24.5, vdd - 1.2 * 0.025), (28.9, vdd - 1.2 * 0.025), (29.1, vdd)]
    ref += [(23.3, vdd), (24.5, vdd - 0.6 * slope), (28.9, vdd - 0.6 * slope), (29.1, vdd)]
    iso = [(10.0 + 1.4, 1), (10.0 + HIGH, 0)]
    if read1_iso:
        iso += [(22.5 + 1.4, 1), (22.5 + HIGH, 0)]
    waves = {"v(xs.rbl)": rbl, "v(xs.ref)": ref, "v(xs.iso)": digital(iso, vdd)}
    schedule = {
        "bench": "margin", "period_ns": PERIOD, "high_ns": HIGH, "end_ns": 35.0,
        "nets": {"rbl": "v(xs.rbl)", "ref": "v(xs.ref)", "iso": "v(xs.iso)"},
        "read0_ns": 10.0, "read1_ns": 22.5,
    }
    case = Case("margin", schedule, waves, 35.0, vdd)
    case.offset = vos_text
    return case


@pytest.mark.parametrize("vos_mv", [3.5, -2.0])
def test_margin(tmp_path, monkeypatch, capsys, vos_mv):
    result = run_inline(margin_case(f"vos = {vos_mv * 1e-3:.6e}\n"), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["vos_mv"] == pytest.approx(vos_mv, abs=1e-6)
    assert result.figures["diff0_mv"] == pytest.approx(110.0, abs=1e-3)
    assert result.figures["diff1_mv"] == pytest.approx(95.0, abs=1e-3)
    assert result.figures["margin0_mv"] == pytest.approx(110.0 + vos_mv, abs=1e-3)
    assert result.figures["margin1_mv"] == pytest.approx(95.0 - vos_mv, abs=1e-3)


def test_margin_reads_ngspice_print(tmp_path, monkeypatch, capsys):
    result = run_inline(margin_case((CASES / "offset_ngspice.txt").read_text()), tmp_path, monkeypatch, capsys)
    assert result.code == 0, result.errors
    assert result.figures["margin0_mv"] == pytest.approx(113.5, abs=1e-3)


@pytest.mark.parametrize("offset", ["offset_novos.txt", "offset_garbage.txt", None])
def test_margin_offset_unusable(tmp_path, monkeypatch, capsys, offset):
    case = margin_case((CASES / offset).read_text() if offset else None)
    result = run_inline(case, tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert result.figures == {}
    assert "offset.txt" in result.errors


def test_margin_missing_iso_fails(tmp_path):
    result = run_module(margin_case("vos = 1.0e-03\n", read1_iso=False), tmp_path)
    assert result.code != 0
    assert "margin1_mv" not in result.figures
    assert result.figures["margin0_mv"] == pytest.approx(111.0, abs=1e-3)
    assert "read1" in result.errors


# Write trip

def wtrip_case(flip_qb=True, start_low=False):
    vdd = 0.9
    flip_q = 5 + (vdd - 0.31) / vdd * 20
    flip_qb_at = 30 + (vdd - 0.27) / vdd * 20
    wbl = [(0.0, vdd), (5.0, vdd), (25.0, 0.0), (26.0, vdd)]
    wblb = [(0.0, vdd), (30.0, vdd), (50.0, 0.0), (51.0, vdd)]
    state = [(0.0, 0.85 * vdd), (flip_q - 0.01, 0.85 * vdd), (flip_q + 0.01, -0.85 * vdd)]
    if start_low:
        state[0:1] = [(0.0, -0.85 * vdd), (9.99, -0.85 * vdd), (10.01, 0.85 * vdd)]
    if flip_qb:
        state += [(flip_qb_at - 0.01, -0.85 * vdd), (flip_qb_at + 0.01, 0.85 * vdd)]
    waves = {
        "v(wbl)": wbl,
        "v(wblb)": wblb,
        "v(x.q)": [(time, vdd / 2 + value / 2) for time, value in state],
        "v(x.qb)": [(time, vdd / 2 - value / 2) for time, value in state],
    }
    schedule = {
        "bench": "wtrip", "end_ns": 52.0,
        "nets": {"wbl": "v(wbl)", "wblb": "v(wblb)", "q": "v(x.q)", "qb": "v(x.qb)"},
        "phase_q_ns": [5.0, 25.5], "phase_qb_ns": [30.0, 50.5],
    }
    return Case("wtrip", schedule, waves, 52.0, vdd)


def test_wtrip(tmp_path):
    result = run_module(wtrip_case(), tmp_path)
    assert result.code == 0, result.errors
    assert result.figures["trip_q_mv"] == pytest.approx(310.0, abs=0.01)
    assert result.figures["trip_qb_mv"] == pytest.approx(270.0, abs=0.01)


def test_wtrip_wrong_start_fails(tmp_path, monkeypatch, capsys):
    result = run_inline(wtrip_case(start_low=True), tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert "trip_q_mv" not in result.figures
    assert result.figures["trip_qb_mv"] == pytest.approx(270.0, abs=0.01)
    assert "start with Q high" in result.errors


def test_wtrip_without_flip_fails(tmp_path, monkeypatch, capsys):
    result = run_inline(wtrip_case(flip_qb=False), tmp_path, monkeypatch, capsys)
    assert result.code != 0
    assert "trip_qb_mv" not in result.figures
    assert result.figures["trip_q_mv"] == pytest.approx(310.0, abs=0.01)
    assert "does not flip" in result.errors


# Runners

class Result:
    def __init__(self, code, output, errors):
        self.code = code
        self.errors = errors
        self.figures = {}
        for line in output.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                assert name not in self.figures, f"{name} printed twice"
                self.figures[name] = float(value)


def run_inline(case, tmp_path, monkeypatch, capsys, write=True):
    if write:
        case.write(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", str(case.vdd))
    capsys.readouterr()
    code = measure.main([case.bench, str(tmp_path / f"{case.bench}.json")])
    output, errors = capsys.readouterr()
    result = Result(code, output, errors)
    print(f"{case.bench}: exit {code}, {len(result.figures)} figures")
    return result


def run_module(case, tmp_path, write=True):
    if write:
        case.write(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD=str(case.vdd))
    command = ["python3", "-m", "helda.measure", case.bench, str(tmp_path / f"{case.bench}.json")]
    print(f"running {' '.join(command[1:4])}")
    completed = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return Result(completed.returncode, completed.stdout, completed.stderr)
