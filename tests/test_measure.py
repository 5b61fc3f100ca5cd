import numpy as np
import pytest

from kit_files import kit_header
from vicorner import measure
from vicorner.measure import MeasureError

VDD = 1.8
NS = 1e-9

# judge setup: Q must pass 50% by t_ref + 1.1 d_ref = 1.22 ns
T_REF = 1.0 * NS
D_REF = 0.2 * NS
FRACTION = 0.1
START = 0.5 * NS
WINDOW_END = 4.0 * NS
LIMIT = T_REF + (1 + FRACTION) * D_REF
STOP = 5.0 * NS
HAIR = 1e-14
TIME = np.linspace(0, 5 * NS, 501)


def wave(*points):
    """Time in seconds and volts from (ns, V) corners."""
    return np.array([time * NS for time, _ in points]), np.array([volts for _, volts in points], dtype=float)


def sampled(*points):
    """Volts on a 10 ps grid from (ns, V) corners."""
    return np.interp(TIME, [time * NS for time, _ in points], [volts for _, volts in points])


def rail(level):
    return level * VDD


def edge(t_q, expected, final=None, half_ns=0.04):
    """Q from the other rail to final (the expected rail by default) around t_q (s)."""
    final = rail(expected) if final is None else final
    other = rail(1 - expected)
    time = np.array([0.0, t_q - half_ns * NS, t_q + half_ns * NS, STOP])
    return time, np.array([other, other, final, final])


def judge(time, q, expected, must_change=True):
    return measure.judge(time, q, VDD, expected, must_change, T_REF, START, D_REF, FRACTION, WINDOW_END)


# crossings

def test_crossing_of_a_rising_ramp():
    time, volts = wave((0, 0), (1, 0), (2, 1.8), (3, 1.8))
    [(at, sense)] = measure.crossings(time, volts, 0.9)
    assert at == pytest.approx(1.5 * NS, rel=1e-12)
    assert sense == 1
    [(at, _)] = measure.crossings(time, volts, 0.45)
    assert at == pytest.approx(1.25 * NS, rel=1e-12)


def test_crossing_of_a_falling_ramp():
    time, volts = wave((0, 1.8), (1, 1.8), (3, 0), (4, 0))
    assert measure.crossings(time, volts, 1.44) == [(pytest.approx(1.4 * NS, rel=1e-12), -1)]


@pytest.mark.parametrize("first", [0, 1])
def test_crossings_keep_their_order(first):
    low, high = rail(first), rail(1 - first)
    time, volts = wave((0, low), (1, low), (2, high), (3, high), (4, low))
    found = measure.crossings(time, volts, 0.9)
    assert [at for at, _ in found] == pytest.approx([1.5 * NS, 3.5 * NS], rel=1e-12)
    assert [sense for _, sense in found] == ([1, -1] if first == 0 else [-1, 1])


def test_crossing_at_a_sample_on_the_level():
    time, volts = wave((0, 0), (1, 0.9), (2, 1.8))
    assert measure.crossings(time, volts, 0.9) == [(pytest.approx(1.0 * NS, rel=1e-12), 1)]


def test_no_crossing_of_a_flat_wave():
    time, volts = wave((0, 1.8), (1, 1.8))
    assert measure.crossings(time, volts, 0.9) == []


@pytest.mark.parametrize("time, volts", [([0.0], [0.0]), ([0.0, 1.0], [0.0, 1.0, 2.0]), ([], [])])
def test_crossings_of_a_garbled_wave_raise(time, volts):
    with pytest.raises(MeasureError):
        measure.crossings(time, volts, 0.9)


# delay and slew

def test_falling_output_delay_and_slew():
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    vout = sampled((0, 1.8), (2, 1.8), (4, 0), (5, 0))
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, 1, -1, 0.0, kit_header().thresholds)
    assert delay == pytest.approx(1.5 * NS, rel=1e-9)
    assert slew == pytest.approx(1.2 * NS, rel=1e-9)


def test_rising_output_delay_and_slew():
    vin = sampled((0, 1.8), (1, 1.8), (2, 0), (5, 0))
    vout = sampled((0, 0), (2, 0), (3, 1.8), (5, 1.8))
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, -1, 1, 0.0, kit_header().thresholds)
    assert delay == pytest.approx(1.0 * NS, rel=1e-9)
    assert slew == pytest.approx(0.6 * NS, rel=1e-9)


def test_slew_takes_the_last_lower_crossing_before_the_edge():
    # a bump through 20% before the edge must not stretch the slew
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    vout = sampled((0, 0), (1.9, 0), (2.0, 0.5), (2.1, 0), (3, 0), (4, 1.8), (5, 1.8))
    delay, slew = measure.delay_and_slew(TIME, vin, vout, VDD, 1, 1, 0.0, kit_header().thresholds)
    assert delay == pytest.approx(2.0 * NS, rel=1e-9)
    assert slew == pytest.approx(0.6 * NS, rel=1e-9)


def test_slew_derate():
    thresholds = dict(kit_header().thresholds, slew_derate_from_library=0.5)
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    vout = sampled((0, 0), (2, 0), (3, 1.8), (5, 1.8))
    _, slew = measure.delay_and_slew(TIME, vin, vout, VDD, 1, 1, 0.0, thresholds)
    assert slew == pytest.approx(0.3 * NS, rel=1e-9)


def test_input_edge_before_after_is_ignored():
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    vout = sampled((0, 0), (2, 0), (3, 1.8), (5, 1.8))
    with pytest.raises(MeasureError, match="input"):
        measure.delay_and_slew(TIME, vin, vout, VDD, 1, 1, 1.6 * NS, kit_header().thresholds)


def test_missing_output_edge_raises():
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    with pytest.raises(MeasureError, match="output"):
        measure.delay_and_slew(TIME, vin, np.zeros_like(TIME), VDD, 1, 1, 0.0, kit_header().thresholds)


def test_output_short_of_the_upper_threshold_raises():
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    vout = sampled((0, 0), (2, 0), (3, 1.4), (5, 1.4))
    with pytest.raises(MeasureError, match="slew thresholds"):
        measure.delay_and_slew(TIME, vin, vout, VDD, 1, 1, 0.0, kit_header().thresholds)


def test_missing_threshold_raises():
    thresholds = dict(kit_header().thresholds)
    del thresholds["slew_upper_threshold_pct_rise"]
    vin = sampled((0, 0), (1, 0), (2, 1.8), (5, 1.8))
    vout = sampled((0, 0), (2, 0), (3, 1.8), (5, 1.8))
    with pytest.raises(KeyError):
        measure.delay_and_slew(TIME, vin, vout, VDD, 1, 1, 0.0, thresholds)


# judge: push-out

@pytest.mark.parametrize("expected", [1, 0])
def test_push_out_just_under_the_limit_passes(expected):
    verdict = judge(*edge(LIMIT - HAIR, expected), expected)
    assert verdict.passed, verdict.reason
    assert verdict.t_q == pytest.approx(LIMIT - HAIR, abs=1e-16)


@pytest.mark.parametrize("expected", [1, 0])
def test_push_out_just_over_the_limit_fails(expected):
    verdict = judge(*edge(LIMIT + HAIR, expected), expected)
    assert not verdict.passed
    assert "pushed out" in verdict.reason


# judge: rail window

@pytest.mark.parametrize("expected", [1, 0])
def test_end_just_inside_the_rail_window_passes(expected):
    final = rail(expected) - 0.17 if expected else 0.17
    verdict = judge(*edge(1.1 * NS, expected, final), expected)
    assert verdict.passed, verdict.reason
    assert verdict.q_end == pytest.approx(final)


@pytest.mark.parametrize("expected", [1, 0])
def test_end_just_outside_the_rail_window_fails(expected):
    final = rail(expected) - 0.19 if expected else 0.19
    verdict = judge(*edge(1.1 * NS, expected, final), expected)
    assert not verdict.passed
    assert "from the rail" in verdict.reason


# judge: crossing back and no change

@pytest.mark.parametrize("expected", [1, 0])
def test_crossing_back_before_the_window_end_fails(expected):
    low, high = rail(1 - expected), rail(expected)
    time, q = wave((0, low), (1.06, low), (1.14, high), (2.0, high), (2.1, low), (3.0, low), (3.1, high), (5, high))
    verdict = judge(time, q, expected)
    assert not verdict.passed
    assert verdict.reason == "Q crossed back"


@pytest.mark.parametrize("expected", [1, 0])
def test_crossing_back_after_the_window_end_passes(expected):
    low, high = rail(1 - expected), rail(expected)
    time, q = wave((0, low), (1.06, low), (1.14, high), (4.1, high), (4.2, low), (5, low))
    assert judge(time, q, expected).passed


@pytest.mark.parametrize("expected", [1, 0])
def test_q_that_never_changes_fails(expected):
    time, q = wave((0, rail(1 - expected)), (5, rail(1 - expected)))
    verdict = judge(time, q, expected)
    assert not verdict.passed
    assert verdict.reason == "Q did not change"


@pytest.mark.parametrize("expected", [1, 0])
def test_q_that_changes_after_the_window_end_fails(expected):
    verdict = judge(*edge(WINDOW_END + 0.1 * NS, expected), expected)
    assert not verdict.passed
    assert verdict.reason == "Q did not change"


# judge: start state

@pytest.mark.parametrize("expected", [1, 0])
def test_q_at_the_wrong_rail_raises(expected):
    time, q = wave((0, rail(expected)), (5, rail(expected)))
    with pytest.raises(MeasureError, match="starts"):
        judge(time, q, expected)


@pytest.mark.parametrize("expected", [1, 0])
def test_start_just_inside_the_rail_window_is_accepted(expected):
    time, q = edge(1.1 * NS, expected)
    q[:2] = 0.17 if expected else VDD - 0.17
    assert judge(time, q, expected).passed


@pytest.mark.parametrize("expected", [1, 0])
def test_start_just_outside_the_rail_window_raises(expected):
    time, q = edge(1.1 * NS, expected)
    q[:2] = 0.19 if expected else VDD - 0.19
    with pytest.raises(MeasureError):
        judge(time, q, expected)


# judge: Q holds

def held(expected, *dips):
    """Q on the expected rail with dips (ns, V off the rail) of 40 ps."""
    level = rail(expected)
    sign = -1 if expected else 1
    points = [(0, level)]
    for at, depth in dips:
        points += [(at - 0.04, level), (at, level + sign * depth), (at + 0.04, level)]
    points.append((5, level))
    return wave(*points)


@pytest.mark.parametrize("expected", [1, 0])
def test_hold_within_the_rail_window_passes(expected):
    verdict = judge(*held(expected, (1.5, 0.17)), expected, must_change=False)
    assert verdict.passed, verdict.reason
    assert verdict.t_q is None


@pytest.mark.parametrize("expected", [1, 0])
def test_hold_glitch_past_the_rail_window_fails(expected):
    verdict = judge(*held(expected, (1.5, 0.2)), expected, must_change=False)
    assert not verdict.passed
    assert "0.200 V" in verdict.reason


@pytest.mark.parametrize("dips", [((1.5, 0.1), (2.5, 0.2)), ((1.5, 0.2), (2.5, 0.1))])
def test_hold_reports_the_worst_glitch(dips):
    verdict = judge(*held(1, *dips), 1, must_change=False)
    assert not verdict.passed
    assert "0.200 V" in verdict.reason


def test_hold_glitch_before_start_is_ignored():
    assert judge(*held(1, (0.2, 0.5)), 1, must_change=False).passed


def test_hold_glitch_after_the_window_end_is_ignored():
    assert judge(*held(1, (4.5, 0.5)), 1, must_change=False).passed


def test_hold_of_the_wrong_rail_fails():
    verdict = judge(*held(0), 1, must_change=False)
    assert not verdict.passed


def test_verdict_as_dict():
    verdict = judge(*edge(1.1 * NS, 1), 1)
    assert verdict.as_dict() == {"passed": True, "reason": "Q changed", "t_q": verdict.t_q, "q_end": verdict.q_end}


# value_at

def test_value_at_inside_the_span():
    time, volts = wave((0, 0), (1, 1.8))
    assert measure.value_at(time, volts, 0.5 * NS) == pytest.approx(0.9)


def test_value_at_just_past_the_end_within_rounding():
    time, volts = wave((0, 0), (1, 1.8))
    assert measure.value_at(time, volts, 1 * NS + 1e-16) == pytest.approx(1.8)


@pytest.mark.parametrize("at", [-1e-15, 1 * NS + 1e-14, 2 * NS])
def test_value_at_outside_the_span_raises(at):
    time, volts = wave((0, 0), (1, 1.8))
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(time, volts, at)


def test_judge_with_window_past_the_simulation_raises():
    time, q = edge(1.1 * NS, 1)
    with pytest.raises(MeasureError, match="outside"):
        measure.judge(time, q, VDD, 1, True, T_REF, START, D_REF, FRACTION, STOP + 1 * NS)
