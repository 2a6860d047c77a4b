# Pin timing tests

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pins"
sys.path.insert(0, str(ROOT))

from helda import pintiming  # noqa: E402

PS = 1e-12
LOW = -960 * PS
HIGH = 320 * PS
RESET_LOW = -1600 * PS
RESOLUTION = 5 * PS
VDD = 0.9

# True boundaries of each probe in ps: every flop takes the new value up to the first, none after
# the second. The pin lags the source by a fixed skew.
BOUNDARIES = {
    "rst_n": (-1153.0, -402.0),
    "raddr0_fall": (-523.0, -523.0),
    "ren_fall": (-478.0, -478.0),
    "wdata0_fall": (-468.0, -468.0),
    "raddr0_rise": (-593.0, -593.0),
    "ren_rise": (-498.0, -498.0),
    "wdata0_rise": (-493.0, -493.0),
    "wen_fall": (-418.0, -418.0),
    "wen_rise": (-503.0, -503.0),
}
SKEW_PS = 1.5


def low_of(name):
    return RESET_LOW if name == "rst_n" else LOW


def levels_at(name, offset_ps):
    probe = pintiming.PROBES[name]
    first, last = BOUNDARIES[name]
    new = VDD if probe.new == "high" else 0.0
    old = VDD - new
    if offset_ps <= first:
        return [new] * probe.outputs
    if offset_ps >= last:
        return [old] * probe.outputs
    return [new] + [old] * (probe.outputs - 1)


# bisect every probe as the deck does
def search():
    state = {name: {"lo_all": low_of(name), "hi_all": HIGH, "lo_none": low_of(name), "hi_none": HIGH,
                    "lo_shown": False, "hi_shown": False} for name in pintiming.PROBES}
    records = []
    for run in range(1, 31):
        picks = {}
        for name, bracket in state.items():
            if bracket["hi_all"] - bracket["lo_all"] > RESOLUTION + 0.01 * PS:
                picks[name] = (bracket["lo_all"] + bracket["hi_all"]) / 2
            elif bracket["hi_none"] - bracket["lo_none"] > RESOLUTION + 0.01 * PS:
                picks[name] = (bracket["lo_none"] + bracket["hi_none"]) / 2
            elif not bracket["lo_shown"]:
                picks[name] = low_of(name)
            elif not bracket["hi_shown"]:
                picks[name] = HIGH
        if not picks:
            return records
        for name, offset in picks.items():
            levels = levels_at(name, offset / PS)
            records.append((run, name, offset, levels))
            result = pintiming.outcome(levels, pintiming.PROBES[name].new, VDD)
            bracket = state[name]
            if result == "new":
                bracket["lo_shown"] = True
                bracket["lo_all"] = max(bracket["lo_all"], offset)
                bracket["lo_none"] = max(bracket["lo_none"], offset)
            else:
                bracket["hi_all"] = min(bracket["hi_all"], offset)
                if result == "old":
                    bracket["hi_shown"] = True
                    bracket["hi_none"] = min(bracket["hi_none"], offset)
                else:
                    bracket["lo_none"] = max(bracket["lo_none"], offset)
    raise AssertionError("the search did not end")


def text_of(records, header=True):
    lines = [f"resolution {RESOLUTION:.6g} vdd {VDD:g} period 3.5e-09 sample 2.4e-09"] if header else []
    if header:
        lines += [f"bracket {name} {low_of(name):.6g} {HIGH:.6g}" for name in pintiming.PROBES]
    for run, name, offset, levels in records:
        probe = pintiming.PROBES[name]
        pin = offset + SKEW_PS * PS
        lines.append(f"run {run} probe {name} offset {offset:.6g} pin {pin:.6g} new {probe.new} levels "
                     + " ".join(f"{level:g}" for level in levels))
    return "\n".join(lines) + "\n"


def expected(name, records):
    first, last = BOUNDARIES[name]
    offsets = [offset / PS for run, probe, offset, _ in records if probe == name]
    taken = max(offset for offset in offsets if offset <= first)
    kept = min(offset for offset in offsets if offset >= last)
    return -(taken + SKEW_PS), kept + SKEW_PS


# Known answers

def test_synthetic_search_gives_its_boundaries():
    print("pintiming: bisecting nine synthetic probes")
    records = search()
    result = pintiming.judge(text_of(records), VDD)
    for name in pintiming.PROBES:
        setup, hold = expected(name, records)
        assert result["probes"][name]["setup_ps"] == pytest.approx(setup, abs=0.01)
        assert result["probes"][name]["hold_ps"] == pytest.approx(hold, abs=0.01)
        first, last = BOUNDARIES[name]
        assert -first <= result["probes"][name]["setup_ps"] + SKEW_PS <= -first + RESOLUTION / PS
        assert last <= result["probes"][name]["hold_ps"] - SKEW_PS <= last + RESOLUTION / PS
    assert result["figures"]["raddr0_setup_ps"] == pytest.approx(max(expected("raddr0_fall", records)[0],
                                                                     expected("raddr0_rise", records)[0]))
    assert result["figures"]["rst_n_removal_ps"] == pytest.approx(expected("rst_n", records)[1])
    assert result["probes"]["rst_n"]["mixed"] > 0
    assert result["runs"] > result["full_runs"] == 8


def test_records_in_reverse_order_give_the_same_figures():
    records = search()
    forward = pintiming.judge(text_of(records), VDD)
    backward = pintiming.judge(text_of(records[::-1]), VDD)
    assert forward["figures"] == backward["figures"]


def test_rising_and_falling_edges_read_opposite_rails():
    assert pintiming.outcome([0.9], "high", VDD) == "new"
    assert pintiming.outcome([0.9], "low", VDD) == "old"
    assert pintiming.outcome([0.0], "low", VDD) == "new"
    assert pintiming.outcome([0.0], "high", VDD) == "old"
    assert pintiming.outcome([0.5], "high", VDD) == "new"
    assert pintiming.outcome([0.4], "low", VDD) == "new"
    assert pintiming.outcome([0.9, 0.9, 0.0, 0.9], "high", VDD) == "mixed"
    assert pintiming.resolving([0.9, 0.3], VDD)
    assert not pintiming.resolving([0.9, 0.05], VDD)


# The records of the deck at ff, 1.32 V and 85 C. The last release with all four flops out of reset
# was measured at -217.961 ps at the pins, and the first with all four still in reset at -64.144 ps.
def test_ngspice_records_of_a_real_run():
    text = (CASES / "ff_steps.txt").read_text()
    result = pintiming.judge(text, 1.32)
    assert result["figures"]["rst_n_recovery_ps"] == pytest.approx(217.961, abs=0.001)
    assert result["figures"]["rst_n_removal_ps"] == pytest.approx(-64.144, abs=0.001)
    assert result["probes"]["rst_n"]["mixed"] > 0
    answers = json.loads((CASES / "ff_figures.json").read_text())
    for name, value in answers.items():
        assert result["figures"][name] == pytest.approx(value, abs=0.05), name


def test_page_states_the_deck_step():
    steps = re.findall(r"^\s*tran \S+ \S+ 0 (\S+) uic$", (ROOT / "pins" / "pins.sp").read_text(), re.MULTILINE)
    assert steps and set(steps) == {f"{pintiming.STEP_PS}p"}


# Faults that must fail

def test_missing_records_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    assert pintiming.measure() == 1
    assert "cannot read" in capsys.readouterr().err


def test_measure_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / pintiming.STEPS_FILE).write_text(text_of(search()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.9")
    assert pintiming.measure() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "=" not in lines[0]
    assert any(line.startswith("wen_hold_ps = ") for line in lines)


@pytest.mark.parametrize("text", ["", "\n\n", "run 1 probe ren_fall offset 0 pin 0 new low levels 0.9\n"])
def test_empty_or_headless_records_fail(text):
    with pytest.raises(pintiming.PinError):
        pintiming.judge(text, VDD)


def test_garbled_line_fails():
    lines = text_of(search()).splitlines()
    lines[15] = lines[15].replace(" pin ", " pin abc ")
    with pytest.raises(pintiming.PinError, match="not a search record"):
        pintiming.judge("\n".join(lines), VDD)


def test_truncated_records_fail():
    records = search()
    with pytest.raises(pintiming.PinError):
        pintiming.judge(text_of(records[: len(records) // 2]), VDD)


def test_missing_probe_fails():
    records = [record for record in search() if record[1] != "wen_rise"]
    with pytest.raises(pintiming.PinError, match="no record of wen_rise"):
        pintiming.judge(text_of(records), VDD)


def test_no_capture_in_the_bracket_fails():
    records = [(run, name, offset, [0.0] if name == "ren_rise" else levels) for run, name, offset, levels in search()]
    with pytest.raises(pintiming.PinError, match="ren_rise never took the new value"):
        pintiming.judge(text_of(records), VDD)


def test_slow_levels_count_by_their_side_of_half_the_supply():
    records = [(run, name, offset, [0.4 if levels[0] < VDD / 2 else 0.5] if name == "wdata0_fall" else levels)
               for run, name, offset, levels in search()]
    result = pintiming.judge(text_of(records), VDD)
    assert result["probes"]["wdata0_fall"]["resolving"] == result["probes"]["wdata0_fall"]["points"]
    assert result["figures"]["wdata0_fall_hold_ps"] == pytest.approx(expected("wdata0_fall", records)[1])
    stuck = [(run, name, offset, [0.4] if name == "wdata0_fall" else levels) for run, name, offset, levels in records]
    with pytest.raises(pintiming.PinError, match="wdata0_fall never"):
        pintiming.judge(text_of(stuck), VDD)


def test_outcome_against_the_offset_fails():
    records = search()
    run, name, offset, levels = next(record for record in records if record[1] == "raddr0_fall"
                                     and pintiming.outcome(record[3], "low", VDD) == "new")
    flipped = [(r, n, o, [VDD] if (r, n) == (run, name) else l) for r, n, o, l in records]
    with pytest.raises(pintiming.PinError, match="raddr0_fall"):
        pintiming.judge(text_of(flipped), VDD)


def test_unfinished_search_fails():
    records = [record for record in search() if not (record[1] == "ren_fall" and record[0] >= 8)]
    with pytest.raises(pintiming.PinError, match="ren_fall .* side is known only"):
        pintiming.judge(text_of(records), VDD)


def test_wrong_level_count_and_unknown_probe_fail():
    records = search()
    extra = [(run, name, offset, levels + [0.0] if name == "ren_rise" else levels)
             for run, name, offset, levels in records]
    with pytest.raises(pintiming.PinError, match="watches 1"):
        pintiming.judge(text_of(extra), VDD)
    text = text_of(records).replace("probe wen_fall", "probe wen_drop", 1)
    with pytest.raises(pintiming.PinError, match="unknown probe"):
        pintiming.judge(text, VDD)


def test_repeated_record_and_other_supply_fail():
    records = search()
    with pytest.raises(pintiming.PinError, match="twice"):
        pintiming.judge(text_of(records + records[:1]), VDD)
    with pytest.raises(pintiming.PinError, match="not 1.2 V"):
        pintiming.judge(text_of(records), 1.2)


# Page

def stored_result(corner, vdd, hold_shift=0.0):
    measured = pintiming.judge(text_of(search()), VDD)
    for name in list(measured["figures"]):
        if name.endswith(("_hold_ps", "_removal_ps")):
            measured["figures"][name] += hold_shift
    return {"corner": corner, "vdd": vdd, "supply_v": vdd or 1.2, "temp_c": 27, "status": "ok", "reason": "",
            "command": " ".join(pintiming.command_of(corner, vdd)), "exit": 0, "wall_s": 1.0, "cpu_s": 100.0,
            "ngspice_s": 90.0, "closing": "", **measured}


def test_page_states_the_figures_and_a_positive_hold(tmp_path, monkeypatch):
    monkeypatch.setattr(pintiming, "DOC", tmp_path / "pin_timing.rst")
    results = {pintiming.key_of(corner, vdd): stored_result(corner, vdd) for corner, vdd in pintiming.CONDITIONS}
    pintiming.write_doc(results)
    page = (tmp_path / "pin_timing.rst").read_text()
    assert page.startswith(".. Generated by helda/pintiming.py")
    assert "Every hold and removal time is below zero" in page
    assert "signoff sim pins/pins.toml pins --corner ss --at vdd=0.9" in page

    results["ss.0.9"] = stored_result("ss", 0.9, hold_shift=600.0)
    assert pintiming.late_violations(results)
    pintiming.write_doc(results)
    assert "is missed" in (tmp_path / "pin_timing.rst").read_text()


def test_doc_only_run_fails_on_a_positive_hold(tmp_path, monkeypatch):
    results = {pintiming.key_of(corner, vdd): stored_result(corner, vdd) for corner, vdd in pintiming.CONDITIONS}
    results["tt.own"] = stored_result("tt", None, hold_shift=600.0)
    stored = tmp_path / "results.json"
    stored.write_text(json.dumps({"note": "test", "conditions": results}))
    monkeypatch.setattr(pintiming, "RESULTS", stored)
    monkeypatch.setattr(pintiming, "DOC", tmp_path / "pin_timing.rst")
    assert pintiming.main(["--doc"]) == 1
    results["tt.own"] = stored_result("tt", None)
    stored.write_text(json.dumps({"note": "test", "conditions": results}))
    assert pintiming.main(["--doc"]) == 0


def test_doc_only_run_without_results_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pintiming, "RESULTS", tmp_path / "missing.json")
    monkeypatch.setattr(pintiming, "DOC", tmp_path / "pin_timing.rst")
    assert pintiming.main(["--doc"]) == 2
    assert not (tmp_path / "pin_timing.rst").exists()


# Runner, with a stand-in for signoff sim

FAKE_SIGNOFF = """#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, {root!r})
from helda import pintiming
words = sys.argv[1:]
corner = words[words.index("--corner") + 1]
vdd = float(words[words.index("--at") + 1].split("=")[1]) if "--at" in words else None
folder = pintiming.run_folder(corner, vdd).relative_to(pintiming.OUT)
folder = Path(words[words.index("--out") + 1]) / folder.relative_to(folder.parts[0])
folder.mkdir(parents=True)
text = Path({steps!r}).read_text().replace("vdd 0.9", "vdd %g" % (vdd or {own!r}))
(folder / "pins.txt").write_text(text)
(folder / "run.log").write_text("Total elapsed time (seconds) = 12.5 \\n")
figures = pintiming.judge(text)["figures"]
(folder / "post.log").write_text("".join("%s = %.1f\\n" % item for item in figures.items()))
print("pins %s: done" % corner)
"""


def fake_signoff(tmp_path, monkeypatch, own=1.2):
    steps = tmp_path / "steps.txt"
    steps.write_text(text_of(search()))
    script = tmp_path / "signoff"
    script.write_text(FAKE_SIGNOFF.format(root=str(ROOT), steps=str(steps), own=own))
    script.chmod(0o755)
    monkeypatch.setattr(pintiming, "SIGNOFF", str(script))
    monkeypatch.setattr(pintiming, "OUT", tmp_path / "out")
    return {"tt": {"vdd": own, "temp": 27}}


def test_runner_judges_each_run_from_its_records(tmp_path, monkeypatch):
    corners = fake_signoff(tmp_path, monkeypatch)
    key, result = pintiming.run_one("tt", 0.9, corners, pintiming.threading.Lock())
    assert key == "tt.0.9"
    assert result["status"] == "ok", result["reason"]
    assert result["ngspice_s"] == 12.5
    assert result["figures"]["wen_hold_ps"] == pytest.approx(pintiming.judge(text_of(search()))["figures"]["wen_hold_ps"])


def test_runner_fails_a_run_whose_supply_or_exit_is_wrong(tmp_path, monkeypatch):
    corners = fake_signoff(tmp_path, monkeypatch)
    corners["tt"]["vdd"] = 1.32
    _, result = pintiming.run_one("tt", None, corners, pintiming.threading.Lock())
    assert result["status"] == "failed" and "not 1.32 V" in result["reason"]
    monkeypatch.setattr(pintiming, "SIGNOFF", "false")
    _, result = pintiming.run_one("tt", 0.9, corners, pintiming.threading.Lock())
    assert result["status"] == "failed" and result["exit"] == 1
    monkeypatch.setattr(pintiming, "SIGNOFF", str(tmp_path / "missing"))
    _, result = pintiming.run_one("tt", 0.9, corners, pintiming.threading.Lock())
    assert result["status"] == "failed" and "cannot start" in result["reason"]
