# Read line equations
#
# Units: volts, nanoseconds, microamperes and femtofarads, so that uA / fF is V/ns.

import math

import numpy as np
from scipy import integrate, stats

PHASE_NS = 5.0
ERROR_LIMIT = 1e-9
TIMING_SIGMAS = 6.0
MARGIN_SIGMAS = 5.0
# what vmin() names as the bound when every condition holds at the lowest supply
FLOOR = "grid floor"


class ModelError(Exception):
    pass


class Curve:
    """A quantity tabulated against the line voltage."""

    def __init__(self, volts, values, name):
        volts = np.asarray(volts, dtype=float)
        values = np.asarray(values, dtype=float)
        if volts.size < 2 or volts.shape != values.shape:
            raise ModelError(f"{name}: needs at least two points on one voltage axis")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name}: holds a value that is not a number")
        order = np.argsort(volts)
        self.volts = volts[order]
        self.values = values[order]
        self.name = name

    def __call__(self, volts):
        return np.interp(volts, self.volts, self.values)

    def scaled(self, factor):
        return Curve(self.volts, self.values * factor, self.name)


def constant(value, name, span=(0.0, 2.0)):
    return Curve(span, [value, value], name)


class Line:
    """C(V) dV/dt = -I(V), from the precharge level v0 at t = 0."""

    def __init__(self, current, capacitance, v0, name):
        if np.any(capacitance.values <= 0):
            raise ModelError(f"{name}: capacitance must be positive")
        self.current = current
        self.capacitance = capacitance
        self.v0 = v0
        self.name = name

    def slope(self, volts):
        return -self.current(volts) / self.capacitance(volts)

    def voltage(self, t_ns):
        t_ns = float(t_ns)
        if t_ns < 0:
            raise ModelError(f"{self.name}: negative time")
        if t_ns == 0:
            return self.v0
        solution = integrate.solve_ivp(lambda t, v: self.slope(v), (0.0, t_ns), [self.v0],
                                       rtol=1e-10, atol=1e-12)
        if not solution.success:
            raise ModelError(f"{self.name}: integration failed: {solution.message}")
        return float(solution.y[0, -1])

    def time_to(self, v_target, limit_ns=100.0):
        # stop on the crossing rather than search for it
        if v_target >= self.v0:
            raise ModelError(f"{self.name}: target {v_target:.4f} V is not below the start")

        def reached(t, v):
            return v[0] - v_target
        reached.terminal = True
        reached.direction = -1
        solution = integrate.solve_ivp(lambda t, v: self.slope(v), (0.0, limit_ns), [self.v0],
                                       events=reached, rtol=1e-10, atol=1e-12)
        if not solution.success or not len(solution.t_events[0]):
            raise ModelError(f"{self.name}: never falls to {v_target:.4f} V within {limit_ns} ns")
        return float(solution.t_events[0][0])

    def scaled(self, factor):
        return Line(self.current.scaled(factor), self.capacitance, self.v0, self.name)


def sense_instant(replica, v_trip, t_buf_ns):
    return replica.time_to(v_trip) + t_buf_ns


def differentials(rbl0, rbl1, ref, t_s, kick=None):
    """dV0, dV1 and REF at the sense instant; kick(line, volts) adds ISO's kick to each line."""
    levels = {"rbl0": rbl0.voltage(t_s), "rbl1": rbl1.voltage(t_s), "ref": ref.voltage(t_s)}
    if kick is not None:
        levels = {line: volts + kick(line, volts) for line, volts in levels.items()}
    return levels["ref"] - levels["rbl0"], levels["rbl1"] - levels["ref"], levels["ref"]


def error_probability(mean, sigma):
    check_sigma("margin", sigma)
    return float(stats.norm.sf(mean / sigma))


def check_sigma(name, sigma):
    if sigma is None or not math.isfinite(sigma) or sigma <= 0:
        raise ModelError(f"sigma of {name} is {sigma}, which the model cannot use")
    return sigma


def margin(dv, offset_mean, offset_sign, terms):
    """Mean and sigma of dV - V_os for one stored value.

    terms maps a name to (sensitivity, sigma); every sigma must be positive."""
    variance = 0.0
    for name, (sensitivity, sigma) in terms.items():
        check_sigma(name, sigma)
        variance += (sensitivity * sigma) ** 2
    return dv + offset_sign * offset_mean, math.sqrt(variance)


def worse(first, second):
    """The stored value with the higher error probability, whichever is given first."""
    (name_a, mean_a, sigma_a), (name_b, mean_b, sigma_b) = first, second
    z_a = mean_a / check_sigma(name_a, sigma_a)
    z_b = mean_b / check_sigma(name_b, sigma_b)
    if z_a < z_b or (z_a == z_b and name_a < name_b):
        return first
    return second


def read_end(parts, sigmas):
    """Nominal end of the read from the clock edge and its sigma."""
    for name, sigma in sigmas.items():
        check_sigma(name, sigma)
    return sum(parts.values()), math.sqrt(sum(sigma ** 2 for sigma in sigmas.values()))


def read_window(hold_ns, phase_ns=PHASE_NS):
    """Time from the clock's rise to the end of the release that the timing block holds past its fall."""
    if hold_ns is None or not math.isfinite(hold_ns) or hold_ns < 0:
        raise ModelError(f"the release is held {hold_ns} ns past CLK's fall, which the model cannot use")
    return phase_ns + hold_ns


def timing_slack(end_ns, sigma_ns, window_ns):
    # what is left of the window once the event is taken 6 sigma late
    return window_ns - (end_ns + TIMING_SIGMAS * sigma_ns)


def crossing(supplies, excess):
    """Lowest supply above which excess stays at or below zero, by linear interpolation.

    Returns (supply, note); supply is None when the top of the grid fails."""
    supplies = np.asarray(supplies, dtype=float)
    excess = np.asarray(excess, dtype=float)
    order = np.argsort(supplies)
    supplies, excess = supplies[order], excess[order]
    if np.any(np.isnan(excess)) or np.any(excess == -np.inf):
        raise ModelError("a grid point has no figure")
    if excess[-1] > 0:
        return None, "fails at the top of the grid"
    failing = np.nonzero(excess > 0)[0]
    if not len(failing):
        return float(supplies[0]), "holds over the whole grid"
    k = failing[-1]
    v_low, v_high = supplies[k], supplies[k + 1]
    e_low, e_high = excess[k], excess[k + 1]
    if math.isinf(e_low):
        return float(v_high), "lowest grid point that reads"
    return float(v_low + (v_high - v_low) * e_low / (e_low - e_high)), "interpolated"


def vmin(supplies, log_errors, slacks):
    """Lowest supply where the worse error is at most 1e-9 and every read event ends 6 sigma in time.

    log_errors are log10 of the worse per-bit error; slacks maps each timing condition to its
    slack at each supply, from timing_slack. Returns (supply, bound, notes); bound names the
    condition that sets the supply, those that fail at the top of the grid, or FLOOR where
    every condition holds down to the lowest supply."""
    conditions = {"error": np.asarray(log_errors, dtype=float) - math.log10(ERROR_LIMIT)}
    for name, values in slacks.items():
        conditions[name] = -np.asarray(values, dtype=float)
    found = {name: crossing(supplies, excess) for name, excess in conditions.items()}
    notes = {name: note for name, (_, note) in found.items()}
    failed = [name for name, (supply, _) in found.items() if supply is None]
    if failed:
        return None, " and ".join(failed), notes
    if all(note == "holds over the whole grid" for note in notes.values()):
        return found["error"][0], FLOOR, notes
    bound = max(found, key=lambda name: (found[name][0], name == "error"))
    return found[bound][0], bound, notes
