# Bench deck generator

import json
import subprocess
import sys
from pathlib import Path

import pytest

from helda import benchgen

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", sorted(benchgen.DECKS))
def test_committed_decks_match_generator(tmp_path, name):
    # regenerate every deck and compare with the committed copy
    subprocess.run([sys.executable, "-m", "helda.benchgen", str(tmp_path)], cwd=ROOT, check=True)
    for suffix in (".sp", ".json"):
        fresh = (tmp_path / f"{name}{suffix}").read_text()
        committed = (ROOT / "benches" / f"{name}{suffix}").read_text()
        assert fresh == committed, f"benches/{name}{suffix} is stale, run make benches"


@pytest.mark.parametrize("name", ["access", "pattern", "edge"])
def test_every_bit_reads_both_values(name):
    schedule = json.loads((ROOT / "benches" / f"{name}.json").read_text())
    words = [read["expect"] for read in schedule["reads"]]
    for bit in range(16):
        values = {(word >> bit) & 1 for word in words}
        assert values == {0, 1}, f"bit {bit} of {name} is read as {values} only"


def test_decks_use_the_supply_parameter():
    for name in benchgen.DECKS:
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert "{vdd}" in text
        assert " uic" not in text


def test_access_stops_clock_for_reset():
    schedule = json.loads((ROOT / "benches" / "access.json").read_text())
    edges = [read["edge_ns"] for read in schedule["reads"]]
    assert schedule["high_ns"] == 5.0
    assert edges[0] - schedule["write_edges_ns"][0] > 2 * schedule["period_ns"]


def test_pattern_writes_other_rows_while_reading():
    cycles, _ = benchgen.pattern_cycles()
    both = [c for c in cycles if c.read is not None and c.write is not None]
    assert len(both) >= 32
    assert any(c.write[0] == c.read for c in both), "no same-address read-modify-write"


def test_edge_inputs_change_as_the_clock_rises():
    cycles, _ = benchgen.edge_cycles()
    stimulus = benchgen.Stimulus()
    benchgen.drive_cycles(stimulus, cycles, delay=0.0)
    edges = {cycle.edge for cycle in cycles}
    changes = {time for levels in stimulus.levels.values() for time, _ in levels}
    assert changes - edges == {0.5}, "an input of the edge deck changes away from a clock edge"
    text = (ROOT / "benches" / "edge.sp").read_text()
    assert "Vraddr0 raddr0_src 0 pwl(0 0 5.000n 0 5.100n {vdd}" in text


def test_edge_covers_the_hold_cases():
    cycles, _ = benchgen.edge_cycles()
    labels = [cycle.label for cycle in cycles]
    assert any(c.read is None and c.write is not None for c in cycles), "no cycle with REN low"
    assert any(c.write is None and c.read is not None for c in cycles), "no cycle with WEN low"
    assert any(c.write is not None and c.read == c.write[0] for c in cycles), "no write-through"
    previous = [(a, b) for a, b in zip(cycles, cycles[1:]) if a.write is not None and b.read == a.write[0]]
    assert len(previous) >= 2, labels

    # every address and data bit moves at some edge after the first
    stimulus = benchgen.Stimulus()
    benchgen.drive_cycles(stimulus, cycles, delay=0.0)
    for node in benchgen.input_nodes():
        values = [value for time, value in stimulus.levels[node] if time > 1.0]
        assert len(set(values)) == 2, f"{node} never changes at a clock edge"
