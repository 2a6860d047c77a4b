# Model bench: block decks at each supply of the grid, then the read equations

import math
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy import stats

from model import decks
from model.equations import (Curve, ERROR_LIMIT, FLOOR, Line, ModelError, MARGIN_SIGMAS, PHASE_NS,
                             TIMING_SIGMAS, check_sigma, differentials, margin, read_end, read_window,
                             timing_slack, vmin, worse)
from model.spice import Runner, read_table

GRID = [0.5, 0.6, 0.7, 0.8, 0.9]
INSTANCES = 12
SEED = 7
UNSELECTED = 15
STEP = 1e-3
# the two timing conditions of a read
READ_END = "read end"
REPLICA_TRIP = "replica trip"

# Upper estimates of each line's capacitance and the share of the supply that it must fall
# in the capacitance deck, which set only that deck's length. At tt -20 C 0.6 V the sense
# instant comes so late that REF has fallen by 78 % of the supply, past a swing of 0.55.
CAP_GUESS_FF = {"rbl": 42.0, "ref": 670.0, "rblr": 42.0}
SWING = {"rbl": 0.8, "ref": 0.8, "rblr": 0.9}


# rows of the stack deck, from the second column on
CURRENTS = ["line", "on", "sel1", "leak", "hold", "ref_on", "ref_off", "replica", "trip"]


def say(text):
    print(text, flush=True)


def crossings(times, values, level, rising=True, after=0.0):
    """First crossing of level after a time, by linear interpolation."""
    above = values >= level if rising else values <= level
    for k in range(1, len(times)):
        if times[k] > after and above[k] and not above[k - 1]:
            v0, v1 = values[k - 1], values[k]
            return times[k - 1] + (times[k] - times[k - 1]) * (level - v0) / (v1 - v0)
    return None


def column(names, values, name):
    if name not in names:
        raise ModelError(f"the table lacks {name}")
    return values[:, names.index(name)]


class NotReading(Exception):
    """The macro does not complete a read at this supply."""


class Point:
    """Every block simulation and figure of the model at one supply."""

    def __init__(self, runner, netlist, supply, count):
        self.runner = runner
        self.netlist = netlist
        self.supply = supply
        self.count = count
        self.tag = f"{supply:.3f}".rstrip("0").rstrip(".").replace(".", "p")

    def run(self, name, lines):
        return self.runner.run(f"{name}_{self.tag}", lines)

    def table(self, name, columns, rows=2):
        return read_table(self.runner.folder / f"{name}_{self.tag}.txt", columns, rows)

    def solve(self):
        self.reading = True
        self.lines()
        self.spreads()
        try:
            self.timing()
        except NotReading as reason:
            say(f"note: no read at {self.supply} V: {reason}")
            self.reason = str(reason)
            self.reading = False
            self.slacks = {READ_END: -math.inf, REPLICA_TRIP: -math.inf}
            return self
        self.steps()
        self.sense()
        self.margins()
        self.read_end()
        return self

    # stack currents and line capacitances, then the four lines
    def lines(self):
        v = self.supply
        nominal = self.runner.includes()
        self.run("stacks", [line.replace("stacks.txt", f"stacks_{self.tag}.txt")
                            for line in decks.stack_sweep(nominal, self.netlist, v)])
        names, table = self.table("stacks", len(CURRENTS) + 1, 50)
        values = {name: table[:, k + 1] for k, name in enumerate(CURRENTS)}
        volts = values["line"]
        amps = {name: 1e6 * values[name] for name in CURRENTS[1:-1]}
        self.currents = {
            "rbl0": Curve(volts, amps["on"] + UNSELECTED * amps["hold"], "RBL reading 0"),
            "rbl1": Curve(volts, amps["sel1"] + UNSELECTED * amps["leak"], "RBL reading 1"),
            "ref": Curve(volts, amps["ref_on"] + UNSELECTED * amps["ref_off"], "REF"),
            "rblr": Curve(volts, amps["replica"], "RBLR"),
        }
        self.selected_one = Curve(volts, amps["sel1"], "selected cell storing 1")
        trip = values["trip"]
        if not (trip[0] > v / 2 > trip[-1]):
            raise ModelError(f"the sense inverter never trips over the sweep at {v} V")
        self.v_trip = float(np.interp(v / 2, trip[::-1], volts[::-1]))

        # draw each line's read current at the precharge level, long enough for its swing
        tests = {"rbl": float(self.currents["rbl0"](v)), "ref": float(self.currents["ref"](v)),
                 "rblr": float(self.currents["rblr"](v))}
        end = 0.1 + max(CAP_GUESS_FF[key] * SWING[key] * v / tests[key] for key in tests)
        self.run("caps", [line.replace("caps.txt", f"caps_{self.tag}.txt")
                          for line in decks.capacitance(nominal, self.netlist, v, tests, end)])
        names, table = self.table("caps", 4, 50)
        self.caps = {}
        for k, (key, name) in enumerate([("rbl", "RBL"), ("ref", "REF"), ("rblr", "RBLR")]):
            self.caps[key] = capacitance_curve(table[:, 0] * 1e9, table[:, k + 1], tests[key], v, name)
        self.rbl0 = Line(self.currents["rbl0"], self.caps["rbl"], v, "RBL reading 0")
        self.rbl1 = Line(self.currents["rbl1"], self.caps["rbl"], v, "RBL reading 1")
        self.ref = Line(self.currents["ref"], self.caps["ref"], v, "REF")
        self.rblr = Line(self.currents["rblr"], self.caps["rblr"], v, "RBLR")
        self.t_fall = self.rblr.time_to(self.v_trip)

    # mismatch of the stacks, the reference row and the replica pair
    def spreads(self):
        v = self.supply
        low = 0.5
        lines = decks.spread_sweep(self.runner.includes(mismatch=True), v, self.count, low)
        self.run("spread", [line.replace("spread.txt", f"spread_{self.tag}.txt") for line in lines])
        names, table = self.table("spread", 2 + 4 * self.count, 3)
        volts = table[:, 1]
        groups = table[:, 2:].reshape(len(volts), self.count, 4) * 1e6
        at = {"on": v - 0.1 * v, "leak": v - 0.1 * v, "ref": v - 0.1 * v,
              "pair": 0.5 * (v + self.v_trip)}
        self.sigma = {}
        for k, key in enumerate(["on", "leak", "ref", "pair"]):
            samples = np.array([np.interp(at[key], volts, groups[:, i, k]) for i in range(self.count)])
            mean = samples.mean()
            if mean <= 0:
                raise ModelError(f"the {key} instances draw no current at {v} V")
            self.sigma[key] = float(samples.std(ddof=1) / mean)

    # sense instant from the replica's fall, the inverter's trip and the buffers
    def timing(self):
        v = self.supply
        self.rblr_wave = replica_wave(self.rblr, self.v_trip, v)
        # RBLR starts to fall in the deck at the end of the high phase. The deck's clock falls
        # only once the latches have resolved, so a wordline that rises later still opens
        # there, and the replica trip's slack against the wordline's close judges the macro.
        start = PHASE_NS
        v_cm_guess = self.ref.voltage(self.t_fall)
        # The deck runs on past CLK's fall for three times the replica's fall and 2 ns. The
        # held release took up to 1.4 times the replica's fall (fs 0.6 V).
        span = 2.0 + 3.0 * self.rblr_wave[0][-1]
        lines, saves, fall = decks.timing(self.runner.includes(), self.netlist, v, *self.rblr_wave, v_cm_guess, start, span)
        self.run("timing", [line.replace("timing.txt", f"timing_{self.tag}.txt") for line in lines])
        names, table = self.table("timing", len(saves) + 1, 50)
        t = table[:, 0] * 1e9
        wave = {name: table[:, k + 1] for k, name in enumerate(saves)}
        half = v / 2
        edges = {}
        for name in ["clk", "go", "rwle", "rwlr", "iso", "sae"]:
            edges[name] = crossings(t, wave[f"v({name})"], half)
            if edges[name] is None and name in ("rwle", "rwlr", "iso", "sae"):
                raise NotReading(f"{name.upper()} never rises in the timing deck")
            if edges[name] is None:
                raise ModelError(f"{name.upper()} never rises in the timing deck at {v} V")
        if edges["iso"] < start:
            raise ModelError(f"ISO rises before RBLR falls in the timing deck at {v} V")
        self.edges = edges
        self.edge_wave = (t, wave)
        self.t_go = edges["go"] - edges["clk"]
        self.t_wordline = edges["rwlr"] - edges["go"]
        self.t_buf = edges["iso"] - (start + self.t_fall)
        self.t_iso_sae = edges["sae"] - edges["iso"]
        self.t_s = self.t_fall + self.t_buf
        self.t_wave_trip = self.t_fall
        self.v_cm = self.ref.voltage(self.t_s)

        # resolve time against input, and the latch's gain for the offsets
        self.resolve = []
        # the read is over once the SR latch is set, so the resolve time ends at its second gate
        for k, mv in enumerate(decks.RESOLVE_MV):
            set_time = crossings(t, wave[f"v(xsa{k}.srqb)"], half, rising=False, after=edges["sae"])
            self.resolve.append((mv, None if set_time is None else set_time - edges["sae"]))
        self.latch_wave = (t - edges["sae"],
                           {mv: wave[f"v(xsa{k}.reset_b)"] - wave[f"v(xsa{k}.set_b)"]
                            for k, mv in enumerate(decks.RESOLVE_MV)})
        imbalance = self.latch_wave[1][10]
        self.tau = crossings(self.latch_wave[0], imbalance, 0.1 * v, after=0.0)
        if self.tau is None:
            raise NotReading("the latch does not resolve 10 mV in the timing deck")
        self.gain = float(np.interp(self.tau, self.latch_wave[0], self.latch_wave[1][3]) / 3e-3)

        # release held past CLK's fall, and the close of a wordline that the replica has not ended
        self.hold, self.t_close = window_edges(t, wave, v, fall)

    # charge that the PCHB, wordline and ISO edges take from each line
    def steps(self):
        v = self.supply
        t, wave = self.edge_wave
        # integrate up to the sense instant, so that slow tails count as they do in the read
        settled = self.edges["rwlr"] + self.t_s

        # the steps deck starts 0.3 ns before PCHB's release and ends at the sense instant
        release = crossings(t, wave["v(pchb)"], v / 2)
        if release is None or release > self.edges["rwlr"]:
            raise ModelError(f"PCHB is not released before RWLR rises in the timing deck at {v} V")
        origin = max(release - 0.3, 0.0)
        keep = (t >= origin) & (t <= settled + 0.1)
        waves = {name: wave[f"v({name})"][keep] for name in ("pchb", "rwlr")}
        lines, saves = decks.steps(self.runner.includes(), self.netlist, v, t[keep] - origin, waves,
                                   settled - origin)
        self.run("steps", [line.replace("steps.txt", f"steps_{self.tag}.txt") for line in lines])
        names, table = self.table("steps", len(saves) + 1, 50)
        time = table[:, 0] * 1e9 + origin
        amps = {name: 1e6 * table[:, k + 1] for k, name in enumerate(saves)}

        # Q = integral of I less the same stacks' DC current from the wordline's half swing
        # on; a charge that the edges push into the line comes out negative and lifts the
        # line. REF is compared with the drawn column's own current at the sense instant,
        # which the reference row's schematic need not match.
        # The deck's stop time is printed to six digits and can land a hair past settled, so
        # the window takes its last point too; leaving it out dropped up to 50 ps of DC charge.
        window = time <= settled + 1e-6
        drawn_ref = float(np.mean(amps["i(vmref)"][window & (time >= settled - 0.05)]))
        dc = {"rbl0": self.currents["rbl0"](v), "ref": drawn_ref,
              "rbl1": self.selected_one(v), "rblr": self.currents["rblr"](v)}
        self.edge_charge = {}
        for key, name in (("rbl0", "i(vmrbl)"), ("ref", "i(vmref)"), ("rbl1", "i(vmsel1)"),
                          ("rblr", "i(vmrblr)")):
            total = float(np.trapezoid(amps[name][window], time[window]))
            self.edge_charge[key] = total - float(dc[key]) * (settled - self.edges["rwlr"])
        lift = {key: -self.edge_charge[key] / self.caps[cap](v)
                for key, cap in (("rbl0", "rbl"), ("rbl1", "rbl"), ("ref", "ref"), ("rblr", "rblr"))}
        self.rbl0 = Line(self.currents["rbl0"], self.caps["rbl"], v + lift["rbl0"], "RBL reading 0")
        self.rbl1 = Line(self.currents["rbl1"], self.caps["rbl"], v + lift["rbl1"], "RBL reading 1")
        self.ref = Line(self.currents["ref"], self.caps["ref"], v + lift["ref"], "REF")
        self.rblr = Line(self.currents["rblr"], self.caps["rblr"], v + lift["rblr"], "RBLR")
        self.lift = lift
        self.t_fall = self.rblr.time_to(self.v_trip)
        self.t_s = self.t_fall + self.t_buf
        self.v_cm = self.ref.voltage(self.t_s)

        # ISO's edge on each line's sense input as the line falls through the sense instant
        t_iso = self.edges["iso"]
        rising = wave["v(iso)"] > 0.02 * v
        iso_start = float(t[np.nonzero(rising & (t > self.edges["rwlr"]))[0][0]])
        # the kick deck starts 0.3 ns before ISO starts to rise
        origin = iso_start - 0.3
        span = (t >= iso_start - 0.1) & (t <= t_iso + 0.05)
        ramps = {}
        self.at_sense = {}
        for line in ("rbl0", "rbl1", "ref"):
            level = getattr(self, line).voltage(self.t_s)
            measured = getattr(self, line).capacitance.volts[0]
            if level < measured - 0.02 * v:
                raise ModelError(f"{line} falls to {level:.3f} V by the sense instant, below the "
                                 f"capacitance deck's range ({measured:.3f} V) at {v} V")
            slope = getattr(self, line).slope(level)
            self.at_sense[line] = (level, slope)
            ramps[line] = ([0.0, t_iso + 0.05 - origin],
                           [level + slope * (origin - t_iso), level + slope * 0.05])
        lines, saves = decks.kicks(self.runner.includes(), v, t[span] - origin, wave["v(iso)"][span], ramps,
                                   t_iso + 0.05 - origin)
        self.run("kicks", [line.replace("kicks.txt", f"kicks_{self.tag}.txt") for line in lines])
        names, table = self.table("kicks", len(saves) + 1, 20)
        time = table[:, 0] * 1e9 + origin
        window = (time >= iso_start) & (time <= t_iso)
        if window.sum() < 3:
            raise ModelError(f"the kick deck has too few points on ISO's rise at {v} V")
        self.iso_lift = {}
        for k, line in enumerate(("rbl0", "rbl1", "ref")):
            drawn = table[window, 1 + 2 * k] - table[window, 2 + 2 * k]
            charge = 1e6 * float(np.trapezoid(drawn, time[window]))
            inputs, cap = (16, self.caps["ref"]) if line == "ref" else (1, self.caps["rbl"])
            self.iso_lift[line] = -inputs * charge / float(cap(self.at_sense[line][0]))

    def kick(self, line, volts):
        """ISO's kick on a line at the sense instant, from the kick deck."""
        return self.iso_lift[line]

    # offsets and chain delays from instances with mismatch, and the noise estimate
    def sense(self):
        v = self.supply
        # RBLR steps from the precharge level to 15 % of the supply above the trip, because
        # nothing in the chain moves before then
        times, volts = self.rblr_wave
        skip = max(np.searchsorted(-volts, -(self.v_trip + 0.15 * v)) - 1, 0)
        times = np.concatenate([[0.0], times[skip:] - times[skip] + 0.05])
        volts = np.concatenate([[volts[0]], volts[skip:]])
        trip = 0.1 + self.t_wave_trip - self.rblr_wave[0][skip] + 0.05
        end = trip + self.t_buf + self.t_iso_sae + self.tau + 0.2
        lines, saves = decks.chains(self.runner.includes(mismatch=True), self.netlist, v, self.count,
                                    times, volts, self.v_cm, end)
        self.run("chains", [line.replace("chains.txt", f"chains_{self.tag}.txt") for line in lines])
        names, table = self.table("chains", len(saves) + 1, 20)
        t = table[:, 0] * 1e9
        iso, sae, offsets = [], [], []
        for k in range(self.count):
            base = 1 + 4 * k
            t_iso = crossings(t, table[:, base], v / 2)
            t_sae = crossings(t, table[:, base + 1], v / 2)
            if t_iso is None or t_sae is None:
                raise ModelError(f"instance {k} of the chain deck never fires at {v} V")
            imbalance = float(np.interp(t_sae + self.tau, t, table[:, base + 3] - table[:, base + 2]))
            if abs(imbalance) > 0.3 * v:
                raise ModelError(f"instance {k} of the chain deck has left the latch's linear range at {v} V")
            iso.append(t_iso)
            sae.append(t_sae)
            offsets.append(-imbalance / self.gain)
        self.sigma["iso_ns"] = float(np.std(iso, ddof=1))
        self.sigma["sae_ns"] = float(np.std(sae, ddof=1))
        self.mu_os = float(np.mean(offsets))
        self.sigma["os"] = float(np.std(offsets, ddof=1))

        lines = decks.noise(self.runner.includes(), v, self.v_cm)
        self.run("noise", [line.replace("noise.txt", f"noise_{self.tag}.txt") for line in lines])
        names, table = self.table("noise", 3, 20)
        self.bandwidth_hz = 1.0 / (2.0 * self.tau * 1e-9)
        keep = table[:, 0] <= self.bandwidth_hz
        if keep.sum() < 2:
            raise ModelError(f"the noise sweep does not reach the latch's bandwidth at {v} V")
        output = math.sqrt(np.trapezoid(table[keep, 2] ** 2, table[keep, 0]))
        self.sigma["noise"] = float(output / self.gain)

    def margins(self):
        t_s = self.t_s
        dv0, dv1, _ = differentials(self.rbl0, self.rbl1, self.ref, t_s, self.kick)
        self.dv = {0: dv0, 1: dv1}

        def shifted(line_scale=None, ref_scale=None, dt=0.0):
            rbl0 = self.rbl0.scaled(line_scale or 1.0)
            rbl1 = self.rbl1.scaled(line_scale or 1.0)
            ref = self.ref.scaled(ref_scale or 1.0)
            return differentials(rbl0, rbl1, ref, t_s + dt, self.kick)[:2]

        by_line = shifted(line_scale=1 + STEP)
        by_ref = shifted(ref_scale=1 + STEP)
        by_time = shifted(dt=STEP)
        self.sigma["ts_ns"] = math.hypot(self.t_fall * self.sigma["pair"], self.sigma["iso_ns"])
        self.result = {}
        for value, sign, line_sigma in ((0, +1, self.sigma["on"]), (1, -1, self.sigma["leak"])):
            terms = {
                "stack": ((by_line[value] - self.dv[value]) / STEP, line_sigma),
                "reference row": ((by_ref[value] - self.dv[value]) / STEP, self.sigma["ref"]),
                "sense instant": ((by_time[value] - self.dv[value]) / STEP, self.sigma["ts_ns"]),
                "offset": (1.0, self.sigma["os"]),
                "noise": (1.0, self.sigma["noise"]),
            }
            mean, sigma = margin(self.dv[value], self.mu_os, sign, terms)
            self.result[value] = (f"margin{value}", mean, sigma)
        self.worse = worse(self.result[0], self.result[1])

    def read_end(self):
        _, mean, sigma = self.worse
        needed_mv = max(1e3 * (mean - TIMING_SIGMAS * sigma), decks.RESOLVE_MV[0])
        resolved = [(mv, t) for mv, t in self.resolve if t is not None]
        # below the smallest input that resolved in the deck, the read has no bounded end
        self.t_latch = math.inf
        if resolved and needed_mv >= resolved[0][0]:
            mvs, latch = zip(*resolved)
            self.t_latch = float(np.interp(math.log10(needed_mv), np.log10(mvs), latch))
        parts = {"go": self.t_go, "wordline": self.t_wordline, "sense instant": self.t_s,
                 "sense enable": self.t_iso_sae, "latch": self.t_latch}
        sigmas = {"replica pair": self.t_fall * self.sigma["pair"], "sense chain": self.sigma["sae_ns"]}
        self.t_end, self.sigma_end = read_end(parts, sigmas)
        self.parts = parts

        # The latch must be set before the held release ends, and the replica must trip
        # before CLK's fall closes the wordlines, or ISO never rises.
        self.window = read_window(self.hold)
        self.t_trip = self.t_go + self.t_wordline + self.t_fall
        self.slacks = {
            READ_END: timing_slack(self.t_end, self.sigma_end, self.window),
            REPLICA_TRIP: timing_slack(self.t_trip, self.sigma["ts_ns"], PHASE_NS + self.t_close),
        }

    def log_error(self):
        if not self.reading:
            return 0.0
        _, mean, sigma = self.worse
        return float(stats.norm.logsf(mean / check_sigma("margin", sigma)) / math.log(10))


def window_edges(t, wave, supply, fall_ns):
    """Hold of the release past CLK's fall, and the delay from that fall to a wordline's close."""
    half = supply / 2
    fall = crossings(t, wave["v(clk)"], half, rising=False, after=fall_ns - 0.5)
    if fall is None:
        raise ModelError(f"CLK does not fall in the timing deck at {supply} V")
    if np.interp(fall, t, wave["v(pchb)"]) < half:
        raise ModelError(f"PCHB is not high when CLK falls in the timing deck at {supply} V")
    release_end = crossings(t, wave["v(pchb)"], half, rising=False, after=fall)
    if release_end is None:
        raise ModelError(f"PCHB does not fall within {t[-1] - fall:.1f} ns of CLK in the timing deck "
                         f"at {supply} V")

    # The replica has ended the deck's wordline before CLK falls, so the close of an open one
    # is CLK to ACT falling plus SAEB to RWLR falling at the replica's end, the same four gates
    # after ACT. A second timing block with its wordline held open gave 2 to 4 % more.
    act = crossings(t, wave["v(xtim.act)"], half, rising=False, after=fall)
    saeb = crossings(t, wave["v(xtim.saeb)"], half, rising=False)
    rwlr = None if saeb is None else crossings(t, wave["v(rwlr)"], half, rising=False, after=saeb)
    if act is None or rwlr is None:
        raise ModelError(f"ACT or RWLR does not fall in the timing deck at {supply} V")
    return release_end - fall, (act - fall) + (rwlr - saeb)


def capacitance_curve(t_ns, volts, current_ua, supply, name):
    # C = I dt / dV between levels 2 % of the supply apart, once the current is fully on
    keep = t_ns > 0.08
    t_ns, volts = t_ns[keep], volts[keep]
    floor = 0.1 * supply

    # Judge the line only down to the lowest level used. A fast line reaches ground long
    # before REF ends the deck, and there the charge stranded behind the sense input's
    # isolation device, off once the line is below its threshold, lifts it by tenths of a mV.
    below = np.nonzero(volts < floor)[0]
    if len(below):
        t_ns, volts = t_ns[:below[0] + 1], volts[:below[0] + 1]
    if len(t_ns) < 10 or np.any(np.diff(volts) > 1e-4):
        raise ModelError(f"{name} does not fall steadily in the capacitance deck")
    top = volts[0] - 0.01 * supply
    bottom = max(volts[-1], floor)
    levels = np.arange(top, bottom, -0.02 * supply)
    if len(levels) < 5:
        raise ModelError(f"{name} falls by too little in the capacitance deck")
    times = np.interp(levels[::-1], volts[::-1], t_ns[::-1])[::-1]
    caps = current_ua * np.diff(times) / -np.diff(levels)
    middle = 0.5 * (levels[1:] + levels[:-1])
    if np.any(caps <= 0) or not np.all(np.isfinite(caps)):
        raise ModelError(f"{name} has no positive capacitance")
    return Curve(middle, caps, f"C of {name}")


def replica_wave(rblr, v_trip, supply, points=40):
    # the model's RBLR from the precharge level to well below the trip
    # The sense inverter keeps switching as RBLR falls on below its trip, so the wave runs
    # on to 5 % of the supply. Cut short at the trip less a quarter of the supply, it slowed
    # ISO by 150 ps at ss 0.9 V.
    floor = 0.05 * supply
    end = rblr.time_to(floor)
    times = np.linspace(0.0, end, points)
    volts = np.array([rblr.voltage(t) for t in times])
    return times, volts


def transistor_read(runner, netlist, supply, iso_ns, close_ns):
    lines, schedule = decks.transistor_read(runner.includes(), netlist, supply, iso_ns, close_ns)
    runner.run("read", lines)
    from model.spice import read_figures
    return read_figures(runner.folder / "read.txt", ["dv0", "dv1", "tiso0", "tiso1"]), schedule


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                 "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run the model through signoff")
    seed = os.environ.get("SIGNOFF_SEED") or str(SEED)
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], int(seed))


def report(point, prefix=""):
    v = point.supply
    say(f"{prefix}clk_to_go_ns = {point.t_go:.4f}")
    say(f"{prefix}clk_to_rwle_ns = {point.edges['rwle'] - point.edges['clk']:.4f}")
    say(f"{prefix}clk_to_rwlr_ns = {point.t_go + point.t_wordline:.4f}")
    say(f"{prefix}t_s_ns = {point.t_s:.4f}")
    say(f"{prefix}dv0_mv = {1e3 * point.dv[0]:.2f}")
    say(f"{prefix}dv1_mv = {1e3 * point.dv[1]:.2f}")
    for line in ("rbl0", "rbl1", "ref", "rblr"):
        say(f"{prefix}edge_lift_{line}_mv = {1e3 * point.lift[line]:.2f}")
    for line in ("rbl0", "rbl1", "ref"):
        volts = getattr(point, line).voltage(point.t_s)
        say(f"{prefix}iso_kick_{line}_mv = {1e3 * point.kick(line, volts):.2f}")
    say(f"{prefix}offset_mean_mv = {1e3 * point.mu_os:.3f}")
    say(f"{prefix}sigma_stack_pct = {100 * point.sigma['on']:.3f}")
    say(f"{prefix}sigma_leak_pct = {100 * point.sigma['leak']:.3f}")
    say(f"{prefix}sigma_ref_row_pct = {100 * point.sigma['ref']:.3f}")
    say(f"{prefix}sigma_replica_pair_pct = {100 * point.sigma['pair']:.3f}")
    say(f"{prefix}sigma_sense_instant_ps = {1e3 * point.sigma['ts_ns']:.2f}")
    say(f"{prefix}sigma_offset_mv = {1e3 * point.sigma['os']:.3f}")
    say(f"{prefix}sigma_noise_estimate_mv = {1e3 * point.sigma['noise']:.3f}")
    if math.isfinite(point.t_end):
        say(f"{prefix}read_end_ns = {point.t_end:.4f}")
    else:
        say("note: the latch does not resolve the margin of a 6-sigma bit, so the read has no bounded end")
    say(f"{prefix}sigma_read_end_ps = {1e3 * point.sigma_end:.2f}")
    say(f"{prefix}release_hold_ns = {point.hold:.4f}")
    say(f"{prefix}read_window_ns = {point.window:.4f}")
    say(f"{prefix}wordline_close_ns = {point.t_close:.4f}")
    for name, figure in ((READ_END, "read_end_slack_ns"), (REPLICA_TRIP, "replica_trip_slack_ns")):
        if math.isfinite(point.slacks[name]):
            say(f"{prefix}{figure} = {point.slacks[name]:.4f}")
        else:
            say(f"note: the {name} has no bounded slack")
    for value in (0, 1):
        name, mean, sigma = point.result[value]
        say(f"{prefix}margin{value}_mean_mv = {1e3 * mean:.2f}")
        say(f"{prefix}margin{value}_sigma_mv = {1e3 * sigma:.3f}")
        say(f"{prefix}margin{value}_mv = {1e3 * (mean - MARGIN_SIGMAS * sigma):.2f}")
        say(f"{prefix}perr{value} = {stats.norm.sf(mean / sigma):.3e}")
    name, mean, sigma = point.worse
    say(f"{prefix}margin_mv = {1e3 * min(m - MARGIN_SIGMAS * s for _, m, s in point.result.values()):.2f}")
    say(f"{prefix}perr = {stats.norm.sf(mean / sigma):.3e}")


def corner_supply(corner):
    limits = Path(__file__).resolve().parents[1] / "signoff" / "helda.limits.toml"
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry["vdd"] for entry in tomllib.load(handle).get("corner", [])}
    if corner not in corners:
        raise ModelError(f"corner {corner} is not in {limits.name}")
    return float(corners[corner])


def agreement(runner, netlist, point):
    iso_ns = point.edges["clk"] - decks.CLOCK_NS + point.t_go + point.t_wordline + point.t_s
    read, schedule = transistor_read(runner, netlist, point.supply, iso_ns, point.t_close)
    say(f"model: ISO {iso_ns:.3f} ns after the clock edge in the model, "
        f"{1e9 * read['tiso0'] - schedule['read0_ns']:.3f} ns in the transistor read")
    errors = []
    for value in (0, 1):
        model_dv, circuit_dv = point.dv[value], read[f"dv{value}"]
        if circuit_dv <= 0:
            raise ModelError(f"the transistor read of a stored {value} develops no differential")
        errors.append(100 * abs(model_dv - circuit_dv) / circuit_dv)
        say(f"circuit_dv{value}_mv = {1e3 * circuit_dv:.2f}")
        say(f"model_error{value}_pct = {errors[-1]:.2f}")
    say(f"diff_error_pct = {max(errors):.2f}")


def holds(point):
    # every vmin condition as crossing() judges it
    return (point.reading and point.log_error() - math.log10(ERROR_LIMIT) <= 0
            and all(slack >= 0 for slack in point.slacks.values()))


def minimum_supply(runner, netlist, own_supply):
    def solve(supply):
        point = Point(runner, netlist, supply, INSTANCES).solve()
        say(f"model: {supply} V solved, {runner.cpu_s:.1f} s of ngspice CPU so far")
        return point

    # Start at the top of the grid below the corner's own supply. Where that point holds
    # every condition, vmin lies at or below it and the lower points bracket it, down to the
    # first that fails; where it fails, the corner's own supply closes the bracket above it.
    lower = sorted((supply for supply in GRID if supply < own_supply - 1e-6), reverse=True)
    points = [solve(lower[0] if lower else own_supply)]
    if lower and holds(points[0]):
        for supply in lower[1:]:
            if not holds(points[-1]):
                break
            points.append(solve(supply))
    elif lower:
        points.append(solve(own_supply))
    points.sort(key=lambda point: point.supply)

    # each point's figures, then the crossing of every condition
    for point in points:
        if not point.reading:
            say(f"note: {point.supply:.2f} V: no read")
            continue
        say(f"note: {point.supply:.2f} V: log10 of the worse error {point.log_error():.2f}; read end "
            f"{point.t_end:.3f} ns (sigma {1e3 * point.sigma_end:.1f} ps) in a window of "
            f"{point.window:.3f} ns, slack {point.slacks[READ_END]:.3f} ns; replica trip {point.t_trip:.3f} ns "
            f"before a wordline close at {PHASE_NS + point.t_close:.3f} ns, "
            f"slack {point.slacks[REPLICA_TRIP]:.3f} ns")
    slacks = {name: [point.slacks[name] for point in points] for name in (READ_END, REPLICA_TRIP)}
    low, bound, notes = vmin([p.supply for p in points], [p.log_error() for p in points], slacks)
    if low is None:
        raise ModelError(f"the {bound} condition fails at the top of the grid, {points[-1].supply} V, "
                         "so the model has no vmin")
    details = ", ".join(f"{name} {note}" for name, note in notes.items())
    if bound == FLOOR:
        say(f"note: vmin_v is the grid's floor, where every condition still holds ({details})")
    else:
        kind = "error" if bound == "error" else f"timing, the {bound}"
        say(f"note: vmin_v is bound by {kind} ({details})")
    say(f"vmin_v = {low:.4f}")
    say(f"vmin_timing_bound = {1 if bound in (READ_END, REPLICA_TRIP) else 0}")


def main(argv=None):
    # At the corner's own supply the model brackets vmin_v on its supply grid; at any other
    # supply it solves that supply and reads both stored values on transistors beside it.
    started = time.time()
    runner = None
    status = 0
    try:
        folder, header, netlist_path, supply, corner, seed = environment()
        netlist = Path(netlist_path).read_text()
        runner = Runner(folder, header, netlist_path, seed)
        grid = abs(supply - corner_supply(corner)) < 1e-6
        say(f"model: corner {corner}, supply {supply} V, {INSTANCES} instances a spread, seed {seed}, "
            + ("supply grid for vmin" if grid else "transistor read beside it"))
        if grid:
            minimum_supply(runner, netlist, supply)
        else:
            point = Point(runner, netlist, supply, INSTANCES).solve()
            if not point.reading:
                raise ModelError(f"the macro does not read at the run's supply, {supply} V: {point.reason}")
            say(f"model: {supply} V solved, {runner.runs} simulations, {runner.cpu_s:.1f} s of ngspice CPU")
            say("note: sigma_noise_estimate_mv is an estimate from .noise at the balanced operating point")
            report(point)
            agreement(runner, netlist, point)
    except (ModelError, OSError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        status = 1

    # the cost is printed on a failed run too
    if runner is not None:
        say(f"model: {runner.runs} simulations, {runner.cpu_s:.1f} s of ngspice CPU, "
            f"{time.time() - started:.1f} s in all")
    return status


if __name__ == "__main__":
    sys.exit(main())
