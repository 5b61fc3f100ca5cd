import pytest

from kit_files import DFXTP, parsed_corner
from vicorner import bisection, cells, characterise, constraint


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


# the stimulus frame check: doubling the frame must move every setup and hold by less than the resolution

def frame_outcome(cell, changes):
    item = characterise.Item("frame", cell, 0.0005, 0.1, (), "D", "CLK", "rise", slew=1.5, columns=(1.5,))
    entries = [{"test": "hold", "level": 1, "side_state": {}, "values_ps": {}, "errors": {}, "change_ps": change}
               for change in changes]
    return characterise.Outcome(item, values=[entries])


@pytest.mark.parametrize("change, passed", [(0.0, True), (0.119, True), (0.12, False), (0.25, False)])
def test_frame_change_must_stay_below_the_resolution(change, passed):
    outcomes = [frame_outcome("a", [0.0, change]), lead_outcome("a", [5.0])]
    assert characterise.lead_verdicts(outcomes, {"a": 0.12}, kind="frame") == [("a", change, passed)]


@pytest.mark.parametrize("changes", [((0.0,), (0.25,)), ((0.25,), (0.0,))])
def test_frame_takes_the_largest_change_over_arcs_in_either_order(changes):
    outcomes = [frame_outcome("a", list(found)) for found in changes]
    assert characterise.lead_verdicts(outcomes, {"a": 0.19}, kind="frame") == [("a", 0.25, False)]


def test_frame_without_a_value_fails():
    assert characterise.lead_verdicts([frame_outcome("a", [0.0, None])], {"a": 0.19}, kind="frame") == \
        [("a", None, False)]
    assert characterise.lead_verdicts([frame_outcome("a", [])], {"a": 0.19}, kind="frame") == [("a", None, False)]


def test_frame_floor_sets_the_stimulus_unless_the_bracket_is_wider():
    assert constraint.frame_ns(3000.0) == constraint.FRAME_NS == 3.0
    assert constraint.frame_ns(3000.0, 6.0) == 6.0
    assert constraint.frame_ns(12000.0, 6.0) == 12.0


def test_frame_runs_bisect_each_value_at_both_frames(monkeypatch):
    cell = cells.load(DFXTP)
    calls = []

    def independent(bench, cell, arc, test, level, clock_slew, data_slew, setting, side, d_ref=None,
                    frame_floor_ns=None):
        calls.append((test, level, frame_floor_ns, d_ref))
        first, doubled = characterise.FRAMES_NS
        value = {first: 100.0, doubled: 100.25}[frame_floor_ns] if test == "hold" else 50.0
        return bisection.Result(value, value - 0.25, 3000.0, 15, 17), 0.3

    monkeypatch.setattr(constraint, "independent", independent)
    item = characterise.Item("frame", cell.name, 0.0005, 0.1, (), "D", "CLK", "rise", slew=1.5, columns=(1.5,))
    job = characterise.Job(parsed_corner(), "extracted", ".", "cache.sqlite")
    entries = characterise.frame_runs(None, cell, item, job)
    assert [entry["change_ps"] for entry in entries] == [0.0, 0.0, 0.25, 0.25]
    assert [floor for _, _, floor, _ in calls] == [3.0, 6.0] * 4
    # the second bisection of a value reuses the first one's d_ref
    assert [d_ref for _, _, _, d_ref in calls[1::2]] == [0.3] * 4
