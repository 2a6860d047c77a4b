# Operating point guesses

from pathlib import Path

import pytest

from helda import nodesets

CASES = Path(__file__).resolve().parent / "cases" / "nodesets"


def test_first_point_of_a_raw_file():
    values = nodesets.read_raw(CASES / "op_small.txt")
    assert values["time"] == 0.0
    assert values["v(xs.qb)"] == pytest.approx(0.45)
    assert values["i(vdd)"] == pytest.approx(-2e-6)
    assert len(values) == 7


def test_guesses_are_shares_of_the_supply():
    values = nodesets.read_raw(CASES / "op_small.txt")
    nodes = nodesets.guesses(values, 0.9, fixed=set())
    assert nodes == {"xs.q": pytest.approx(0.0), "xs.qb": pytest.approx(0.5)}


def test_initial_conditions_are_left_out():
    values = nodesets.read_raw(CASES / "op_small.txt")
    assert "xs.q" not in nodesets.guesses(values, 0.9, fixed={"xs.q"})


def test_truncated_raw_file_fails():
    with pytest.raises(nodesets.NodesetError):
        nodesets.read_raw(CASES / "op_truncated.txt")


def test_raw_file_without_values_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("Title: nothing\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")
    with pytest.raises(nodesets.NodesetError):
        nodesets.read_raw(path)
