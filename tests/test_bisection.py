import math

import pytest

from vicorner import bisection
from vicorner.bisection import NotBracketed

LATTICE = bisection.LATTICE_PS


def step(threshold_ps):
    return lambda value_ps, half_width_ps: value_ps >= threshold_ps


def least_lattice_value(threshold_ps, offset_ps=0.0):
    return offset_ps + math.ceil((threshold_ps - offset_ps) / LATTICE) * LATTICE


def test_steps_for():
    assert bisection.steps_for(6000) == 15
    assert bisection.steps_for(2000) == 13
    assert bisection.steps_for(0.25) == 0
    assert bisection.steps_for(0.5) == 1
    assert bisection.steps_for(0.75) == 2


@pytest.mark.parametrize("threshold", [123.4, 42.0, -1234.6, 2500.1, 7000.3])
def test_least_passing_lattice_value(threshold):
    result = bisection.bisect(step(threshold))
    assert result.value_ps == least_lattice_value(threshold)
    assert result.fail_ps == result.value_ps - LATTICE
    assert result.bracket_ps == LATTICE


def test_generic_boundary_takes_two_bracket_runs_and_thirteen_steps():
    result = bisection.bisect(step(123.4))
    assert result.half_width_ps == 1000.0
    assert result.steps == bisection.steps_for(2000) == 13
    assert result.runs == 2 + 13
    assert len(result.trials) == result.runs
    assert [value for value, _, _ in result.trials[:2]] == [1000.0, -1000.0]


def test_no_boundary_takes_more_steps_than_the_bracket_needs():
    # 8000 lattice steps is no power of two, so some boundaries close in one step fewer
    counts = set()
    for point in range(-3999, 4000, 37):
        result = bisection.bisect(step(point * LATTICE - 0.1))
        assert result.runs == 2 + result.steps
        counts.add(result.steps)
    assert counts == {12, 13}


def test_passes_is_given_the_half_width():
    seen = []
    bisection.bisect(lambda value, half: seen.append(half) or value >= 0.0)
    assert set(seen) == {1000.0}


# bracket limits

@pytest.mark.parametrize("threshold", [999.75, -999.75])
def test_threshold_just_inside_the_bracket_needs_no_doubling(threshold):
    result = bisection.bisect(step(threshold))
    assert result.half_width_ps == 1000.0
    assert result.runs - result.steps == 2
    assert result.value_ps == threshold


@pytest.mark.parametrize("threshold", [1000.25, -1000.0])
def test_threshold_just_past_the_bracket_needs_one_doubling(threshold):
    result = bisection.bisect(step(threshold))
    assert result.half_width_ps == 2000.0
    assert result.value_ps == least_lattice_value(threshold)
    assert result.runs - result.steps == (3 if threshold > 0 else 4)


@pytest.mark.parametrize("threshold", [7999.0, -7999.75])
def test_threshold_after_three_doublings_succeeds(threshold):
    result = bisection.bisect(step(threshold))
    assert result.half_width_ps == 8000.0
    assert result.value_ps == threshold


def test_threshold_past_three_doublings_raises():
    with pytest.raises(NotBracketed) as raised:
        bisection.bisect(step(8000.25))
    assert raised.value.trials == [(1000.0, 1000.0, False), (2000.0, 2000.0, False), (4000.0, 4000.0, False),
                                   (8000.0, 8000.0, False)]


def test_threshold_past_three_doublings_below_raises():
    with pytest.raises(NotBracketed) as raised:
        bisection.bisect(step(-8000.0))
    assert [value for value, _, _ in raised.value.trials] == [1000.0, -1000.0, 2000.0, -2000.0, 4000.0, -4000.0,
                                                               8000.0, -8000.0]
    assert all(outcome for _, _, outcome in raised.value.trials)


def test_function_that_never_passes_raises():
    with pytest.raises(NotBracketed) as raised:
        bisection.bisect(lambda value, half: False)
    assert len(raised.value.trials) == 4
    assert not any(outcome for _, _, outcome in raised.value.trials)


def test_function_that_always_passes_raises():
    with pytest.raises(NotBracketed) as raised:
        bisection.bisect(lambda value, half: True)
    assert len(raised.value.trials) == 8


# seeded

@pytest.mark.parametrize("threshold, seed", [
    (123.4, 123.5),
    (123.4, 100.0),
    (123.4, 150.0),
    (123.4, 2900.0),
    (123.4, -2900.0),
    (-2500.1, 2500.0),
    (999.75, -999.75),
    (-999.75, 999.75),
    (123.4, 5000.0),
    (-123.4, -5000.0),
])
def test_seeded_value_matches_unseeded(threshold, seed):
    seeded = bisection.bisect(step(threshold), seed_ps=seed)
    assert seeded.value_ps == bisection.bisect(step(threshold)).value_ps
    assert seeded.bracket_ps == LATTICE


def test_seed_near_the_boundary_saves_runs():
    seeded = bisection.bisect(step(123.4), seed_ps=123.5)
    assert seeded.runs < bisection.bisect(step(123.4)).runs


@pytest.mark.parametrize("threshold", [1000.25, -1000.0, 7999.0])
def test_seeded_threshold_outside_the_bracket_falls_back(threshold):
    assert bisection.bisect(step(threshold), seed_ps=0.0).value_ps == least_lattice_value(threshold)


def test_seeded_threshold_past_three_doublings_raises():
    with pytest.raises(NotBracketed):
        bisection.bisect(step(8000.25), seed_ps=900.0)


@pytest.mark.parametrize("window", [0.25, 4.0, 64.0])
@pytest.mark.parametrize("threshold", [123.4, 117.1, 129.9, 300.0, -50.0])
def test_any_window_finds_the_same_value(threshold, window):
    seeded = bisection.bisect(step(threshold), seed_ps=123.5, window_ps=window)
    assert seeded.value_ps == least_lattice_value(threshold)
    assert seeded.bracket_ps == LATTICE


def test_a_window_that_holds_the_value_takes_its_steps_and_two_ends():
    seeded = bisection.bisect(step(123.4), seed_ps=124.0, window_ps=4.0)
    assert seeded.runs == 2 + bisection.steps_for(8.0)
    assert seeded.half_width_ps == bisection.HALF_WIDTH_PS


# seeds from the values found before

TABLE = [[100.0, 150.0, 180.0],
         [90.0, 145.0, None],
         [None, None, None]]


@pytest.mark.parametrize("row, column, seed, window", [
    (0, 0, None, None),
    (0, 1, 100.0, bisection.ROW_WINDOW_PS),
    (0, 2, 200.0, bisection.ROW_WINDOW_PS),
    (1, 0, 100.0, bisection.COLUMN_WINDOW_PS),
    (1, 1, 140.0, bisection.PLANE_WINDOW_PS),
    (1, 2, 175.0, bisection.PLANE_WINDOW_PS),
    (2, 0, 90.0, bisection.COLUMN_WINDOW_PS),
    (2, 1, 145.0, bisection.COLUMN_WINDOW_PS),
])
def test_seed_for_uses_what_was_found(row, column, seed, window):
    assert bisection.seed_for(TABLE, row, column) == (seed, window)


def test_seed_for_skips_a_value_not_found():
    table = [[None, 150.0, None], [None, None, None]]
    assert bisection.seed_for(table, 0, 2) == (150.0, bisection.ROW_WINDOW_PS)
    assert bisection.seed_for(table, 1, 1) == (150.0, bisection.COLUMN_WINDOW_PS)
    assert bisection.seed_for(table, 1, 0) == (None, None)


# repeatability and offset

def test_repeated_bisection_runs_the_same_points():
    first = bisection.bisect(step(-777.7))
    second = bisection.bisect(step(-777.7))
    assert first == second


def test_offset_shifts_the_lattice():
    result = bisection.bisect(step(123.4), offset_ps=0.1)
    assert result.value_ps == pytest.approx(123.6)
    assert result.fail_ps == pytest.approx(123.35)
    for value, _, _ in result.trials:
        assert (value - 0.1) / LATTICE == pytest.approx(round((value - 0.1) / LATTICE), abs=1e-9)


def test_offset_value_on_the_shifted_lattice():
    assert bisection.bisect(step(123.35), offset_ps=0.1).value_ps == pytest.approx(123.35)
    assert bisection.bisect(step(123.36), offset_ps=0.1).value_ps == pytest.approx(123.6)


def test_predict_extrapolates_two_values_with_a_narrow_bracket():
    seed, width = bisection.predict([0.01, 0.5], [100.0, 150.0], 1.0)
    assert seed == pytest.approx(100.0 + 50.0 * (1.0 - 0.01) / 0.49)
    assert width == bisection.NARROW_WINDOW_PS


def test_predict_from_one_value_keeps_a_wide_bracket():
    assert bisection.predict([0.01], [100.0], 0.5) == (100.0, bisection.SEED_WINDOW_PS)


def test_predict_skips_failed_values_and_needs_one():
    assert bisection.predict([0.01, 0.5], [None, 120.0], 1.0) == (120.0, bisection.SEED_WINDOW_PS)
    assert bisection.predict([], [], 1.0) == (None, bisection.SEED_WINDOW_PS)


@pytest.mark.parametrize("threshold", [40.0, 47.9, 48.1, 300.0, -500.0])
def test_a_narrow_seed_gives_the_same_value_wherever_the_boundary_lies(threshold):
    wide = bisection.bisect(lambda value, half: value >= threshold)
    narrow = bisection.bisect(lambda value, half: value >= threshold, seed_ps=50.0, window_ps=2.0)
    assert narrow.value_ps == wide.value_ps


# a rebuild seeded from the committed sample

@pytest.mark.parametrize("threshold", [123.3, 123.5])
def test_the_committed_value_closes_in_three_runs(threshold):
    committed = least_lattice_value(threshold)
    result = bisection.bisect(step(threshold), seed_ps=committed, window_ps=bisection.SAMPLE_WINDOW_PS)
    assert result.value_ps == committed
    assert result.runs == 3


@pytest.mark.parametrize("shift", [0.25, -0.25, 34.0, -34.0, 700.0])
def test_a_moved_value_widens_from_the_committed_one(shift):
    committed = 123.5
    result = bisection.bisect(step(committed + shift), seed_ps=committed, window_ps=bisection.SAMPLE_WINDOW_PS)
    assert result.value_ps == least_lattice_value(committed + shift)
    assert result.value_ps == bisection.bisect(step(committed + shift)).value_ps
