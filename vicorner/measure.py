"""Threshold crossings, delays and slews, and the pass criterion of a constraint run."""

import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RAIL_WINDOW = 0.10      # share of vdd around a rail that counts as settled
# what decides the figures of one transient; the bisection only chooses which transients run
MEASUREMENT_SOURCES = ("measure.py", "constraint.py", "delay.py", "stimulus.py")


def code_version():
    """Hash of the measurement code, part of every cache key."""
    digest = hashlib.sha256()
    folder = Path(__file__).resolve().parent
    for name in MEASUREMENT_SOURCES:
        digest.update((folder / name).read_bytes())
    return digest.hexdigest()[:16]


VERSION = code_version()


class MeasureError(RuntimeError):
    """A waveform that cannot be measured: a missing edge or a wrong start state."""


def crossings(time, volts, level):
    """Times where the waveform crosses level, each with +1 (rising) or -1 (falling)."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasureError("waveform too short to measure")
    above = volts >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = volts[index], volts[index + 1]
        t0, t1 = time[index], time[index + 1]
        at = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(at), 1 if v1 > v0 else -1))
    return found


def value_at(time, volts, at):
    time = np.asarray(time, dtype=float)
    # the last time point can fall short of the stop time by rounding
    if time[-1] < at <= time[-1] + 1e-15:
        at = time[-1]
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, volts))


def first_crossing(time, volts, level, direction, after):
    for at, sense in crossings(time, volts, level):
        if at >= after and sense == direction:
            return at
    return None


def delay_and_slew(time, vin, vout, vdd, in_direction, out_direction, after, thresholds):
    """Delay between 50% points and the output slew between the slew thresholds.

    thresholds holds the kit's percentages (input, output, slew lower, slew upper)
    and slew_derate_from_library.
    """
    edge_in = "rise" if in_direction > 0 else "fall"
    edge_out = "rise" if out_direction > 0 else "fall"
    t_in = first_crossing(time, vin, vdd * thresholds[f"input_threshold_pct_{edge_in}"] / 100,
                          in_direction, after)
    if t_in is None:
        raise MeasureError(f"no {edge_in} input edge after {after:.4g} s")
    t_out = first_crossing(time, vout, vdd * thresholds[f"output_threshold_pct_{edge_out}"] / 100,
                           out_direction, t_in)
    if t_out is None:
        raise MeasureError(f"no {edge_out} output edge after the input edge at {t_in:.4g} s")
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{edge_out}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{edge_out}"] / 100
    first, second = (lower, upper) if out_direction > 0 else (upper, lower)
    # the output's own edge: the last crossings of each threshold before its 50% point
    t_first = last_crossing_before(time, vout, first, out_direction, t_out)
    t_second = first_crossing(time, vout, second, out_direction, t_out)
    if t_first is None or t_second is None:
        raise MeasureError(f"the {edge_out} output edge does not reach both slew thresholds")
    slew = (t_second - t_first) * thresholds["slew_derate_from_library"]
    return t_out - t_in, slew


def last_crossing_before(time, volts, level, direction, before):
    found = None
    for at, sense in crossings(time, volts, level):
        if at > before:
            break
        if sense == direction:
            found = at
    return found


@dataclass
class Verdict:
    passed: bool
    reason: str
    t_q: float = None       # s, the first 50% crossing toward the expected value
    q_end: float = None     # V at the window end

    def as_dict(self):
        return {"passed": self.passed, "reason": self.reason, "t_q": self.t_q, "q_end": self.q_end}


def judge(time, q, vdd, expected, must_change, t_ref, start, d_ref, fraction, window_end):
    """The pass criterion of one constraint run (times in seconds).

    must_change: Q moves from the other rail to expected; its 50% crossing may
    lag t_ref by at most (1 + fraction) d_ref, it must not cross back before
    window_end, and it must end within the rail window. Otherwise Q holds
    expected from start to window_end within the rail window.
    """
    rail = expected * vdd
    window = RAIL_WINDOW * vdd
    q_start = value_at(time, q, start)
    q_end = value_at(time, q, window_end)
    if not must_change:
        span = (np.asarray(time) >= start) & (np.asarray(time) <= window_end)
        worst = float(np.max(np.abs(np.asarray(q)[span] - rail))) if span.any() else abs(q_start - rail)
        worst = max(worst, abs(q_start - rail), abs(q_end - rail))
        if worst > window:
            return Verdict(False, f"Q left the rail by {worst:.3f} V", None, q_end)
        return Verdict(True, "Q held", None, q_end)

    other = (1 - expected) * vdd
    if abs(q_start - other) > window:
        raise MeasureError(f"Q starts at {q_start:.3f} V, not at the {1 - expected} rail")
    direction = 1 if expected else -1
    half = vdd / 2
    t_q = first_crossing(time, q, half, direction, start)
    if t_q is None or t_q > window_end:
        return Verdict(False, "Q did not change", None, q_end)
    limit = t_ref + (1 + fraction) * d_ref
    if t_q > limit:
        return Verdict(False, f"pushed out {((t_q - t_ref) / d_ref - 1) * 100:.1f}%", t_q, q_end)
    back = first_crossing(time, q, half, -direction, t_q)
    if back is not None and back <= window_end:
        return Verdict(False, "Q crossed back", t_q, q_end)
    if abs(q_end - rail) > window:
        return Verdict(False, f"Q ends {abs(q_end - rail):.3f} V from the rail", t_q, q_end)
    return Verdict(True, "Q changed", t_q, q_end)
