import copy
import tomllib

import pytest

from kit_files import parsed_corner
from vicorner import cells, characterise, constraint, contour, delay, liberty
from vicorner.stimulus import Pulse, Ramp, StimulusError

SDF = "sky130_fd_sc_hd__sdfxtp_1"
EDF = "sky130_fd_sc_hd__edfxtp_1"
DFR = "sky130_fd_sc_hd__dfrtp_2"


def data_of(name):
    return tomllib.loads((cells.CELL_FOLDER / f"{name}.toml").read_text())


def arc_named(cell, pin):
    return next(arc for arc in cell.constraints if arc.pin == pin)


# descriptions

def test_the_five_cells_load_with_their_side_states():
    sdf = cells.load(SDF)
    assert [arc.pin for arc in sdf.constraints] == ["D", "SCD", "SCE"]
    assert [dict(side) for side in sdf.side_states(arc_named(sdf, "D"))] == [{"SCD": 0, "SCE": 0},
                                                                             {"SCD": 1, "SCE": 0}]
    assert [dict(side) for side in sdf.side_states(arc_named(sdf, "SCE"))] == [{"D": 1, "SCD": 0},
                                                                               {"D": 0, "SCD": 1}]
    edf = cells.load(EDF)
    assert [dict(side) for side in edf.side_states(arc_named(edf, "DE"))] == [{"D": 1, "Q": 0}, {"D": 0, "Q": 1}]
    dfr = cells.load(DFR)
    assert dfr.clear == "!RESET_B"
    assert [dict(side) for side in dfr.side_states(dfr.constraints[0])] == [{"RESET_B": 1}]
    assert cells.load("sky130_fd_sc_hd__dfxtp_4").side_states(
        cells.load("sky130_fd_sc_hd__dfxtp_4").constraints[0]) == [()]


def test_a_state_the_when_does_not_allow_is_refused():
    data = data_of(SDF)
    data["constraint"][2]["states"][1] = {"D": 1, "SCD": 1}
    with pytest.raises(cells.CellError, match="not allowed"):
        cells.from_dict(data)


def test_a_state_the_when_allows_must_be_listed():
    data = data_of(SDF)
    del data["constraint"][0]["states"][1]
    with pytest.raises(cells.CellError, match="omits state"):
        cells.from_dict(data)


def test_a_state_listed_twice_is_refused():
    data = data_of(EDF)
    data["constraint"][1]["states"].append(dict(data["constraint"][1]["states"][0]))
    with pytest.raises(cells.CellError, match="twice"):
        cells.from_dict(data)


@pytest.mark.parametrize("state", [{"D": 1}, {"D": 1, "Q": 0, "CLK": 0}, {"D": 2, "Q": 0}])
def test_a_state_that_sets_other_pins_or_values_is_refused(state):
    data = data_of(EDF)
    data["constraint"][1]["states"][0] = state
    with pytest.raises(cells.CellError, match="exactly|0 or 1"):
        cells.from_dict(data)


def test_a_when_naming_no_side_pin_is_refused():
    data = data_of(DFR)
    data["constraint"][0]["when"] = "RESET_B & SCE"
    with pytest.raises(cells.CellError, match="SCE"):
        cells.from_dict(data)


def test_a_state_that_holds_the_clear_is_refused():
    data = data_of(DFR)
    data["constraint"][0]["when"] = ""
    data["constraint"][0]["states"] = [{"RESET_B": 1}, {"RESET_B": 0}]
    with pytest.raises(cells.CellError, match="not allowed"):
        cells.from_dict(data)


def test_a_clear_naming_no_input_is_refused():
    data = data_of(DFR)
    data["clear"] = "!RESET"
    with pytest.raises(cells.CellError, match="RESET"):
        cells.from_dict(data)


# pin values of a run

@pytest.mark.parametrize("side, level, expected, stored, load", [
    ({"D": 1, "SCD": 0}, 1, 0, 1, {"D": 1, "SCD": 0, "SCE": 0}),
    ({"D": 1, "SCD": 0}, 0, 1, 0, {"D": 1, "SCD": 0, "SCE": 1}),
    ({"D": 0, "SCD": 1}, 1, 1, 0, {"D": 0, "SCD": 1, "SCE": 0}),
    ({"D": 0, "SCD": 1}, 0, 0, 1, {"D": 0, "SCD": 1, "SCE": 1}),
])
def test_each_sce_state_starts_from_the_other_value(side, level, expected, stored, load):
    cell = cells.load(SDF)
    states = constraint.start_values(cell, arc_named(cell, "SCE"), level, tuple(side.items()))
    assert (states.expected, states.stored, states.must_change) == (expected, stored, True)
    assert states.load == load
    assert states.moved == []


@pytest.mark.parametrize("side, level, expected, must_change, load, moved", [
    ({"D": 1, "Q": 0}, 1, 1, True, {"D": 0, "DE": 1}, ["D", "DE"]),
    ({"D": 0, "Q": 1}, 1, 0, True, {"D": 1, "DE": 1}, ["D", "DE"]),
    ({"D": 1, "Q": 0}, 0, 0, False, {"D": 0, "DE": 1}, ["D"]),
    ({"D": 0, "Q": 1}, 0, 1, False, {"D": 1, "DE": 1}, ["D"]),
])
def test_each_de_state_loads_q_with_de_high_first(side, level, expected, must_change, load, moved):
    cell = cells.load(EDF)
    states = constraint.start_values(cell, arc_named(cell, "DE"), level, tuple(side.items()))
    assert (states.expected, states.stored, states.must_change) == (expected, side["Q"], must_change)
    assert states.load == load
    assert sorted(states.moved) == moved
    assert cell.next_state({**states.load, "IQ": 0}) == cell.next_state({**states.load, "IQ": 1}) == side["Q"]


def test_a_side_state_that_keeps_q_without_naming_it_raises():
    cell = cells.load(EDF)
    with pytest.raises(constraint.measure.MeasureError, match="must name Q"):
        constraint.start_values(cell, arc_named(cell, "DE"), 0, (("D", 1),))


SETTING = constraint.Setting(0.05, 0.1)


def test_side_pins_move_between_the_two_clock_edges():
    cell = cells.load(EDF)
    arc = arc_named(cell, "DE")
    timing, states = constraint.timing(cell, arc, "hold", 1, 0.5, 0.5, 0.1, 3.0, 0.3, SETTING,
                                       (("D", 1), ("Q", 0)))
    clock = timing.waves["CLK"].ramps
    for pin in ("D", "DE"):
        moved = timing.waves[pin].ramps[0]
        assert moved.level == states.before[pin]
        assert clock[0].end < moved.start and moved.end < clock[1].start
    # the arrival at v starts after the side phase ends
    assert timing.waves["DE"].ramps[1].start > timing.waves["DE"].ramps[0].end
    for pin, wave in timing.waves.items():
        wave.points(1.8, pin)


def test_a_cell_without_a_side_phase_has_no_side_shift():
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    timing, _ = constraint.timing(cell, cell.constraints[0], "setup", 1, 0.5, 0.5, 0.1, 3.0, 0.3, SETTING)
    full = 0.5 / 0.6
    lead = constraint.DATA_LEAD_NS
    assert timing.t_edge == pytest.approx(constraint.SETTLE_NS + full / 2 + 3 * full + 2 * constraint.GAP_NS
                                          + lead + 3.0)


@pytest.mark.parametrize("half, lead", [(3.0, 3.5), (6.0, 3.5), (3.0, 7.0), (12.0, 14.0)])
def test_the_clock_returns_to_idle_at_a_fixed_time_whatever_the_frame_and_lead(half, lead):
    cell = cells.load(EDF)
    arc = arc_named(cell, "DE")
    base, _ = constraint.timing(cell, arc, "hold", 0, 1.5, 1.5, -0.2, 3.0, 0.5, SETTING, (("D", 0), ("Q", 1)))
    timing, _ = constraint.timing(cell, arc, "hold", 0, 1.5, 1.5, -0.2, half, 0.5, SETTING, (("D", 0), ("Q", 1)),
                                  lead_ns=lead)
    clock, data = timing.waves["CLK"].ramps, timing.waves["DE"].ramps
    assert clock[1].t50 == base.waves["CLK"].ramps[1].t50
    assert data[-2].t50 == base.waves["DE"].ramps[-2].t50
    # the clock is idle before the data first moves, and the data sits at v for the lead before the earliest leave
    assert clock[1].end < data[-2].start
    earliest_leave = timing.t_edge - half - 1.5 / 0.6 / 2
    assert earliest_leave - data[-2].end == pytest.approx(lead)


def test_a_data_lead_that_is_not_positive_raises():
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    with pytest.raises(ValueError, match="data lead"):
        constraint.timing(cell, cell.constraints[0], "hold", 1, 0.5, 0.5, 0.1, 3.0, 0.3, SETTING, lead_ns=0.0)


def test_a_contour_pulse_keeps_the_side_phase_ramp():
    cell = cells.load(EDF)
    timing, _ = constraint.timing(cell, arc_named(cell, "DE"), "contour-setup", 1, 0.5, 0.5, 0.1, 3.0, 0.3,
                                  SETTING, (("D", 1), ("Q", 0)), 0.4)
    points = timing.waves["DE"].points(1.8)
    assert points[0] == (0.0, 1.8)
    assert points[2][1] == 0.0


def test_a_preset_that_ends_at_the_wrong_level_raises():
    pulse = Pulse(0, 5.0, 6.0, 0.1, preset=Ramp(2.0, 1, 0.1))
    with pytest.raises(StimulusError, match="preset"):
        pulse.points(1.8)


# the worst side state

class Cell:
    """Side states whose pass boundaries are known: a run passes at or above its state's value."""

    def __init__(self, values):
        self.values = values
        self.bisected = []
        self.checked = []


def fake_runs(monkeypatch, cell):
    def independent(made, cell_, arc, test, level, clock, data, setting, side=(), seed_ps=None, window_ps=None):
        cell.bisected.append(side)
        value = cell.values[side]
        if value is None:
            raise RuntimeError("bisection not bracketed")
        return constraint.bisection.Result(value, value - 0.25, 1000.0, 13, 15), 0.3

    def passes(made, cell_, arc, kind, level, clock, data, value_ns, half_ns, d_ref, setting, side=(),
               fixed_ns=None):
        cell.checked.append(side)
        return value_ns * 1e3 >= cell.values[side]

    monkeypatch.setattr(constraint, "independent", independent)
    monkeypatch.setattr(constraint, "passes", passes)
    monkeypatch.setattr(constraint, "reference", lambda *args, **kwargs: 0.3)


A = (("D", 1), ("SCD", 0))
B = (("D", 0), ("SCD", 1))


@pytest.mark.parametrize("values, worst", [({A: 120.0, B: 135.5}, B), ({A: 135.5, B: 120.0}, A),
                                            ({A: -240.0, B: 135.5}, B), ({A: -105.0, B: -240.0}, A)])
@pytest.mark.parametrize("leader", [A, B])
def test_the_worst_state_is_found_in_either_order(monkeypatch, values, worst, leader):
    # the larger value is the more restrictive one, so a negative hold nearer zero is the worse
    cell = Cell(values)
    fake_runs(monkeypatch, cell)
    found = characterise.worst_over_states(None, None, None, "setup", 1, 0.5, 0.5, SETTING, [A, B], leader,
                                           None, 64.0)
    assert found.value_ps == max(values.values())
    assert found.side == worst
    assert found.entry["side_state"] == dict(worst)
    # the other state is only run once when the leader was the worst
    assert cell.bisected == ([leader] if leader == worst else [leader, worst])


def test_equal_states_keep_the_leader(monkeypatch):
    cell = Cell({A: -80.0, B: -80.0})
    fake_runs(monkeypatch, cell)
    found = characterise.worst_over_states(None, None, None, "hold", 0, 0.5, 0.5, SETTING, [A, B], B, None, 64.0)
    assert found.side == B
    assert found.entry["passed_at_worst"] == ["D=1 SCD=0"]


@pytest.mark.parametrize("leader", [A, B])
def test_a_state_without_a_value_leaves_the_point_without_one(monkeypatch, leader):
    cell = Cell({A: 120.0, B: None})
    fake_runs(monkeypatch, cell)
    monkeypatch.setattr(constraint, "passes", lambda *args, **kwargs: False)
    found = characterise.worst_over_states(None, None, None, "setup", 1, 0.5, 0.5, SETTING, [A, B], leader,
                                           None, 64.0)
    assert found.value_ps is None and found.side is None
    assert "not bracketed" in found.problems[0]


# contours at side states

def test_side_labels_read_back():
    for side in [(), (("D", 1), ("SCD", 0)), (("D", 0), ("Q", 1))]:
        assert contour.parse_side(contour.side_label(side)) == side


@pytest.mark.parametrize("label", ["D", "D=2", "=1", "D=1 SCD", ""])
def test_a_garbled_side_label_raises(label):
    with pytest.raises(contour.ContourError):
        contour.parse_side(label)


def test_contours_follow_the_worst_state_of_each_table():
    same = characterise.contour_states((0.2, {"side_state": {"D": 1}}), (-0.1, {"side_state": {"D": 1}}))
    assert same == [((("D", 1),), (0.2, -0.1))]
    split = characterise.contour_states((0.2, {"side_state": {"D": 1}}), (-0.1, {"side_state": {"D": 0}}))
    assert split == [((("D", 1),), (0.2, None)), ((("D", 0),), (None, -0.1))]
    assert characterise.contour_states((0.2, {}), (-0.1, {})) == [((), (0.2, -0.1))]


def test_points_of_two_states_are_two_contours():
    points = [contour.Point(0.5, 0.5, 0.2, 0.1, label, 0.00025, 1.0, 0.3) for label in ("D=1", "D=0", "D=1")]
    grouped = contour.by_grid_point(points)
    assert sorted(grouped) == [(0.5, 0.5, "D=0"), (0.5, 0.5, "D=1")]
    assert len(grouped[(0.5, 0.5, "D=1")]) == 2


# delays over side states

@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_state_is_taken_per_figure_in_either_order(order):
    first = {"cell_rise": 0.40, "cell_fall": 0.52, "rise_transition": 0.05, "fall_transition": 0.04}
    second = {"cell_rise": 0.45, "cell_fall": 0.50, "rise_transition": 0.04, "fall_transition": 0.06}
    figures = [first, second] if order == 0 else [second, first]
    assert delay.slowest(figures) == {"cell_fall": 0.52, "cell_rise": 0.45, "fall_transition": 0.06,
                                      "rise_transition": 0.05}


def test_a_state_without_delays_leaves_none():
    with pytest.raises(delay.measure.MeasureError):
        delay.slowest([{"cell_fall": 0.5}, None])
    with pytest.raises(delay.measure.MeasureError):
        delay.slowest([])
    with pytest.raises(delay.measure.MeasureError, match="different"):
        delay.slowest([{"cell_fall": 0.5}, {"cell_rise": 0.5}])


def test_delay_states_are_those_where_q_follows_the_driver():
    sdf = cells.load(SDF)
    states = sdf.delay_states(sdf.delays[0])
    assert ("SCE", (("D", 0), ("SCD", 1))) in states
    assert ("SCE", (("D", 1), ("SCD", 0))) not in states
    assert len(states) == 5
    edf = cells.load(EDF)
    assert edf.delay_states(edf.delays[0]) == [("D", (("DE", 1),))]
    dfr = cells.load(DFR)
    assert dfr.delay_states(dfr.delays[0]) == [("D", (("RESET_B", 1),))]


def test_the_clear_arc_stores_one_then_pulls_q_down():
    cell = cells.load(DFR)
    arc = cell.delays[1]
    assert len(delay.arc_states(cell, arc)) == 4
    for state in delay.arc_states(cell, arc):
        waves, edges, stop = delay.edge_waves(cell, arc, 0.5, 0.0017, 0.6, state=state)
        clock = waves["CLK"].ramps
        clear = waves["RESET_B"].ramps
        assert clock[0].level == 1 and clock[0].end < clear[0].start
        assert clear == [clear[0]] and clear[0].level == 0
        assert edges == [(clear[0].t50, -1, -1)]
        assert stop > clear[0].end
        assert waves["D"].level_at(clear[0].start) == dict(state)["D"]
        assert waves["CLK"].level_at(clear[0].start) == dict(state)["CLK"]


def test_a_clear_arc_on_a_cell_without_clear_raises():
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    arc = cells.DelayArc(cell.name, "Q", "D", "clear", "positive_unate")
    with pytest.raises(delay.measure.MeasureError, match="no clear pin"):
        delay.edge_waves(cell, arc, 0.5, 0.0017, 0.6, state=(("CLK", 0),))


# Liberty

@pytest.mark.parametrize("when, condition", [
    ("!SCE", "!SCE"),
    ("(D&!SCD) | (!D&SCD)", "(D && !SCD) || (!D && SCD)"),
    ("RESET_B", "RESET_B"),
])
def test_sdf_condition_takes_verilog_operators(when, condition):
    assert liberty.sdf_condition(when) == condition


def test_a_garbled_when_raises():
    with pytest.raises(cells.CellError):
        liberty.sdf_condition("D & + SCE")


def test_clear_arc_tables():
    assert liberty.delay_tables(cells.DelayArc("c", "Q", "RESET_B", "clear", "positive_unate")) == \
        ("cell_fall", "fall_transition")
    assert len(liberty.delay_tables(cells.DelayArc("c", "Q", "CLK", "rising_edge", "non_unate"))) == 4


def test_a_copy_of_a_description_is_not_changed_by_loading():
    data = data_of(SDF)
    kept = copy.deepcopy(data)
    cells.from_dict(data)
    assert data == kept


# rebuilds seeded from the committed sample

def test_a_rebuild_seeds_each_value_from_the_committed_sample(monkeypatch):
    items, _, _ = characterise.plan(parsed_corner(), ["sky130_fd_sc_hd__dfxtp_4"])
    item = next(item for item in items if item.kind == "constraint" and item.level == 1)
    test, clocks, datas = item.tables[0]
    committed = {(clock, data): value for clock, data, value in dict(item.seeds)[test]}
    assert len(committed) == len(clocks) * len(datas)
    seen = []

    def worst(made, cell, arc, test, level, clock, data, setting, states, leader, seed_ps, window_ps):
        seen.append((clock, data, seed_ps, window_ps))
        return characterise.Worst(seed_ps, states[0], {})

    monkeypatch.setattr(characterise, "worst_over_states", worst)
    outcome = characterise.Outcome(item)
    characterise.measure_tables(None, cells.load(item.cell), item, SETTING, outcome)
    first = seen[:len(clocks) * len(datas)]
    assert all(window == characterise.bisection.SAMPLE_WINDOW_PS for _, _, _, window in first)
    assert [seed / 1e3 for _, _, seed, _ in first] == [committed[(clock, data)] for clock, data, _, _ in first]
    assert outcome.tables[test]["values"][0][0] == committed[(clocks[0], datas[0])]


def test_a_cell_missing_from_the_sample_has_no_committed_seeds():
    items, _, _ = characterise.plan(parsed_corner(), ["sky130_fd_sc_hd__dfxtp_4"], grid_source="kit")
    assert all(item.seeds == (("setup", ()), ("hold", ())) for item in items if item.kind == "constraint")


# contour selections

def synthetic_tables(cell, clocks, datas):
    found = {"constraints": {}}
    for arc in cell.constraints:
        for test in ("setup", "hold"):
            for level in (1, 0):
                key = f"{arc.pin}|{arc.related_pin}|{arc.edge}|{test}|{level}"
                side = dict(cell.side_states(arc)[0])
                found["constraints"][key] = {
                    "rows": {repr(clock): {"index_2": datas, "values": [0.1 if test == "setup" else -0.05] * len(datas)}
                             for clock in clocks},
                    "extra": {repr(clock): [{"side_state": side}] * len(datas) for clock in clocks}}
    return {cell.name: found}


@pytest.mark.parametrize("selection, count", [("middle", 1), ("kit", 9), ("all", 25)])
def test_contour_selections_pick_their_grid_points(selection, count):
    cell = cells.load(DFR)
    clocks = datas = [0.01, 0.255, 0.5, 1.0, 1.5]
    items, _, _ = characterise.plan(parsed_corner(), [DFR])
    chosen = characterise.contour_items(items, synthetic_tables(cell, clocks, datas), [DFR], selection,
                                        corner=parsed_corner())
    assert len(chosen) == 2 * count
    points = {(item.slew, item.columns[0]) for item in chosen}
    if selection == "middle":
        assert points == {(0.5, 0.5)}
    if selection == "kit":
        assert points == {(clock, data) for clock in (0.01, 0.5, 1.5) for data in (0.01, 0.5, 1.5)}
    assert all(item.side == (("RESET_B", 1),) for item in chosen)


@pytest.mark.parametrize("sample, drift, chosen", [
    (0.1, None, True), (0.1, 0.0, True), (0.1, 0.25, True), (0.1, 0.5, False), (0.1, 34.0, False),
    (None, 0.0, False)])
def test_the_committed_value_seeds_while_the_values_before_matched_theirs(sample, drift, chosen):
    assert characterise.rebuild_seed(sample, drift) is chosen


def test_a_changed_cell_is_seeded_from_its_new_neighbours(monkeypatch):
    items, _, _ = characterise.plan(parsed_corner(), ["sky130_fd_sc_hd__dfxtp_4"])
    item = next(item for item in items if item.kind == "constraint" and item.level == 1)
    first, clocks, datas = item.tables[0]
    committed = {test: {(clock, data): value for clock, data, value in seeds} for test, seeds in item.seeds}
    windows = {}

    def worst(made, cell, arc, test, level, clock, data, setting, states, leader, seed_ps, window_ps):
        if test == first:
            windows[(clock, data)] = window_ps
        return characterise.Worst(committed[test][(clock, data)] * 1e3 + 34.0, states[0], {})

    monkeypatch.setattr(characterise, "worst_over_states", worst)
    characterise.measure_tables(None, cells.load(item.cell), item, SETTING, characterise.Outcome(item))
    assert windows[(clocks[0], datas[0])] == characterise.bisection.SAMPLE_WINDOW_PS
    inner = [windows[(clock, data)] for clock in clocks[1:] for data in datas[1:]]
    assert inner == [characterise.bisection.PLANE_WINDOW_PS] * len(inner)


@pytest.mark.parametrize("values, worst", [({A: 120.0, B: 135.5}, B), ({A: 135.5, B: 120.0}, A)])
@pytest.mark.parametrize("leader", [A, B])
def test_a_rebuild_leads_with_the_state_that_holds_the_committed_worst(monkeypatch, values, worst, leader):
    cell = Cell(values)
    fake_runs(monkeypatch, cell)
    chosen = characterise.rebuild_leader(None, None, None, "setup", 1, 0.5, 0.5, SETTING, [A, B], leader, 135.5)
    assert chosen == worst
    found = characterise.worst_over_states(None, None, None, "setup", 1, 0.5, 0.5, SETTING, [A, B], chosen,
                                           135.5, 0.25)
    assert (found.value_ps, found.side) == (135.5, worst)
    assert cell.bisected == [worst]


def test_a_rebuild_of_a_changed_cell_keeps_its_leader(monkeypatch):
    cell = Cell({A: 100.0, B: 110.0})
    fake_runs(monkeypatch, cell)
    assert characterise.rebuild_leader(None, None, None, "setup", 1, 0.5, 0.5, SETTING, [A, B], B, 135.5) == B
    assert characterise.rebuild_leader(None, None, None, "setup", 1, 0.5, 0.5, SETTING, [A], A, 135.5) == A
