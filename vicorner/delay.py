"""Delay and transition tables, and input pin capacitance."""

import itertools
from dataclasses import dataclass

import numpy as np

from . import cells, measure
from .constraint import SETTLE_NS, STEP_NS, alters, loads
from .stimulus import Waveform, full_ramp

SETUP_LEAD_NS = 1.0         # data settles this long before a clock edge it is captured by
SETTLE_PER_PF_NS = 10.0     # room for the output to settle, per pF of load
CAP_SLEW_NS = 0.01
CAP_SETTLE_NS = 1.0
LOAD_NS = 2.0               # each step of the loading phase, long enough for Q at the slow corners


def half_period(slew, load_pf, fraction):
    return full_ramp(slew, fraction) + 1.5 + SETTLE_PER_PF_NS * load_pf


def edge_waves(cell, arc, slew, load_pf, fraction, data_slew=0.01, state=None):
    """Sources for one delay run, the measured input edges and the stop time.

    Returns the waves and the times (ns) of the measured input edges with
    their directions and the output directions. state is (driver, side
    state) for a clock arc, the side state for a clear arc.
    """
    half = half_period(slew, load_pf, fraction)
    first = SETTLE_NS + full_ramp(slew, fraction) / 2
    waves = {}
    if arc.timing_type == "combinational":
        # data to Q through the open latch
        if cell.group != "latch" or arc.related_pin != cell.attributes["data_in"]:
            raise measure.MeasureError(f"{cell.short}: no combinational arc from {arc.related_pin}")
        waves[cell.clock] = Waveform(1)
        data = Waveform(0)
        data.add(first + half, 1, slew, fraction)
        data.add(first + 3 * half, 0, slew, fraction)
        waves[arc.related_pin] = data
        edges = [(first + half, 1, 1), (first + 3 * half, -1, -1)]
        stop = first + 5 * half
    elif arc.timing_type in ("rising_edge", "falling_edge"):
        if arc.related_pin != cell.clock:
            raise measure.MeasureError(f"{cell.short}: {arc.timing_type} arc not from the clock")
        driver, side = state if state is not None else cell.delay_states(arc)[0]
        active = 1 if arc.timing_type == "rising_edge" else 0
        clock = Waveform(1 - active)
        data = Waveform(0)
        edges = []
        # three active edges load 0, then 1, then 0; the data moves while the clock is idle
        for number in range(3):
            t_active = first + 2 * number * half
            clock.add(t_active, active, slew, fraction)
            clock.add(t_active + half, 1 - active, slew, fraction)
            if number < 2:
                data.add(t_active + 2 * half - SETUP_LEAD_NS - full_ramp(slew, fraction) / 2,
                         1 if number == 0 else 0, data_slew, fraction)
            if number > 0:
                edges.append((t_active, 1 if active else -1, 1 if number == 1 else -1))
        waves[cell.clock] = clock
        waves[driver] = data
        for pin, value in side:
            waves[pin] = Waveform(value)
        stop = first + 6 * half
    elif arc.timing_type == "clear":
        if cell.group != "ff" or not cell.clear or arc.related_pin not in cells.symbols(cell.clear):
            raise measure.MeasureError(f"{cell.short}: {arc.related_pin} is no clear pin")
        side = dict(state if state is not None else cell.clear_states()[0])
        # a clock edge stores 1, the side pins take their state, then the clear pulls Q down
        active = cell.clear_inactive(arc.related_pin)
        clear = Waveform(active)
        t_clear = first + 2 * half
        clear.add(t_clear, 1 - active, slew, fraction)
        clock = Waveform(0).add(first, 1, data_slew, fraction)
        if side.get(cell.clock, 1) == 0:
            clock.add(first + half, 0, data_slew, fraction)
        loaded = cell.load_one(arc.related_pin)
        waves[cell.clock] = clock
        waves[arc.related_pin] = clear
        for pin, value in loaded.items():
            waves[pin] = Waveform(value)
            if side.get(pin, value) != value:
                waves[pin].add(first + 1.5 * half, side[pin], data_slew, fraction)
        edges = [(t_clear, 1 if clear.ramps[0].level else -1, -1)]
        stop = t_clear + half
    else:
        raise measure.MeasureError(f"{cell.short}: timing_type {arc.timing_type} is not characterised")
    return waves, edges, stop


def arc_states(cell, arc):
    """The states a delay is the slowest of: one for a latch or a combinational arc."""
    if arc.timing_type == "clear":
        return cell.clear_states()
    if arc.timing_type in ("rising_edge", "falling_edge") and cell.group == "ff":
        states = cell.delay_states(arc)
        if not states:
            raise measure.MeasureError(f"{cell.short}: no input state lets Q follow an edge of {arc.related_pin}")
        return states
    return [None]


def slowest(figures):
    """Each figure's largest value over the side states; a state without figures leaves none."""
    figures = list(figures)
    if not figures or any(entry is None for entry in figures):
        raise measure.MeasureError("a side state has no delay")
    names = set(figures[0])
    if any(set(entry) != names for entry in figures):
        raise measure.MeasureError("side states measured different figures")
    return {name: max(entry[name] for entry in figures) for name in sorted(names)}


def delay_point(bench, cell, arc, slew, load_pf, thresholds, max_step_ns, fraction):
    """Delays and transitions in ns at one point, each the slowest over the arc's side states."""
    return slowest(state_point(bench, cell, arc, slew, load_pf, thresholds, max_step_ns, fraction, state)
                   for state in arc_states(cell, arc))


def state_point(bench, cell, arc, slew, load_pf, thresholds, max_step_ns, fraction, state):
    waves, edges, stop = edge_waves(cell, arc, slew, load_pf, fraction, state=state)
    vdd = bench.vdd
    related = f"v({arc.related_pin.lower()})"
    output = f"v({arc.pin.lower()})"

    def evaluate(data):
        time, vin, vout = data["time"], data[related], data[output]
        figures = {}
        for t_edge, in_direction, out_direction in edges:
            start = (t_edge - full_ramp(slew, fraction)) * 1e-9
            rest = measure.value_at(time, vout, start)
            if abs(rest - (0 if out_direction > 0 else vdd)) > measure.RAIL_WINDOW * vdd:
                raise measure.MeasureError(f"Q at {rest:.3f} V before the edge at {t_edge:.3f} ns")
            delay, transition = measure.delay_and_slew(time, vin, vout, vdd, in_direction, out_direction,
                                                        start, thresholds)
            name = "rise" if out_direction > 0 else "fall"
            figures[f"cell_{name}"] = delay * 1e9
            figures[f"{name}_transition"] = transition * 1e9
        final = measure.value_at(time, vout, stop * 1e-9)
        if abs(final - (0 if edges[-1][2] < 0 else vdd)) > measure.RAIL_WINDOW * vdd:
            raise measure.MeasureError("Q did not settle by the end of the run")
        return figures

    alter_lines = alters(cell, waves, vdd, load_pf)
    run = bench.run(alter_lines, STEP_NS, stop, max_step_ns, ("time", related, output),
                    {"kind": "delay", "version": measure.VERSION, "thresholds": thresholds}, evaluate)
    if not run.ok:
        where = f" with {dict(state[1] if arc.timing_type != 'clear' else state)}" if state else ""
        raise measure.MeasureError(f"{arc.related_pin}->{arc.pin} at {slew} ns, {load_pf} pF{where}: {run.reason}")
    return run.value


@dataclass
class PinState:
    """Values of the inputs and Q that one capacitance run holds before the measured ramp."""
    pin: str
    before: dict        # every input just before the ramp, the measured pin at 0
    load: dict          # the data inputs at the loading edge
    stored: int
    output: str

    @property
    def label(self):
        values = [f"{name}={value}" for name, value in self.before.items() if name != self.pin]
        return " ".join([*values, f"{self.output}={self.stored}"])


def active_level(cell):
    """The clock level a flop's capturing edge ends at, or at which a latch is open."""
    function = cell.attributes["clocked_on" if cell.group == "ff" else "enable"]
    for level in (1, 0):
        if cells.evaluate(function, {cell.clock: level}):
            return level
    raise measure.MeasureError(f"{cell.short}: no level of {cell.clock} clocks the cell")


def loading_values(cell, before, stored):
    """Data inputs at which the loading edge stores `stored`, changed from the state at as few pins as can be."""
    pins = [name for name in cell.inputs if name != cell.clock]
    found = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, bits))
        if loads(cell, values, stored):
            found.append((sum(values[name] != before[name] for name in pins), values))
    if not found:
        return None
    return min(found, key=lambda entry: entry[0])[1]


def pin_states(cell, pin):
    """Every value of the other inputs and Q that a loading phase can set before a ramp of pin.

    A cleared cell holds Q at 0 and an open latch holds Q at its data, so
    states that contradict these are left out, as are values of Q that no
    loading edge can store.
    """
    if pin not in cell.inputs:
        raise measure.MeasureError(f"{cell.short}: {pin!r} is no input of the cell")
    others = [name for name in cell.inputs if name != pin]
    variable = cell.variables[0]
    active = active_level(cell)
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = {**dict(zip(others, bits)), pin: 0}
        before = {name: values[name] for name in cell.inputs}
        for stored in (0, 1):
            if stored and cell.cleared(before):
                continue
            if cell.group == "latch" and before[cell.clock] == active and \
                    cell.next_state({**before, variable: stored}) != stored:
                continue
            load = loading_values(cell, before, stored)
            if load is not None:
                found.append(PinState(pin, before, load, stored, cell.output))
    if not found:
        raise measure.MeasureError(f"{cell.short}: no state of the other inputs and Q can hold before a ramp of {pin}")
    return found


def pin_waves(cell, state, fraction):
    """Sources of one state: the loading phase, the state's values, then the pin's rise and fall.

    Returns the waves and the 50% times (ns) of the measured rise and fall.
    """
    ramp = full_ramp(CAP_SLEW_NS, fraction)
    t_load = SETTLE_NS + ramp
    t_close = t_load + LOAD_NS
    t_state = t_close + LOAD_NS
    t_open = t_state + LOAD_NS
    t_rise = t_open + LOAD_NS
    t_fall = t_rise + ramp + CAP_SETTLE_NS
    active = active_level(cell)

    # a latch closes before its data move; a flop's clock never returns to the active level, so it captures once
    clock = Waveform(1 - active).add(t_load, active, CAP_SLEW_NS, fraction)
    if cell.group == "latch":
        clock.add(t_close, 1 - active, CAP_SLEW_NS, fraction)
        if state.before[cell.clock] == active:
            clock.add(t_open, active, CAP_SLEW_NS, fraction)
    elif state.before[cell.clock] != active:
        clock.add(t_close, 1 - active, CAP_SLEW_NS, fraction)
    waves = {cell.clock: clock}

    for name, value in state.load.items():
        waves[name] = Waveform(value)
        if state.before[name] != value:
            waves[name].add(t_state, state.before[name], CAP_SLEW_NS, fraction)

    waves[state.pin].add(t_rise, 1, CAP_SLEW_NS, fraction).add(t_fall, 0, CAP_SLEW_NS, fraction)
    return waves, t_rise, t_fall


def cumulative_charge(time, amps):
    steps = np.diff(time) * (amps[1:] + amps[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def state_capacitance(bench, cell, state, max_step_ns, fraction, load_pf):
    """Rise and fall capacitance in pF of one state: charge from the pin's source over the swing."""
    vdd = bench.vdd
    ramp = full_ramp(CAP_SLEW_NS, fraction)
    waves, t_rise, t_fall = pin_waves(cell, state, fraction)
    start = t_rise - ramp / 2 - CAP_SETTLE_NS / 2
    middle = t_fall - ramp / 2 - CAP_SETTLE_NS / 2
    stop = t_fall + ramp / 2 + CAP_SETTLE_NS
    current = f"i(v{state.pin.lower()})"
    output = f"v({cell.output.lower()})"

    def evaluate(data):
        time = np.asarray(data["time"], dtype=float)
        held = measure.value_at(time, data[output], start * 1e-9)
        if abs(held - state.stored * vdd) > measure.RAIL_WINDOW * vdd:
            raise measure.MeasureError(f"{cell.output} at {held:.3f} V before the ramp of {state.pin}, "
                                       f"so the loading phase did not store {state.stored}")

        # the loading phase moves the pin's own source too, so only the measured ramps are counted
        charge = cumulative_charge(time, np.asarray(data[current], dtype=float))
        at_start, at_middle, at_stop = np.interp(np.array([start, middle, stop]) * 1e-9, time, charge)
        return {"rise_capacitance": abs(at_middle - at_start) / vdd * 1e12,
                "fall_capacitance": abs(at_stop - at_middle) / vdd * 1e12}

    run = bench.run(alters(cell, waves, vdd, load_pf), STEP_NS, stop, max_step_ns, ("time", current, output),
                    {"kind": "capacitance", "version": measure.VERSION, "stored": state.stored}, evaluate)
    if not run.ok:
        raise measure.MeasureError(f"capacitance of {state.pin} with {state.label}: {run.reason}")
    return run.value


def largest(figures):
    """The largest rise and fall over (state label, figures) pairs, each with the state it came from."""
    figures = list(figures)
    if not figures:
        raise measure.MeasureError("no state has a capacitance")
    rise_state, rise = max(figures, key=lambda entry: entry[1]["rise_capacitance"])
    fall_state, fall = max(figures, key=lambda entry: entry[1]["fall_capacitance"])
    return {"rise_capacitance": rise["rise_capacitance"], "fall_capacitance": fall["fall_capacitance"],
            "rise_state": rise_state, "fall_state": fall_state}


def capacitance(bench, cell, pin, max_step_ns, fraction, load_pf):
    """Rise and fall capacitance of an input in pF, each the largest over the pin's states."""
    return largest((state.label, state_capacitance(bench, cell, state, max_step_ns, fraction, load_pf))
                   for state in pin_states(cell, pin))
