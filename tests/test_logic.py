"""Logic bench log parsing tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT))

from helda import logic  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_good_log():
    assert logic.parse_figure(read("good.log"), "failures") == 0


def test_figure_among_progress_lines():
    text = "cycle 1000: 0 failures\nreset_unknowns = 12\nfailures = 7\n"
    assert logic.parse_figure(text, "failures") == 7
    assert logic.parse_figure(text, "reset_unknowns") == 12


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figure(read("missing.log"), "failures")


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figure(read("garbled.log"), "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_figure(read("twice.log"), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.LogicError):
        logic.parse_figure(read("good.log"), "reset_unknowns")


def test_missing_compiler_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.find_tools()
