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


# the d_ref lead check: doubling the lead must not move d_ref by more than one lattice step plus the resolution

def lead_outcome(cell, changes):
    item = characterise.Item("lead", cell, 0.0005, 0.1, (), "D", "CLK", "rise", slew=1.5, columns=(1.5,))
    entries = [{"level": 1, "side_state": {}, "d_ref_ns": {}, "errors": {}, "change_ps": change}
               for change in changes]
    return characterise.Outcome(item, values=[entries])


@pytest.mark.parametrize("change, passed", [(0.01, True), (0.44, True), (0.441, False), (0.6, False)])
def test_lead_change_may_reach_one_step_plus_the_resolution(change, passed):
    verdicts = characterise.lead_verdicts([lead_outcome("a", [0.01, change])], {"a": 0.19})
    assert verdicts == [("a", change, passed)]


@pytest.mark.parametrize("changes", [((0.05,), (0.5,)), ((0.5,), (0.05,))])
def test_lead_takes_the_largest_change_over_arcs_in_either_order(changes):
    outcomes = [lead_outcome("a", list(found)) for found in changes]
    assert characterise.lead_verdicts(outcomes, {"a": 0.19}) == [("a", 0.5, False)]


def test_lead_without_a_value_or_a_resolution_fails():
    assert characterise.lead_verdicts([lead_outcome("a", [0.01, None])], {"a": 0.19}) == [("a", None, False)]
    assert characterise.lead_verdicts([lead_outcome("a", [0.01])], {"a": None}) == [("a", 0.01, False)]
    assert characterise.lead_verdicts([lead_outcome("a", [0.01])], {}) == [("a", 0.01, False)]
    assert characterise.lead_verdicts([lead_outcome("a", [])], {"a": 0.19}) == [("a", None, False)]


# one lattice step of change occurs with no cause, two do not

@pytest.mark.parametrize("steps, passed", [(0, True), (1, True), (2, False), (3, False)])
def test_values_one_step_apart_pass_and_two_steps_apart_fail(steps, passed):
    change = steps * bisection.LATTICE_PS
    assert characterise.moved(change, 0.12) is not passed
    outcomes = [frame_outcome("a", [0.0, change])]
    assert characterise.lead_verdicts(outcomes, {"a": 0.12}, kind="frame") == [("a", change, passed)]


@pytest.mark.parametrize("resolution", [None, "0.19", float("nan"), -0.01, True])
def test_a_missing_or_garbled_resolution_fails(resolution):
    with pytest.raises(ValueError):
        characterise.moved(0.0, resolution)
    outcomes = [frame_outcome("a", [0.0])]
    assert characterise.lead_verdicts(outcomes, {"a": resolution}, kind="frame") == [("a", 0.0, False)]


@pytest.mark.parametrize("change", [None, float("nan"), -0.25, "0.25"])
def test_a_missing_or_garbled_change_raises(change):
    with pytest.raises(ValueError):
        characterise.moved(change, 0.19)


# the stimulus check: doubling the frame or the data lead must not move a setup or hold

def frame_outcome(cell, changes, lead_changes=None):
    item = characterise.Item("frame", cell, 0.0005, 0.1, (), "D", "CLK", "rise", slew=1.5, columns=(1.5,))
    lead_changes = lead_changes if lead_changes is not None else [0.0] * len(changes)
    entries = [{"test": "hold", "level": 1, "side_state": {}, "values_ps": {}, "errors": {}, "change_ps": change,
                "lead_change_ps": lead} for change, lead in zip(changes, lead_changes)]
    return characterise.Outcome(item, values=[entries])


@pytest.mark.parametrize("change, passed", [(0.0, True), (0.37, True), (0.371, False), (0.5, False)])
def test_frame_change_may_reach_one_step_plus_the_resolution(change, passed):
    outcomes = [frame_outcome("a", [0.0, change]), lead_outcome("a", [5.0])]
    assert characterise.lead_verdicts(outcomes, {"a": 0.12}, kind="frame") == [("a", change, passed)]


def test_data_lead_change_is_judged_apart_from_the_frame():
    outcomes = [frame_outcome("a", [0.0, 0.25], [0.5, 0.0])]
    assert characterise.lead_verdicts(outcomes, {"a": 0.12}, kind="frame") == [("a", 0.25, True)]
    assert characterise.lead_verdicts(outcomes, {"a": 0.12}, kind="frame", key="lead_change_ps") == \
        [("a", 0.5, False)]


@pytest.mark.parametrize("changes", [((0.0,), (0.5,)), ((0.5,), (0.0,))])
def test_frame_takes_the_largest_change_over_arcs_in_either_order(changes):
    outcomes = [frame_outcome("a", list(found)) for found in changes]
    assert characterise.lead_verdicts(outcomes, {"a": 0.19}, kind="frame") == [("a", 0.5, False)]


def test_frame_without_a_value_fails():
    assert characterise.lead_verdicts([frame_outcome("a", [0.0, None])], {"a": 0.19}, kind="frame") == \
        [("a", None, False)]
    assert characterise.lead_verdicts([frame_outcome("a", [])], {"a": 0.19}, kind="frame") == [("a", None, False)]


def test_frame_floor_sets_the_stimulus_unless_the_bracket_is_wider():
    assert constraint.frame_ns(3000.0) == constraint.FRAME_NS == 3.0
    assert constraint.frame_ns(3000.0, 6.0) == 6.0
    assert constraint.frame_ns(12000.0, 6.0) == 12.0


def test_frame_runs_bisect_each_value_as_built_and_with_each_doubled(monkeypatch):
    cell = cells.load(DFXTP)
    calls = []

    def independent(bench, cell, arc, test, level, clock_slew, data_slew, setting, side, d_ref=None,
                    frame_floor_ns=None, lead_ns=None):
        calls.append((test, level, frame_floor_ns, lead_ns, d_ref))
        values = {(3.0, 3.5): 100.0, (6.0, 3.5): 100.25, (3.0, 7.0): 99.5}
        value = values[frame_floor_ns, lead_ns] if test == "hold" else 50.0
        return bisection.Result(value, value - 0.25, 3000.0, 15, 17), 0.3

    monkeypatch.setattr(constraint, "independent", independent)
    item = characterise.Item("frame", cell.name, 0.0005, 0.1, (), "D", "CLK", "rise", slew=1.5, columns=(1.5,))
    job = characterise.Job(parsed_corner(), "extracted", ".", "cache.sqlite")
    entries = characterise.frame_runs(None, cell, item, job)
    assert [entry["change_ps"] for entry in entries] == [0.0, 0.0, 0.25, 0.25]
    assert [entry["lead_change_ps"] for entry in entries] == [0.0, 0.0, 0.5, 0.5]
    assert [(floor, lead) for _, _, floor, lead, _ in calls] == [(3.0, 3.5), (6.0, 3.5), (3.0, 7.0)] * 4
    # the later bisections of a value reuse the first one's d_ref
    assert [d_ref for _, _, _, _, d_ref in calls if d_ref is not None] == [0.3] * 8
