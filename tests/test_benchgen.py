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


@pytest.mark.parametrize("name", ["access", "pattern"])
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
