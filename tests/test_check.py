import pytest

from vicorner import check, refine

INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.01, 0.2, 1.0]


def test_unseen_points_are_a_third_into_every_cell_and_the_centre_of_the_last():
    rows = check.unseen_points(INDEX_1, INDEX_2)
    points = {(round(clock, 6), round(data, 6)) for clock, datas in rows for data in datas}
    assert points == {(0.173333, 0.073333), (0.173333, 0.466667), (0.833333, 0.073333), (0.833333, 0.466667),
                      (1.0, 0.6)}


def test_unseen_points_are_neither_grid_points_nor_refinement_midpoints():
    unseen = {(round(clock, 6), round(data, 6)) for clock, datas in check.unseen_points(INDEX_1, INDEX_2)
              for data in datas}
    grid = {(clock, data) for clock in INDEX_1 for data in INDEX_2}
    middles = {(middle, data) for middle in refine.midpoints(INDEX_1) for data in INDEX_2}
    middles |= {(clock, middle) for clock in INDEX_1 for middle in refine.midpoints(INDEX_2)}
    taken = {(round(clock, 6), round(data, 6)) for clock, data in grid | middles}
    assert not unseen & taken


@pytest.mark.parametrize("expected, passed", [(0.1049, True), (0.1051, False), (0.0951, True), (0.0949, False)])
def test_table_point_just_inside_and_just_past_five_percent(expected, passed):
    # 5% of a 0.1 ns direct value is 5 ps, past the 2 ps floor
    miss = check.Miss("t", 0.5, 0.5, expected, 0.1, check.bound(0.1))
    assert miss.passed is passed


@pytest.mark.parametrize("expected, passed", [(0.0119, True), (0.0121, False), (0.0081, True), (0.0079, False)])
def test_table_point_just_inside_and_just_past_two_ps(expected, passed):
    # 5% of a 10 ps direct value is 0.5 ps, so the 2 ps floor holds
    miss = check.Miss("t", 0.5, 0.5, expected, 0.010, check.bound(0.010))
    assert miss.passed is passed


@pytest.mark.parametrize("error_ps, passed", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_contour_point_just_inside_and_just_past_b(error_ps, passed):
    miss = check.Miss("c", 0.5, 0.5, 0.2 + error_ps / 1e3, 0.2, check.BOUND_PS / 1e3)
    assert miss.passed is passed


def test_a_point_without_a_value_fails():
    assert not check.Miss("t", 0.5, 0.5, 0.1, None, 0.002, "bisection not bracketed").passed


def test_refinement_adds_the_midpoint_that_misses():
    items = []
    key = ("cell", "D", "CLK", "setup_rising", "rise_constraint")

    class Outcome:
        def __init__(self, values):
            self.values = values
            self.errors = [None] * len(values)

    class Item:
        name = "row"
        slew = 0.255
        columns = (0.01, 0.5)

    chosen = [(Item(), [(key, ((1, 0.255),), 0, 0.010), (key, ((1, 0.255),), 1, 0.020)])]
    # the first column misses by 3 ps (past 2 ps), the second is 1 ps off
    additions, log = refine.decide(chosen, [Outcome([0.007, 0.021])])
    assert additions == {key: ({0.255}, set())}
    assert [entry["miss"] for entry in log] == [True, False]


def test_a_centre_that_misses_adds_both_midpoints():
    key = ("cell", "D", "CLK", "setup_rising", "rise_constraint")

    class Outcome:
        values = [0.107]
        errors = [None]

    class Item:
        name = "row"
        slew = 0.255
        columns = (0.1325,)

    additions, _ = refine.decide([(Item(), [(key, ((1, 0.255), (2, 0.1325)), 0, 0.100)])], [Outcome()])
    assert additions == {key: ({0.255}, {0.1325})}


def test_refinement_never_probes_an_unseen_point():
    values = [[0.1 * row + 0.01 * column for column in range(3)] for row in range(3)]
    grids = {("cell", "D", "CLK", "setup_rising", "rise_constraint"): (INDEX_1, INDEX_2, values, "D|CLK|rise|setup|1")}
    from vicorner import characterise
    item = characterise.Item("constraint", "cell", 0.0005, 0.1, (), "D", "CLK", "rise", test="setup", level=1)
    probed = {(round(entry.slew, 6), round(data, 6))
              for entry, _ in refine.midpoint_items([item], grids) for data in entry.columns}
    unseen = {(round(clock, 6), round(data, 6)) for clock, datas in check.unseen_points(INDEX_1, INDEX_2)
              for data in datas}
    assert probed and not probed & unseen


def test_refinement_refuses_a_midpoint_without_a_value():
    key = ("cell", "D", "CLK", "setup_rising", "rise_constraint")

    class Outcome:
        values = [None]
        errors = ["bisection not bracketed"]

    class Item:
        name = "row"
        slew = 0.255
        columns = (0.01,)

    with pytest.raises(refine.RefineError):
        refine.decide([(Item(), [(key, ((2, 0.255),), 0, 0.1)])], [Outcome()])


def test_table_key_follows_the_pairing():
    assert refine.table_key("c", "D|CLK|rise|setup|1") == ("c", "D", "CLK", "setup_rising", "rise_constraint")
    assert refine.table_key("c", "D|GATE|fall|hold|0") == ("c", "D", "GATE", "hold_falling", "rise_constraint")


def test_unseen_without_a_liberty_fails(tmp_path):
    (tmp_path / "cells").symlink_to(check.ROOT / "cells")
    with pytest.raises(check.CheckError, match="no Liberty"):
        check.unseen("tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_4"], 1, tmp_path / "contours", root=tmp_path)


def test_playback_without_contour_files_fails(tmp_path):
    (tmp_path / "cells").symlink_to(check.ROOT / "cells")
    with pytest.raises(check.CheckError, match="no contour file"):
        check.playback("tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_4"], 1, tmp_path / "contours", root=tmp_path)


def test_write_unseen_counts_every_point(tmp_path):
    results = [check.Miss("c/D/CLK/setup_rising/rise_constraint table", 0.17, 0.07, 0.1, 0.1005, 0.005),
               check.Miss("c/D-CLK/rise contour setup at 0.2 ns", 0.5, 0.5, 0.2, 0.203, 0.002),
               check.Miss("c/D/CLK/hold_rising/fall_constraint table", 1.0, 0.6, 0.1, None, 0.005, "failed")]
    written = check.write_unseen("tt_025C_1v80", results, tmp_path / "unseen.md", root=tmp_path)
    text = (tmp_path / "unseen.md").read_text()
    assert "| table | 2 | 1 | 1 |" in text
    assert "| contour | 1 | 0 | 0 |" in text
    assert "## Misses" in text
    assert all(path.exists() for path in written)


# points decided at the ends of their bound

def brute_allowed(expected, limit):
    steps = range(round(expected * 4000) - 400, round(expected * 4000) + 401)
    inside = [step * 0.25e-3 for step in steps if abs(expected - step * 0.25e-3) <= limit(step * 0.25e-3) + 1e-12]
    return min(inside), max(inside)


@pytest.mark.parametrize("expected", [0.3, -0.3, 0.001, -0.0008, 0.04, 0.12345, -0.0421])
def test_allowed_interval_matches_a_search_of_the_lattice(expected):
    low, high = check.allowed(expected, check.bound)
    assert (low, high) == pytest.approx(brute_allowed(expected, check.bound), abs=1e-12)
    assert check.Miss("t", 0.5, 0.5, expected, high, check.bound(high)).passed
    assert check.Miss("t", 0.5, 0.5, expected, low, check.bound(low)).passed
    assert not check.Miss("t", 0.5, 0.5, expected, high + 0.00025, check.bound(high + 0.00025)).passed
    assert not check.Miss("t", 0.5, 0.5, expected, low - 0.00025, check.bound(low - 0.00025)).passed


def test_a_contour_point_takes_b_either_side():
    assert check.allowed(0.1234, lambda value: 0.002) == (0.1215, 0.12525)


def test_a_bound_no_lattice_value_meets_raises():
    with pytest.raises(check.CheckError, match="no lattice value"):
        check.allowed(0.100125, lambda value: 0.0001)


class Boundary:
    """Side states whose least passing value is known, in ns."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.runs = []

    def install(self, monkeypatch):
        def passes(made, cell, arc, kind, level, clock, data, value, half, d_ref, setting, side=(), fixed=None):
            self.runs.append((side, value))
            return value >= self.boundaries[side] - 1e-12

        monkeypatch.setattr(constraint, "passes", passes)
        monkeypatch.setattr(constraint, "reference", lambda *args, **kwargs: 0.3)


def ends_outcome(monkeypatch, boundaries, expected, states):
    from vicorner import characterise, cells as cells_module
    Boundary(boundaries).install(monkeypatch)
    monkeypatch.setattr(characterise, "arc_of", lambda cell, item: None)
    low, high = check.allowed(expected, check.bound)
    cell = type("FakeCell", (), {"side_states": lambda self, arc: states})()
    item = characterise.Item("ends", "c", 0.0005, 0.1, (), "SCE", "CLK", "rise", test="setup", level=1, slew=0.5,
                             columns=(0.5,), fixed=(("setup", None, 0.5, high, low, expected, 0.0),))
    outcome = characterise.Outcome(item)
    characterise.measure_ends(None, cell, item, constraint.Setting(0.05, 0.1), outcome)
    return check.end_verdict(outcome.values[0], outcome.errors[0]), (low, high)


from vicorner import constraint  # noqa: E402

A = (("D", 1), ("SCD", 0))
B = (("D", 0), ("SCD", 1))


@pytest.mark.parametrize("states", [[A, B], [B, A]])
@pytest.mark.parametrize("shift, passed, reason", [(0.0, True, ""), (0.00025, False, check.ABOVE),
                                                   (-0.00025, False, check.BELOW)])
def test_the_ends_give_the_bisection_verdict_at_each_edge_in_either_order(monkeypatch, states, shift, passed,
                                                                          reason):
    expected = 0.3
    low, high = check.allowed(expected, check.bound)
    worst = high + shift if shift >= 0 else low + shift
    (verdict, why), _ = ends_outcome(monkeypatch, {A: worst, B: 0.2}, expected, states)
    assert (verdict, why) == (passed, reason)
    (verdict, why), _ = ends_outcome(monkeypatch, {A: 0.2, B: worst}, expected, states)
    assert (verdict, why) == (passed, reason)


def test_the_worst_state_at_the_low_end_decides(monkeypatch):
    expected = 0.3
    low, _ = check.allowed(expected, check.bound)
    (verdict, _), _ = ends_outcome(monkeypatch, {A: low, B: low - 0.001}, expected, [B, A])
    assert verdict


def test_a_point_without_a_verdict_fails():
    assert check.end_verdict(None, "d_ref: Q did not change") == (False, "d_ref: Q did not change")
    assert check.end_verdict(None, None) == (False, "no verdict")
    assert check.Miss("t", 0.5, 0.5, 0.3, None, 0.015, "", True).passed
    assert not check.Miss("t", 0.5, 0.5, 0.3, None, 0.015, check.ABOVE, False).passed


@pytest.mark.parametrize("states", [[A, B], [B, A]])
def test_one_state_below_the_bound_passes_when_the_worst_is_inside(monkeypatch, states):
    low, _ = check.allowed(0.3, check.bound)
    (verdict, _), _ = ends_outcome(monkeypatch, {A: low - 0.00025, B: 0.29}, 0.3, states)
    assert verdict


@pytest.mark.parametrize("index_1, index_2", [(INDEX_1, INDEX_2), ([0.01, 0.1, 0.5, 1.5], [0.01, 0.2, 0.5, 1.0, 1.5])])
def test_the_last_cell_holds_two_points_of_the_fixed_list(index_1, index_2):
    chosen = check.last_cell_points(index_1, index_2)
    points = [(clock, data) for clock, datas in chosen for data in datas]
    assert len(points) == 2
    every = {(clock, data) for clock, datas in check.unseen_points(index_1, index_2) for data in datas}
    assert set(points) <= every
    assert all(index_1[-2] < clock < index_1[-1] and index_2[-2] < data < index_2[-1] for clock, data in points)
    assert ((index_1[-2] + index_1[-1]) / 2, (index_2[-2] + index_2[-1]) / 2) in points
