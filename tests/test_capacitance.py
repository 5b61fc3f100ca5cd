import itertools
import re
import tomllib

import numpy as np
import pytest

from vicorner import cells, characterise, constraint, delay, measure, testbench

NAMES = ("dfxtp_4", "dfrtp_2", "sdfxtp_1", "edfxtp_1", "dlxtp_1")
FRACTION = 0.6
VDD = 1.8


def cell_of(name):
    return cells.load(f"sky130_fd_sc_hd__{name}")


def every_pin():
    return [(name, pin) for name in NAMES for pin in cell_of(name).inputs]


def labelled(cell, pin):
    return {state.label: state for state in delay.pin_states(cell, pin)}


class FakeBench:
    """A bench that feeds evaluate a synthetic run: a pin current of fixed rise and fall capacitance."""

    def __init__(self, pin, rise_farads, fall_farads, q_volts):
        self.vdd = VDD
        self.pin = pin
        self.rise_farads = rise_farads
        self.fall_farads = fall_farads
        self.q_volts = q_volts
        self.runs = []

    def run(self, alters, step_ns, stop_ns, max_step_ns, vectors, key, evaluate):
        self.runs.append(key)
        line = next(line for line in alters if line.startswith(f"alter @v{self.pin.lower()}[pwl]"))
        pairs = [float(value) for value in line.split("[", 2)[2].strip(" ]").split()]
        time = np.linspace(0.0, stop_ns * 1e-9, 400001)
        volts = np.interp(time, pairs[0::2], pairs[1::2])
        slope = np.gradient(volts, time)
        amps = -np.where(slope > 0, self.rise_farads, self.fall_farads) * slope
        data = {"time": time, vectors[1]: amps, vectors[2]: np.full_like(time, self.q_volts)}
        try:
            return testbench.Run(True, evaluate(data))
        except (ValueError, RuntimeError) as exc:
            return testbench.Run(False, None, f"{type(exc).__name__}: {exc}")


# states

def test_edfxtp_1_d_is_measured_in_every_clock_enable_and_q():
    states = delay.pin_states(cell_of("edfxtp_1"), "D")
    found = {(state.before["CLK"], state.before["DE"], state.stored) for state in states}
    assert len(states) == 8
    assert found == set(itertools.product((0, 1), repeat=3))


def test_dfrtp_2_d_has_no_cleared_state_that_holds_one():
    states = delay.pin_states(cell_of("dfrtp_2"), "D")
    found = {(state.before["CLK"], state.before["RESET_B"], state.stored) for state in states}
    assert found == {(clock, reset, stored) for clock, reset, stored in itertools.product((0, 1), repeat=3)
                     if reset or not stored}


def test_dfrtp_2_reset_b_is_measured_from_the_cleared_state():
    states = delay.pin_states(cell_of("dfrtp_2"), "RESET_B")
    assert len(states) == 4
    assert all(state.stored == 0 and state.load["RESET_B"] == 1 for state in states)


def test_an_open_latch_never_holds_q_apart_from_d():
    cell = cell_of("dlxtp_1")
    assert set(labelled(cell, "D")) == {"GATE=0 Q=0", "GATE=0 Q=1", "GATE=1 Q=0"}
    assert set(labelled(cell, "GATE")) == {"D=0 Q=0", "D=0 Q=1", "D=1 Q=0", "D=1 Q=1"}


def test_a_cell_with_no_state_for_a_pin_raises():
    data = tomllib.loads((cells.CELL_FOLDER / "sky130_fd_sc_hd__dfxtp_4.toml").read_text())
    # D at 0 holds the cell cleared, so Q is 0, and no edge with the clear inactive can store 0
    data["clear"] = "!D"
    data["constraint"] = []
    cell = cells.from_dict(data)
    with pytest.raises(measure.MeasureError, match="no state .* before a ramp of D"):
        delay.pin_states(cell, "D")


@pytest.mark.parametrize("pin", ["Q", "d", "", "VPWR", "CLK "])
def test_a_pin_that_is_no_input_raises(pin):
    with pytest.raises(measure.MeasureError, match="is no input"):
        delay.pin_states(cell_of("edfxtp_1"), pin)
    with pytest.raises(measure.MeasureError, match="is no input"):
        delay.capacitance(FakeBench("D", 1e-15, 1e-15, 0.0), cell_of("edfxtp_1"), pin, 0.05, FRACTION, 0.0005)


@pytest.mark.parametrize("name, pin", every_pin())
def test_the_loading_phase_stores_q_and_leaves_the_state(name, pin):
    cell = cell_of(name)
    active = delay.active_level(cell)
    for state in delay.pin_states(cell, pin):
        assert constraint.loads(cell, state.load, state.stored), state.label
        waves, t_rise, t_fall = delay.pin_waves(cell, state, FRACTION)
        ramp = waves[pin].ramps[-2]
        assert (ramp.t50, ramp.level) == (t_rise, 1) and waves[pin].ramps[-1].t50 == t_fall
        before = ramp.start
        assert {other: waves[other].level_at(before) for other in cell.inputs} == state.before, state.label
        assert all(wave.ramps[-1].end < before for other, wave in waves.items() if other != pin and wave.ramps)

        # the first edge to the active level loads the data; a flop sees no second one before the ramp
        clock = waves[cell.clock]
        edges = [step for step in clock.ramps if step.level == active and step.end < before]
        assert clock.initial != active and edges
        if cell.group == "ff":
            assert len(edges) == 1, state.label
        at_edge = {other: waves[other].level_at(edges[0].t50) for other in state.load}
        assert at_edge == state.load, state.label


# the largest over the states

def fake_figures(rise_label, fall_label):
    def measured(bench, cell, state, max_step_ns, fraction, load_pf):
        return {"rise_capacitance": 0.003 if state.label == rise_label else 0.001,
                "fall_capacitance": 0.004 if state.label == fall_label else 0.002}
    return measured


@pytest.mark.parametrize("rise_label, fall_label", [("CLK=0 DE=1 Q=0", "CLK=1 DE=0 Q=1"),
                                                    ("CLK=1 DE=0 Q=1", "CLK=0 DE=1 Q=0")])
def test_rise_and_fall_each_take_their_own_largest_state(monkeypatch, rise_label, fall_label):
    monkeypatch.setattr(delay, "state_capacitance", fake_figures(rise_label, fall_label))
    found = delay.capacitance(None, cell_of("edfxtp_1"), "D", 0.05, FRACTION, 0.0005)
    assert found == {"rise_capacitance": 0.003, "fall_capacitance": 0.004,
                     "rise_state": rise_label, "fall_state": fall_label}


def test_largest_of_nothing_raises():
    with pytest.raises(measure.MeasureError, match="no state"):
        delay.largest([])


# one state's run

def test_only_the_measured_ramps_count():
    cell = cell_of("edfxtp_1")
    state = labelled(cell, "D")["CLK=0 DE=0 Q=1"]
    # the loading phase brings D down from 1, which a window from time 0 would add to the fall
    assert state.load["D"] == 1
    bench = FakeBench("D", 1.5e-15, 2.5e-15, VDD)
    found = delay.state_capacitance(bench, cell, state, 0.05, FRACTION, 0.0005)
    assert found["rise_capacitance"] == pytest.approx(0.0015, rel=1e-3)
    assert found["fall_capacitance"] == pytest.approx(0.0025, rel=1e-3)
    assert bench.runs[0]["stored"] == 1


def test_a_loading_phase_that_missed_q_fails_the_run():
    cell = cell_of("edfxtp_1")
    state = labelled(cell, "D")["CLK=1 DE=1 Q=1"]
    bench = FakeBench("D", 1e-15, 1e-15, 0.05)
    message = "with CLK=1 DE=1 Q=1: .*Q at 0.050 V before the ramp of D, so the loading phase did not store 1"
    with pytest.raises(measure.MeasureError, match=message):
        delay.state_capacitance(bench, cell, state, 0.05, FRACTION, 0.0005)


def test_a_failed_state_fails_the_pin():
    cell = cell_of("dfrtp_2")
    second = delay.pin_states(cell, "RESET_B")[1]

    class Failing:
        vdd = VDD
        runs = 0

        def run(self, *args):
            self.runs += 1
            if self.runs == 2:
                return testbench.Run(False, None, "SpiceError: timestep too small")
            return testbench.Run(True, {"rise_capacitance": 0.002, "fall_capacitance": 0.002})

    with pytest.raises(measure.MeasureError, match=f"capacitance of RESET_B with {second.label}: .*timestep"):
        delay.capacitance(Failing(), cell, "RESET_B", 0.05, FRACTION, 0.0005)


def test_a_capacitance_item_of_no_input_fails_by_name(monkeypatch):
    cell = cell_of("dfxtp_4")
    made = testbench.Bench.__new__(testbench.Bench)
    made.written, made.transients, made.hits, made.loads, made.load_seconds = [], 0, 0, 0, 0.0
    monkeypatch.setattr(characterise, "worker_bench", lambda job, item: (made, cell))
    monkeypatch.setitem(characterise._state, "job", characterise.Job("tt_025C_1v80", "extracted", ".", "cache"))
    item = characterise.Item("capacitance", cell.name, 0.0005, 0.1, (), "Q")
    outcome = characterise.measure_item(item)
    assert outcome.values == [None]
    assert re.search("'Q' is no input", outcome.errors[0])
