"""Independent setup and hold of one arc: stimulus, d_ref and the bisection."""

import itertools
from dataclasses import dataclass

from . import bisection, measure
from .stimulus import Pulse, Ramp, Waveform, full_ramp

SETTLE_NS = 0.5         # first ramp starts after this
GAP_NS = 1.0            # room between the state-setting phase, the clock's fall and the data's first move
SIDE_AFTER_NS = 1.0     # side pins that differ from the state-setting edge move this long after it
DATA_LEAD_NS = 3.5      # a hold's data sits at v this long before its leaving ramp can start
FRAME_NS = 3.0          # the stimulus is timed for a bracket at least this wide either side
REFERENCE_NS = 3.0      # d_ref: data settled this long before the edge (the first T)
LEAD_GAP_NS = 0.5       # d_ref at slow slews: the data ramp ends this long before the clock ramp begins
RUN_AFTER_NS = 3.0      # a d_ref run goes on this long after the edge
WINDOW_D_REF = 4        # window end: the edge plus this many d_ref
TAIL_NS = 0.05          # simulated past the window end
STEP_NS = 0.01


@dataclass(frozen=True)
class Setting:
    """Simulation and criterion settings that enter every key."""
    max_step_ns: float
    fraction: float                 # f, from violation_delay_degrade_pct
    slew_fraction: float = 0.6      # share of swing between the slew thresholds
    lattice_ps: float = bisection.LATTICE_PS
    half_width_ps: float = bisection.HALF_WIDTH_PS

    def as_dict(self):
        return {"max_step_ns": self.max_step_ns, "fraction": self.fraction,
                "slew_fraction": self.slew_fraction}


@dataclass
class Timing:
    """The stimulus of one run and the times the criterion needs (ns)."""
    waves: dict
    t_edge: float
    t_ref: float
    start: float
    stop: float


def clock_wave(cell, arc, t_set, t_idle, t_edge, slew, fraction):
    """The related pin: a state-setting edge, back to idle at t_idle (flop), then the test edge at t_edge."""
    if cell.group == "ff":
        idle = 0 if arc.edge == "rise" else 1
        wave = Waveform(idle)
        wave.add(t_set, 1 - idle, slew, fraction)
        wave.add(t_idle, idle, slew, fraction)
        wave.add(t_edge, 1 - idle, slew, fraction)
    else:
        # a latch opens at t_set, loading the start state, and closes at t_edge
        closed = 0 if arc.edge == "fall" else 1
        wave = Waveform(closed)
        wave.add(t_set, 1 - closed, slew, fraction)
        wave.add(t_edge, closed, slew, fraction)
    return wave


@dataclass
class States:
    """Pin values of one constraint run, from the side state and the cell's state function."""
    load: dict          # inputs at the state-setting edge
    before: dict        # inputs from the side phase to the constrained pin's move
    expected: int       # Q after the test edge
    stored: int         # Q before the test edge
    data: int           # the constrained pin before its move, the opposite of the level

    @property
    def must_change(self):
        return self.expected != self.stored

    @property
    def moved(self):
        """Pins that change between the state-setting edge and the test's own phase."""
        return [pin for pin in self.before if self.before[pin] != self.load[pin]]


def loads(cell, values, stored):
    """True when an edge at these input values stores `stored` whatever Q held."""
    variable = cell.variables[0]
    if cell.cleared(values):
        return False
    return all(cell.next_state({**values, variable: held}) == stored for held in (0, 1))


def start_values(cell, arc, level, side):
    """Pin values at the state-setting edge and before the test, and the expected Q.

    Q before the test edge is the side state's Q where it names one, and
    otherwise the opposite of the expected Q, so the run sees Q change. The
    state-setting edge keeps the pins of the test where they store that
    value, and otherwise changes as few pins as it can, first in input order.
    """
    variable = cell.variables[0]
    side = dict(side)
    outputs = [pin for pin in side if pin in cell.outputs]
    named = {cell.outputs[pin]: side.pop(pin) for pin in outputs}
    test = {**side, arc.pin: level}
    if cell.cleared(test):
        raise measure.MeasureError(f"{cell.short}: side state {side} holds the cell cleared")
    if variable in named:
        stored = named[variable]
        expected = cell.next_state({**test, variable: stored})
    else:
        outcomes = {cell.next_state({**test, variable: held}) for held in (0, 1)}
        if len(outcomes) != 1:
            raise measure.MeasureError(f"{cell.short}: {arc.pin} at {level} with {side} keeps Q, "
                                       "so the side state must name Q")
        expected = outcomes.pop()
        stored = 1 - expected
    before = {**test, arc.pin: 1 - level}
    pins = [pin for pin in cell.inputs if pin != cell.clock]
    for count in range(len(pins) + 1):
        for changed in itertools.combinations(pins, count):
            load = {**before, **{pin: 1 - before[pin] for pin in changed}}
            if loads(cell, load, stored):
                return States(load, before, expected, stored, 1 - level)
    raise measure.MeasureError(f"{cell.short}: no input values store {stored} before {arc.pin} at {level}")


CONTOUR_KINDS = ("contour-setup", "contour-hold")


def timing(cell, arc, kind, level, clock_slew, data_slew, value_ns, half_ns, d_ref_ns, setting, side=(),
           fixed_ns=None, lead_ns=DATA_LEAD_NS):
    """Sources for one constraint run at value_ns, bracket half width half_ns.

    setup and hold move the data once (hold after it sat at v for lead_ns
    before the bracket's earliest leave); a contour run is a pulse to v at
    setup S that leaves at hold H, with the bisected one of the two in
    value_ns and the other in fixed_ns.

    A flop's clock returns to idle at a fixed time after the state-setting
    phase, before the data first moves, whatever the bracket and the lead.
    With the fall at the midpoint of the frame, edfxtp_1's keeper stack nodes
    (a_1077_413, a_1500_413) held 2.06 V or 0.88 V at the test edge as the
    fall came before or after DE's move, and its DE hold moved 12.75 ps.
    """
    fraction = setting.slew_fraction
    clock_full = full_ramp(clock_slew, fraction)
    data_full = full_ramp(data_slew, fraction)
    states = start_values(cell, arc, level, side)
    moved = states.moved
    if moved and cell.group != "ff":
        raise measure.MeasureError(f"{cell.short}: {', '.join(moved)} would move while the latch is open")
    if lead_ns <= 0:
        raise ValueError(f"the data lead must be positive, not {lead_ns} ns")
    t_set = SETTLE_NS + clock_full / 2
    t_side = t_set + clock_full / 2 + SIDE_AFTER_NS + data_full / 2
    shift = SIDE_AFTER_NS + data_full if moved else 0.0
    t_idle = t_set + shift + clock_full + GAP_NS
    t_open = t_idle + clock_full / 2 + GAP_NS
    t_edge = t_open + 1.5 * data_full + lead_ns + half_ns
    waves = {arc.related_pin: clock_wave(cell, arc, t_set, t_idle, t_edge, clock_slew, fraction)}
    for pin in states.before:
        waves[pin] = Waveform(states.load[pin])
        if pin in moved:
            waves[pin].add(t_side, states.before[pin], data_slew, fraction)
    data = waves[arc.pin]
    if kind == "setup":
        data.add(t_edge - value_ns, level, data_slew, fraction)
    elif kind == "hold":
        data.add(t_open + data_full / 2, level, data_slew, fraction)
        data.add(t_edge + value_ns, 1 - level, data_slew, fraction)
    elif kind in CONTOUR_KINDS:
        if fixed_ns is None:
            raise ValueError(f"a {kind} run needs the fixed side")
        setup, hold = (value_ns, fixed_ns) if kind == "contour-setup" else (fixed_ns, value_ns)
        if setup > half_ns + 1e-9:
            raise ValueError(f"setup {setup} ns lies outside the bracket half width {half_ns} ns")
        preset = data.ramps[0] if data.ramps else None
        data = Pulse(states.data, t_edge - setup, t_edge + hold, data_slew, fraction, preset)
    else:
        raise ValueError(f"kind must be setup, hold or a contour kind, not {kind!r}")
    waves[arc.pin] = data
    if isinstance(data, Waveform):
        arrival = data.ramps[-1] if kind == "setup" else data.ramps[-2]
    else:
        arrival = Ramp(data.arrive, level, data_slew, fraction)
    if cell.group == "ff":
        clock = waves[arc.related_pin].ramps[-1]
        t_ref, start = t_edge, clock.start
    else:
        t_ref, start = arrival.t50, arrival.start
    if d_ref_ns:
        # a latch's data edge may come after the window; Q is judged on it too
        stop = max(t_edge + WINDOW_D_REF * d_ref_ns, arrival.end) + TAIL_NS
    else:
        stop = t_edge + RUN_AFTER_NS
    return Timing(waves, t_edge, t_ref, start, stop), states


def alters(cell, waves, vdd, load_pf):
    lines = [f"alter cload = {load_pf * 1e-12:.6e}"]
    for pin in cell.inputs:
        wave = waves.get(pin)
        if wave is None:
            raise measure.MeasureError(f"no waveform for input {pin}")
        lines.append(wave.alter(f"v{pin.lower()}", vdd, pin))
    return lines


def reference_lead(clock_slew, data_slew, fraction):
    """The d_ref lead in ns at one slew pair.

    At the ss corners' 5 ns slews a 3 ns lead left the data ramping through
    the clock edge, and doubling it moved d_ref by up to 4.9 ps, so the lead
    grows until the ramps clear each other. It stays 3 ns up to 1.5 ns slews.
    """
    clear = full_ramp(data_slew, fraction) / 2 + full_ramp(clock_slew, fraction) / 2 + LEAD_GAP_NS
    return max(REFERENCE_NS, round(clear, 3))


def reference(bench, cell, arc, level, clock_slew, data_slew, setting, side=(), lead_ns=None):
    """d_ref in ns: flop clock to Q, latch D to Q while transparent, data settled lead_ns ahead.

    Where the level keeps Q, d_ref is taken with the pin settled at the other
    level, which changes Q, so the window covers a capture of it.
    """
    if lead_ns is None:
        lead_ns = reference_lead(clock_slew, data_slew, setting.slew_fraction)
    if not start_values(cell, arc, level, side).must_change:
        level = 1 - level
    run_timing, states = timing(cell, arc, "setup", level, clock_slew, data_slew,
                                lead_ns, lead_ns, None, setting, side)
    expected = states.expected
    vdd = bench.vdd
    output = f"v({cell.output.lower()})"

    def evaluate(data):
        time, q = data["time"], data[output]
        direction = 1 if expected else -1
        t_q = measure.first_crossing(time, q, vdd / 2, direction, run_timing.start * 1e-9)
        if t_q is None:
            raise measure.MeasureError("Q did not change in the d_ref run")
        return {"d_ref_ns": (t_q - run_timing.t_ref * 1e-9) * 1e9}

    run = bench.run(alters(cell, run_timing.waves, vdd, bench.load_pf), STEP_NS, run_timing.stop, setting.max_step_ns,
                    ("time", output), {"kind": "d_ref", "version": measure.VERSION, **setting.as_dict()},
                    evaluate)
    if not run.ok:
        raise measure.MeasureError(f"d_ref: {run.reason}")
    return run.value["d_ref_ns"]


def passes(bench, cell, arc, kind, level, clock_slew, data_slew, value_ns, half_ns, d_ref_ns, setting,
           side=(), fixed_ns=None, lead_ns=DATA_LEAD_NS):
    """One run of the criterion; a failed simulation raises, it never passes or fails."""
    run_timing, states = timing(cell, arc, kind, level, clock_slew, data_slew, value_ns, half_ns,
                                d_ref_ns, setting, side, fixed_ns, lead_ns)
    vdd = bench.vdd
    output = f"v({cell.output.lower()})"
    window_end = run_timing.t_edge + WINDOW_D_REF * d_ref_ns
    judged = {} if states.must_change else {"q": "holds"}

    def evaluate(data):
        verdict = measure.judge(data["time"], data[output], vdd, states.expected, states.must_change,
                                run_timing.t_ref * 1e-9, run_timing.start * 1e-9, d_ref_ns * 1e-9,
                                setting.fraction, window_end * 1e-9)
        return verdict.as_dict()

    run = bench.run(alters(cell, run_timing.waves, vdd, bench.load_pf), STEP_NS, run_timing.stop, setting.max_step_ns,
                    ("time", output),
                    {"kind": "criterion", "version": measure.VERSION, "d_ref_ns": round(d_ref_ns, 9),
                     **setting.as_dict(), **judged},
                    evaluate)
    if not run.ok:
        raise measure.MeasureError(f"{kind} {value_ns * 1e3:.2f} ps: {run.reason}")
    return run.value["passed"]


def frame_ns(half_width_ps, floor_ns=FRAME_NS):
    """The half width in ns that a bisection's stimulus is timed for."""
    return max(half_width_ps / 1e3, floor_ns)


def independent(bench, cell, arc, kind, level, clock_slew, data_slew, setting, side=(), seed_ps=None,
                offset_ps=0.0, window_ps=bisection.SEED_WINDOW_PS, fixed_ns=None, d_ref=None, frame_floor_ns=FRAME_NS,
                lead_ns=DATA_LEAD_NS):
    """A bisected setup or hold in ps at one grid point, with its d_ref and run counts.

    kind setup or hold gives the independent value; a contour kind bisects one
    side of a pulse whose other side is fixed_ns.
    """
    if d_ref is None:
        d_ref = reference(bench, cell, arc, level, clock_slew, data_slew, setting, side)

    def check(value_ps, half_ps):
        return passes(bench, cell, arc, kind, level, clock_slew, data_slew, value_ps / 1e3,
                      frame_ns(half_ps, frame_floor_ns), d_ref, setting, side, fixed_ns, lead_ns)

    result = bisection.bisect(check, setting.lattice_ps, setting.half_width_ps, seed_ps=seed_ps,
                              offset_ps=offset_ps, window_ps=window_ps)
    return result, d_ref
