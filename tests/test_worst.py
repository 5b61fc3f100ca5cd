import pytest

from vicorner import characterise


def entries(spreads):
    return [{"test": "setup", "level": level, "spread_ps": spread} for level, spread in zip((1, 0), spreads)]


@pytest.mark.parametrize("spreads", [(0.12, 0.19), (0.19, 0.12)])
def test_worst_edge_spread_in_either_order(spreads):
    assert characterise.worst_spread(entries(spreads)) == 0.19


def test_an_edge_without_a_spread_leaves_the_resolution_unknown():
    assert characterise.worst_spread(entries((0.12, None))) is None
    assert characterise.worst_spread([]) is None


# the d_ref lead check: doubling the lead must move d_ref by less than the resolution

def lead_outcome(cell, changes):
    item = characterise.Item("lead", cell, 0.0005, 0.1, (), "D", "CLK", "rise", slew=1.5, columns=(1.5,))
    entries = [{"level": 1, "side_state": {}, "d_ref_ns": {}, "errors": {}, "change_ps": change}
               for change in changes]
    return characterise.Outcome(item, values=[entries])


@pytest.mark.parametrize("change, passed", [(0.189, True), (0.19, False), (0.191, False)])
def test_lead_change_must_stay_below_the_resolution(change, passed):
    verdicts = characterise.lead_verdicts([lead_outcome("a", [0.01, change])], {"a": 0.19})
    assert verdicts == [("a", change, passed)]


@pytest.mark.parametrize("changes", [((0.05,), (0.2,)), ((0.2,), (0.05,))])
def test_lead_takes_the_largest_change_over_arcs_in_either_order(changes):
    outcomes = [lead_outcome("a", list(found)) for found in changes]
    assert characterise.lead_verdicts(outcomes, {"a": 0.19}) == [("a", 0.2, False)]


def test_lead_without_a_value_or_a_resolution_fails():
    assert characterise.lead_verdicts([lead_outcome("a", [0.01, None])], {"a": 0.19}) == [("a", None, False)]
    assert characterise.lead_verdicts([lead_outcome("a", [0.01])], {"a": None}) == [("a", 0.01, False)]
    assert characterise.lead_verdicts([lead_outcome("a", [0.01])], {}) == [("a", 0.01, False)]
    assert characterise.lead_verdicts([lead_outcome("a", [])], {"a": 0.19}) == [("a", None, False)]
