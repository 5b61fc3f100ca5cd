import pytest

from vicorner import characterise, constraint


@pytest.mark.parametrize("values", [(0.120, 0.135), (0.135, 0.120)])
def test_worst_side_state_is_the_larger_value_in_either_order(values):
    assert constraint.worst_value(values) == 0.135


@pytest.mark.parametrize("values", [(-0.240, -0.105), (-0.105, -0.240)])
def test_worst_negative_hold_is_the_one_nearer_zero(values):
    assert constraint.worst_value(values) == -0.105


def test_a_side_state_without_a_value_leaves_none():
    assert constraint.worst_value([0.1, None]) is None
    assert constraint.worst_value([None, 0.1]) is None


def test_no_side_state_raises():
    with pytest.raises(ValueError):
        constraint.worst_value([])


def entries(spreads):
    return [{"test": "setup", "level": level, "spread_ps": spread} for level, spread in zip((1, 0), spreads)]


@pytest.mark.parametrize("spreads", [(0.12, 0.19), (0.19, 0.12)])
def test_worst_edge_spread_in_either_order(spreads):
    assert characterise.worst_spread(entries(spreads)) == 0.19


def test_an_edge_without_a_spread_leaves_the_resolution_unknown():
    assert characterise.worst_spread(entries((0.12, None))) is None
    assert characterise.worst_spread([]) is None
