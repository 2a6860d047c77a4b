# Read model equations

import math

import numpy as np
import pytest

from model import equations
from model.equations import Curve, Line, ModelError, constant
from model.spice import mismatch_header, read_table


def line(current_ua, cap_ff, v0=0.9):
    return Line(constant(current_ua, "I"), constant(cap_ff, "C"), v0, "test line")


def test_constant_current_falls_by_it_over_c():
    # 10 uA on 20 fF falls 0.5 V/ns
    for t_ns in (0.1, 0.4, 1.0):
        assert line(10.0, 20.0).voltage(t_ns) == pytest.approx(0.9 - 10.0 * t_ns / 20.0, abs=1e-9)


def test_time_to_a_level_inverts_the_fall():
    assert line(10.0, 20.0).time_to(0.4) == pytest.approx(1.0, abs=1e-9)


def test_current_that_follows_the_line_voltage():
    # I = g V gives V0 exp(-g t / C)
    curve = Curve([0.0, 1.0], [0.0, 20.0], "I")
    falling = Line(curve, constant(20.0, "C"), 0.9, "RC line")
    assert falling.voltage(0.5) == pytest.approx(0.9 * math.exp(-0.5), rel=1e-7)


def test_six_sigma_gives_its_tail():
    assert equations.error_probability(6.0, 1.0) == pytest.approx(9.9e-10, rel=0.01)
    assert equations.error_probability(0.12, 0.02) == pytest.approx(9.9e-10, rel=0.01)


def test_zero_sigma_fails():
    with pytest.raises(ModelError):
        equations.error_probability(0.1, 0.0)
    with pytest.raises(ModelError):
        equations.margin(0.2, 0.0, 1, {"offset": (1.0, 0.0)})
    with pytest.raises(ModelError):
        equations.read_end({"chain": 1.0}, {"replica pair": float("nan")})


def test_margin_takes_the_offset_sign_of_each_value():
    mean0, sigma0 = equations.margin(0.2, 0.003, +1, {"offset": (1.0, 0.003), "stack": (0.5, 0.008)})
    mean1, _ = equations.margin(0.2, 0.003, -1, {"offset": (1.0, 0.003)})
    assert mean0 == pytest.approx(0.203)
    assert mean1 == pytest.approx(0.197)
    assert sigma0 == pytest.approx(0.005)


@pytest.mark.parametrize("order", [0, 1])
def test_worse_value_in_both_orders(order):
    weak = ("margin1", 0.10, 0.02)
    strong = ("margin0", 0.30, 0.02)
    pair = (weak, strong) if order == 0 else (strong, weak)
    assert equations.worse(*pair) == weak


def test_vmin_interpolates_the_error():
    supplies = [0.6, 0.7, 0.8, 0.9]
    log_errors = [-3.0, -7.0, -11.0, -15.0]
    slacks = [1.0, 1.0, 1.0, 1.0]
    low, bound, _ = equations.vmin(supplies, log_errors, slacks)
    assert bound == "error"
    assert low == pytest.approx(0.75)


@pytest.mark.parametrize("order", [0, 1])
def test_vmin_bound_by_timing(order):
    # the error clears 1e-9 at 0.65 V, the read end only at 0.85 V
    supplies = [0.6, 0.7, 0.8, 0.9]
    log_errors = [-7.0, -11.0, -15.0, -19.0]
    slacks = [-1.5, -0.6, -0.2, 0.2]
    if order:
        supplies, log_errors, slacks = supplies[::-1], log_errors[::-1], slacks[::-1]
    low, bound, _ = equations.vmin(supplies, log_errors, slacks)
    assert bound == "timing"
    assert low == pytest.approx(0.85)


def test_read_end_slack_takes_six_sigma():
    end, sigma = equations.read_end({"go": 1.0, "sense": 3.0}, {"replica pair": 0.03, "chain": 0.04})
    assert end == pytest.approx(4.0)
    assert sigma == pytest.approx(0.05)
    assert equations.timing_slack(end, sigma) == pytest.approx(0.7)


def test_vmin_above_the_grid_is_no_figure():
    low, bound, _ = equations.vmin([0.6, 0.9], [-3.0, -5.0], [1.0, 1.0])
    assert low is None
    assert bound == "error"


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(ModelError):
        read_table(tmp_path / "stacks_0p9.txt", 3)


def test_truncated_block_output_fails():
    with pytest.raises(ModelError):
        read_table("tests/cases/model/truncated.txt", 4)


def test_garbled_block_output_fails():
    with pytest.raises(ModelError):
        read_table("tests/cases/model/garbled.txt", 4)


def test_whole_block_output_reads():
    names, values = read_table("tests/cases/model/caps.txt", 4)
    assert names[0] == "time"
    assert values.shape == (5, 4)


def test_mismatch_sections_are_selected():
    header = "\n".join([".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerMOShv.lib mos_ss",
                       ".option seed=1 klu"])
    text = mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "seed=7" in text and "seed=1" not in text


def test_header_without_corner_section_fails():
    with pytest.raises(ModelError):
        mismatch_header(".lib /kit/nokit.lib mos_ss\n", 7)


def test_kick_moves_each_line_at_the_sense_instant():
    # REF lifted 4 mV and RBL 1 mV: dV0 grows by 3 mV and dV1 shrinks by 3 mV
    lifts = {"rbl0": 0.001, "rbl1": 0.001, "ref": 0.004}
    plain = equations.differentials(line(10.0, 20.0), line(0.0, 20.0), line(5.0, 20.0), 0.4)
    kicked = equations.differentials(line(10.0, 20.0), line(0.0, 20.0), line(5.0, 20.0), 0.4,
                                     lambda name, volts: lifts[name])
    assert kicked[0] == pytest.approx(plain[0] + 0.003, abs=1e-9)
    assert kicked[1] == pytest.approx(plain[1] - 0.003, abs=1e-9)


def test_line_started_above_the_supply_is_a_delay():
    # a line lifted by 50 mV at 0.5 V/ns reaches each level 0.1 ns later
    lifted = Line(constant(10.0, "I"), constant(20.0, "C"), 0.95, "lifted line")
    assert lifted.time_to(0.6) == pytest.approx(line(10.0, 20.0).time_to(0.6) + 0.1, abs=1e-9)


class FakePoint:
    # a grid point with given figures, and the order in which the grid asked for them
    figures = {}
    solved = []

    def __init__(self, runner, netlist, supply, count):
        self.supply = supply

    def solve(self):
        FakePoint.solved.append(self.supply)
        self.reading = True
        self.error, self.slack = FakePoint.figures[self.supply]
        self.t_end, self.sigma_end = 1.0, 0.01
        return self

    def log_error(self):
        return self.error


class FakeRunner:
    cpu_s = 0.0


@pytest.mark.parametrize("figures, solved, expected", [
    # 0.9 V holds, so 0.8 V brackets vmin below it and the own supply is not needed
    ({0.9: (-20.0, 0.5), 0.8: (-12.0, -0.5), 1.2: (-40.0, 2.0)}, [0.9, 0.8], 0.85),
    # 0.9 V misses the timing, so the own supply brackets vmin above it
    ({0.9: (-20.0, -0.2), 0.8: (-12.0, -0.5), 1.08: (-40.0, 0.2)}, [0.9, 1.08], 0.99),
])
def test_grid_brackets_vmin(monkeypatch, capsys, figures, solved, expected):
    from model import bench
    monkeypatch.setattr(bench, "Point", FakePoint)
    FakePoint.figures, FakePoint.solved = figures, []
    bench.minimum_supply(FakeRunner(), "", max(figures))
    assert FakePoint.solved == solved
    assert f"vmin_v = {expected:.4f}" in capsys.readouterr().out
