# Read model equations

import math
from pathlib import Path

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
    slacks = {"read end": [1.0, 1.0, 1.0, 1.0]}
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
    low, bound, _ = equations.vmin(supplies, log_errors, {"read end": slacks})
    assert bound == "read end"
    assert low == pytest.approx(0.85)


@pytest.mark.parametrize("order", [0, 1])
def test_vmin_takes_the_worse_timing_condition_in_either_order(order):
    # the read end crosses at 0.75 V, the replica trip at 0.65 V
    supplies = [0.6, 0.7, 0.8, 0.9]
    conditions = [("read end", [-2.0, -0.5, 0.5, 1.5]), ("replica trip", [-0.5, 0.5, 1.5, 2.5])]
    if order:
        conditions.reverse()
    low, bound, notes = equations.vmin(supplies, [-20.0] * 4, dict(conditions))
    assert bound == "read end"
    assert low == pytest.approx(0.75)
    assert notes["replica trip"] == "interpolated"


def test_vmin_at_the_floor_names_no_condition():
    low, bound, notes = equations.vmin([0.5, 0.6], [-12.0, -20.0], {"read end": [0.1, 1.0]})
    assert low == pytest.approx(0.5)
    assert bound == equations.FLOOR
    assert set(notes.values()) == {"holds over the whole grid"}


def test_vmin_stops_at_the_lowest_point_that_reads():
    # 0.6 V does not read: no error figure and no bounded read end
    low, bound, notes = equations.vmin([0.6, 0.7, 0.8], [0.0, -12.0, -20.0],
                                       {"read end": [-math.inf, 0.4, 1.0]})
    assert low == pytest.approx(0.7)
    assert bound == "read end"
    assert notes["read end"] == "lowest grid point that reads"


def test_read_end_slack_takes_six_sigma():
    end, sigma = equations.read_end({"go": 1.0, "sense": 3.0}, {"replica pair": 0.03, "chain": 0.04})
    assert end == pytest.approx(4.0)
    assert sigma == pytest.approx(0.05)
    assert equations.timing_slack(end, sigma, equations.PHASE_NS) == pytest.approx(0.7)


def test_read_window_adds_the_held_release_to_the_high_phase():
    # a read ending 6.2 ns after the rising edge misses the high phase but not the held release
    window = equations.read_window(2.0)
    assert window == pytest.approx(7.0)
    assert equations.timing_slack(6.2, 0.05, window) == pytest.approx(0.5)


@pytest.mark.parametrize("hold", [None, float("nan"), float("inf"), -0.1])
def test_read_window_without_a_hold_fails(hold):
    with pytest.raises(ModelError):
        equations.read_window(hold)


def test_vmin_above_the_grid_is_no_figure():
    low, bound, _ = equations.vmin([0.6, 0.9], [-3.0, -5.0], {"read end": [1.0, 1.0]})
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


def timing_table(path, supply=1.0):
    """A timing deck's table: CLK falls at 10.1 ns, PCHB at 12.1 ns, ACT at 10.4 ns, SAEB at
    6.1 ns and RWLR at 6.6 ns, each crossing half the supply."""
    times = [0.0, 0.2, 0.3, 0.5, 0.7, 1.0, 1.2, 2.0, 2.2, 6.0, 6.2, 6.5, 6.7, 10.0, 10.2, 10.3, 10.5,
             12.0, 12.2, 14.0]
    high = {"v(clk)": (0.3, 10.0), "v(go)": (0.7, 14.0), "v(pchb)": (0.7, 12.0), "v(rwlr)": (2.2, 6.5),
            "v(iso)": (6.2, 14.0), "v(sae)": (6.7, 12.2), "v(xtim.act)": (1.2, 10.3),
            "v(xtim.saeb)": (0.0, 6.0)}
    rows = [" time " + " ".join(high)]
    for t in times:
        rows.append(f" {t * 1e-9:.4e} " + " ".join(f"{supply if start <= t <= end else 0.0:g}"
                                                   for start, end in high.values()))
    path.write_text("\n".join(rows) + "\n")
    return path


def timing_wave(path):
    names, table = read_table(path, 9, 10)
    return table[:, 0] * 1e9, {name: table[:, k] for k, name in enumerate(names) if k}


def test_window_edges_from_the_timing_deck(tmp_path):
    from model import bench
    t, wave = timing_wave(timing_table(tmp_path / "timing_1.txt"))
    hold, close = bench.window_edges(t, wave, 1.0, 10.0)
    assert hold == pytest.approx(2.0)
    # CLK to ACT, 0.3 ns, and SAEB to RWLR, 0.5 ns
    assert close == pytest.approx(0.8)


@pytest.mark.parametrize("net", ["v(clk)", "v(pchb)", "v(xtim.act)"])
def test_window_edges_fail_when_an_edge_is_missing(tmp_path, net):
    from model import bench
    t, wave = timing_wave(timing_table(tmp_path / "timing_1.txt"))
    wave[net] = np.where(t > 9.0, 1.0, wave[net])
    with pytest.raises(ModelError):
        bench.window_edges(t, wave, 1.0, 10.0)


def test_garbled_timing_table_fails(tmp_path):
    path = timing_table(tmp_path / "timing_1.txt")
    path.write_text(path.read_text().replace("1.0000e-09", "1.0e-09.5"))
    with pytest.raises(ModelError):
        timing_wave(path)


def test_capacitance_ignores_the_line_once_it_is_down():
    # 10 uA on 20 fF falls 0.5 V/ns; once on the ground the line is lifted by 0.25 mV,
    # which lies below the lowest level that the curve uses
    from model import bench
    t = np.arange(0.0, 3.0, 0.02)
    volts = np.maximum(0.9 - 0.5 * np.maximum(t - 0.05, 0.0), 0.0005)
    volts[t > 2.5] += 0.00025
    curve = bench.capacitance_curve(t, volts, 10.0, 0.9, "RBL")
    assert curve(0.5) == pytest.approx(20.0, rel=1e-3)


def test_capacitance_of_a_line_that_rises_above_the_floor_fails():
    # a 20 mV step up at 0.4 V, where the curve is measured
    from model import bench
    t = np.arange(0.0, 3.0, 0.02)
    volts = np.maximum(0.9 - 0.5 * np.maximum(t - 0.05, 0.0), 0.0005)
    volts[(t > 1.0) & (t < 1.1)] += 0.02
    with pytest.raises(ModelError):
        bench.capacitance_curve(t, volts, 10.0, 0.9, "RBL")


CASES = Path(__file__).parent / "cases" / "model"


def control_netlist():
    return (CASES / "ctrl_go.sp").read_text()


def test_go_path_keeps_the_clock_tree_flop_and_hold_buffer():
    from model import decks
    text = control_netlist()
    lines, flop = decks.go_path(text, decks.cell_pins(text))
    print(f"GO path: {len(lines)} lines, flop output {flop}")
    cells = {line.split()[0]: line.split()[1:] for line in lines if not line.startswith("XCW")}
    # root, both leaves, the GO flop, its inverter, the hold buffer and the flop beside it on the leaf
    assert sorted(cells) == ["XC1", "XC2", "XC3", "XC5", "XC6", "XC7", "XC8"]
    assert cells["XC1"] == ["ctrl_clknet_0_CLK", "clk", "vdd", "0", "sg13g2_buf_4"]
    assert cells["XC7"] == ["go", "ctrl_toggle", "vdd", "0", "sg13g2_buf_1"]
    # reset held high, other inputs off the path held low
    assert cells["XC5"] == ["ctrl_toggle", "ctrl_clknet_1_0__leaf_CLK", "ctrl_toggle_n", "vdd", "vdd", "0",
                            "sg13g2_dfrbpq_1"]
    assert cells["XC8"] == ["ctrl_RE", "ctrl_clknet_1_0__leaf_CLK", "0", "vdd", "vdd", "0", "sg13g2_dfrbpq_1"]
    wires = sorted(line.split()[1] for line in lines if line.startswith("XCW"))
    assert wires == ["clk", "ctrl_clknet_0_CLK", "ctrl_toggle", "go"]
    assert flop == "ctrl_toggle"


def test_go_path_reads_continued_lines():
    from model import decks
    text = control_netlist().replace("X7 GO toggle VDDL VSS sg13g2_buf_1", "X7 GO toggle\n+ VDDL VSS sg13g2_buf_1")
    lines, _ = decks.go_path(text, decks.cell_pins(text))
    assert "XC7 go ctrl_toggle vdd 0 sg13g2_buf_1" in lines


@pytest.mark.parametrize("change", [
    ("X7 GO toggle VDDL VSS sg13g2_buf_1", ""),
    ("X5 toggle clknet_1_0__leaf_CLK", "X5 toggle REN"),
    ("X6 toggle_n toggle VDDL VSS sg13g2_inv_1", "X6 toggle_n toggle VSS sg13g2_inv_1"),
    (".subckt helda_ctrl", ".subckt helda_other"),
])
def test_go_path_that_cannot_be_traced_fails(change):
    # GO without a driver, a flop clocked off the clock tree, a garbled cell, no control
    from model import decks
    text = control_netlist().replace(*change)
    with pytest.raises(ModelError):
        decks.go_path(text, decks.cell_pins(text))


def test_go_path_without_the_kit_cells_fails():
    from model import decks
    with pytest.raises(ModelError):
        decks.go_path(control_netlist(), {})


def test_edge_source_keeps_only_the_corners():
    from model.decks import corners, edge_source
    t = np.linspace(0.0, 10.0, 101)
    volts = np.clip((t - 3.0) / 2.0, 0.0, 1.0)
    assert corners(t, volts, 1e-4) == [0, 30, 50, 100]
    assert edge_source("VX", "x", t, volts) == "VX x 0 pwl(0n 0 3n 0 5n 1 10n 1)"


class FakePoint:
    # a grid point with given figures, and the order in which the grid asked for them
    figures = {}
    solved = []

    def __init__(self, runner, netlist, supply, count):
        self.supply = supply

    def solve(self):
        FakePoint.solved.append(self.supply)
        figures = FakePoint.figures[self.supply]
        self.reading = figures is not None
        if not self.reading:
            self.slacks = {"read end": -math.inf, "replica trip": -math.inf}
            return self
        self.error, slack = figures
        self.t_end, self.sigma_end, self.window = 1.0, 0.01, 7.0
        self.t_trip, self.t_close = 0.5, 1.0
        self.slacks = {"read end": slack, "replica trip": 3.0}
        return self

    def log_error(self):
        return self.error if self.reading else 0.0


class FakeRunner:
    cpu_s = 0.0


@pytest.mark.parametrize("figures, solved, expected", [
    # 0.9 V holds, so 0.8 V brackets vmin below it and the own supply is not needed
    ({0.9: (-20.0, 0.5), 0.8: (-12.0, -0.5), 1.2: (-40.0, 2.0)}, [0.9, 0.8], 0.85),
    # 0.9 V misses the timing, so the own supply brackets vmin above it
    ({0.9: (-20.0, -0.2), 0.8: (-12.0, -0.5), 1.08: (-40.0, 0.2)}, [0.9, 1.08], 0.99),
    # the walk goes down while each point holds and stops at the first that fails
    ({0.9: (-30.0, 3.0), 0.8: (-25.0, 2.0), 0.7: (-20.0, 1.0), 0.6: (-15.0, 0.5), 0.5: (-7.0, -9.5),
      1.32: (-40.0, 4.0)}, [0.9, 0.8, 0.7, 0.6, 0.5], 0.5 + 0.1 * 9.5 / 10.0),
])
def test_grid_brackets_vmin(monkeypatch, capsys, figures, solved, expected):
    from model import bench
    monkeypatch.setattr(bench, "Point", FakePoint)
    FakePoint.figures, FakePoint.solved = figures, []
    bench.minimum_supply(FakeRunner(), "", max(figures))
    assert FakePoint.solved == solved
    assert f"vmin_v = {expected:.4f}" in capsys.readouterr().out


def test_point_that_does_not_read_is_a_note(monkeypatch, capsys):
    # 0.7 V does not read, so the sweep stops there and vmin is the lowest point that reads
    from model import bench
    monkeypatch.setattr(bench, "Point", FakePoint)
    FakePoint.figures = {0.9: (-30.0, 2.0), 0.8: (-20.0, 1.0), 0.7: None, 1.2: (-40.0, 3.0)}
    FakePoint.solved = []
    bench.minimum_supply(FakeRunner(), "", 1.2)
    out = capsys.readouterr().out
    assert FakePoint.solved == [0.9, 0.8, 0.7]
    assert "note: 0.70 V: no read" in out
    assert "vmin_v = 0.8000" in out
    assert "vmin_timing_bound = 1" in out


def test_latch_that_does_not_resolve_is_no_read(monkeypatch, capsys):
    from model import bench

    def unresolved(point):
        raise bench.NotReading("the latch does not resolve 10 mV in the timing deck")
    for step in ("lines", "spreads"):
        monkeypatch.setattr(bench.Point, step, lambda point: None)
    monkeypatch.setattr(bench.Point, "timing", unresolved)
    point = bench.Point(FakeRunner(), "", 0.75, 12).solve()
    assert not point.reading
    assert point.log_error() == 0.0
    assert all(slack == -math.inf for slack in point.slacks.values())
    assert "note: no read at 0.75 V: the latch does not resolve 10 mV" in capsys.readouterr().out


def test_grid_at_its_floor_prints_it(monkeypatch, capsys):
    from model import bench
    monkeypatch.setattr(bench, "Point", FakePoint)
    FakePoint.figures = {0.9: (-30.0, 3.0), 0.8: (-25.0, 2.0), 0.7: (-20.0, 1.0), 0.6: (-15.0, 0.5),
                         0.5: (-12.0, 0.2), 1.32: (-40.0, 4.0)}
    FakePoint.solved = []
    bench.minimum_supply(FakeRunner(), "", 1.32)
    out = capsys.readouterr().out
    assert "note: vmin_v is the grid's floor" in out
    assert "vmin_v = 0.5000" in out
    assert "vmin_timing_bound = 0" in out


SWEEP_LOG = """model: corner tt, supply 0.6 V, 12 instances a spread, seed 7, transistor read beside it
dv0_mv = 130.29
margin_mv = 60.10
perr0 = 3.418e-13
read_window_ns = 8.1814
{tail}model: 9 simulations, 30.9 s of ngspice CPU, 32.3 s in all
"""


@pytest.mark.parametrize("tail, status", [
    ("diff_error_pct = 7.78\n", "ok"),
    ("model: error: simulation read failed: Error: measure tiso1 out of interval\n", "model only"),
])
def test_sweep_row_of_a_solved_point(tail, status):
    from model.sweeps import judge
    line = "model tt temp=27.0 vdd=0.6: dv0_mv=130.29" if status == "ok" else \
        "model tt temp=27.0 vdd=0.6: the command of bench model exited with 1: model: error: simulation read failed"
    got, values, cpu, failure = judge(line, SWEEP_LOG.format(tail=tail))
    assert got == status
    assert values["read_window_ns"] == "8.1814"
    assert cpu == "30.9"
    assert ("out of interval" in failure) == (status == "model only")


def test_sweep_row_of_a_point_that_does_not_read():
    from model.sweeps import judge
    log = ("model: corner tt, supply 0.5 V, 12 instances a spread, seed 7, transistor read beside it\n"
           "note: no read at 0.5 V: the latch does not resolve 10 mV in the timing deck\n"
           "model: error: the macro does not read at the run's supply, 0.5 V\n"
           "model: 5 simulations, 10.9 s of ngspice CPU, 11.5 s in all\n")
    status, _, cpu, failure = judge("model tt temp=27.0 vdd=0.5: the command of bench model exited with 1", log)
    assert (status, cpu) == ("no read", "10.9")
    assert "does not read" in failure


@pytest.mark.parametrize("log", [None, "", SWEEP_LOG.format(tail="diff_error_pct = 7.7.8\n")])
def test_sweep_row_without_a_whole_log_fails(log):
    from model.sweeps import judge
    status, _, _, failure = judge("model tt temp=27.0 vdd=0.9: dv0_mv=1.0", log)
    assert status == "failed"
    assert failure
