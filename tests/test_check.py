import pytest

from kit_files import parsed_corner
from vicorner import bisection, refine
from vicorner.checks import check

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
        check.unseen(parsed_corner(), ["sky130_fd_sc_hd__dfxtp_4"], 1, tmp_path / "contours", root=tmp_path)


def test_playback_without_contour_files_fails(tmp_path):
    (tmp_path / "cells").symlink_to(check.ROOT / "cells")
    with pytest.raises(check.CheckError, match="no contour file"):
        check.playback(parsed_corner(), ["sky130_fd_sc_hd__dfxtp_4"], 1, tmp_path / "contours", root=tmp_path)


def test_write_unseen_counts_every_point(tmp_path):
    results = [check.Miss("c/D/CLK/setup_rising/rise_constraint table", 0.17, 0.07, 0.1, 0.1005, 0.005),
               check.Miss("c/D-CLK/rise contour setup at 0.2 ns", 0.5, 0.5, 0.2, 0.203, 0.002),
               check.Miss("c/D/CLK/hold_rising/fall_constraint table", 1.0, 0.6, 0.1, None, 0.005, "failed")]
    written = check.write_unseen(parsed_corner(), results, tmp_path / "unseen.md", root=tmp_path)
    text = (tmp_path / "unseen.md").read_text()
    assert "| table | 2 | 1 | 1 |" in text
    assert "| contour | 1 | 0 | 0 |" in text
    assert "## Misses" in text
    assert all(path.exists() for path in written)


def test_bisected_errors_are_binned_with_at_most_five_percent_outside(tmp_path):
    # errors of -9.5 to +9.5 ps in 1 ps steps: fixed bins of -4 to +4 ps would put 10 of 20 outside
    results = [check.Miss("c/D/CLK/setup_rising/rise_constraint table", 0.5, 0.5, 0.3 + (step - 9.5) * 1e-3, 0.3,
                          0.015) for step in range(20)]
    check.write_unseen(parsed_corner(), results, tmp_path / "unseen.md", root=tmp_path)
    text = (tmp_path / "unseen.md").read_text()
    rows = text.split("| Error (ps) | table | contour |")[1].strip().splitlines()[1:]
    counts = [int(row.split("|")[2]) for row in rows if row.startswith("| ")]
    assert sum(counts) == 20
    assert counts[0] + counts[-1] <= 1


# points decided at the ends of their bound

def brute_allowed(expected, limit):
    steps = range(round(expected * 4000) - 400, round(expected * 4000) + 401)
    inside = [step * 0.25e-3 for step in steps if abs(expected - step * 0.25e-3) <= limit(step * 0.25e-3) + 1e-12]
    return min(inside), max(inside)


@pytest.mark.parametrize("expected", [0.3, -0.3, 0.001, -0.0008, 0.04, 0.12345, -0.0421])
def test_allowed_interval_matches_a_search_of_the_lattice(expected):
    low, high = bisection.allowed(expected, check.bound)
    assert (low, high) == pytest.approx(brute_allowed(expected, check.bound), abs=1e-12)
    assert check.Miss("t", 0.5, 0.5, expected, high, check.bound(high)).passed
    assert check.Miss("t", 0.5, 0.5, expected, low, check.bound(low)).passed
    assert not check.Miss("t", 0.5, 0.5, expected, high + 0.00025, check.bound(high + 0.00025)).passed
    assert not check.Miss("t", 0.5, 0.5, expected, low - 0.00025, check.bound(low - 0.00025)).passed


def test_a_contour_point_takes_b_either_side():
    assert bisection.allowed(0.1234, lambda value: 0.002) == (0.1215, 0.12525)


def test_a_bound_no_lattice_value_meets_raises():
    with pytest.raises(bisection.EmptyBound, match="no lattice value"):
        bisection.allowed(0.100125, lambda value: 0.0001)


class Boundary:
    """Side states whose least passing value is known, in ns."""

    def __init__(self, boundaries, broken=None):
        self.boundaries = boundaries
        self.broken = broken
        self.runs = []

    def install(self, monkeypatch):
        def passes(made, cell, arc, kind, level, clock, data, value, half, d_ref, setting, side=(), fixed=None):
            if self.broken is not None and abs(value - self.broken) < 1e-9:
                raise measure.MeasureError(f"setup {value * 1e3:.2f} ps: no convergence")
            self.runs.append((side, value))
            made.transients += 1
            return value >= self.boundaries[side] - 1e-12

        monkeypatch.setattr(constraint, "passes", passes)
        monkeypatch.setattr(constraint, "reference", lambda *args, **kwargs: 0.3)
        return self


class FakeBench:
    transients = hits = loads = 0
    load_seconds = 0.0
    written = ()


def run_ends(monkeypatch, boundaries, expected, states, limit=None, broken=None):
    """The outcome of one point decided at its ends, and the runs it made."""
    from vicorner import characterise
    limit = limit or check.bound
    boundary = Boundary(boundaries, broken).install(monkeypatch)
    monkeypatch.setattr(characterise, "arc_of", lambda cell, item: None)
    cell = type("FakeCell", (), {"side_states": lambda self, arc: states})()
    item = characterise.Item("ends", "c", 0.0005, 0.1, (), "SCE", "CLK", "rise", test="setup", level=1, slew=0.5,
                             columns=(0.5,), fixed=(("setup", None, 0.5, check.end_edges(expected, limit), expected,
                                                     limit(expected)),))
    outcome = characterise.Outcome(item)
    characterise.measure_ends(FakeBench(), cell, item, constraint.Setting(0.05, 0.1), outcome)
    return outcome, boundary


def ends_outcome(monkeypatch, boundaries, expected, states):
    outcome, _ = run_ends(monkeypatch, boundaries, expected, states)
    return bisection.end_verdict(outcome.values[0], outcome.errors[0]), bisection.allowed(expected, check.bound)


from vicorner import constraint, measure  # noqa: E402

A = (("D", 1), ("SCD", 0))
B = (("D", 0), ("SCD", 1))


@pytest.mark.parametrize("states", [[A, B], [B, A]])
@pytest.mark.parametrize("shift, passed, reason", [(0.0, True, ""), (0.00025, False, bisection.ABOVE),
                                                   (-0.00025, False, bisection.BELOW)])
def test_the_ends_give_the_bisection_verdict_at_each_edge_in_either_order(monkeypatch, states, shift, passed,
                                                                          reason):
    expected = 0.3
    low, high = bisection.allowed(expected, check.bound)
    worst = high + shift if shift >= 0 else low + shift
    (verdict, why), _ = ends_outcome(monkeypatch, {A: worst, B: 0.2}, expected, states)
    assert (verdict, why) == (passed, reason)
    (verdict, why), _ = ends_outcome(monkeypatch, {A: 0.2, B: worst}, expected, states)
    assert (verdict, why) == (passed, reason)


def test_the_worst_state_at_the_low_end_decides(monkeypatch):
    expected = 0.3
    low, _ = bisection.allowed(expected, check.bound)
    (verdict, _), _ = ends_outcome(monkeypatch, {A: low, B: low - 0.001}, expected, [B, A])
    assert verdict


def test_a_point_without_a_verdict_fails():
    assert bisection.end_verdict(None, "d_ref: Q did not change") == (False, "d_ref: Q did not change")
    assert bisection.end_verdict(None, None) == (False, "no verdict")
    assert check.Miss("t", 0.5, 0.5, 0.3, None, 0.015, "", True).passed
    assert not check.Miss("t", 0.5, 0.5, 0.3, None, 0.015, bisection.ABOVE, False).passed


@pytest.mark.parametrize("states", [[A, B], [B, A]])
def test_one_state_below_the_bound_passes_when_the_worst_is_inside(monkeypatch, states):
    low, _ = bisection.allowed(0.3, check.bound)
    (verdict, _), _ = ends_outcome(monkeypatch, {A: low - 0.00025, B: 0.29}, 0.3, states)
    assert verdict


# the error binned in quarters of the bound

def found(*verdicts):
    return {"verdicts": list(verdicts), "transients": [0] * 5, "hits": [0] * 5, "seconds": [0.0] * 5}


@pytest.mark.parametrize("verdicts, position, passed", [
    ((False, None, None, None, None), 0, False),
    ((True, False, False, None, False), 1, True),
    ((True, True, False, None, False), 2, True),
    ((True, None, True, False, False), 3, True),
    ((True, None, True, True, False), 4, True),
    ((True, None, None, None, True), 5, False),
])
def test_each_bin_from_the_verdicts_at_the_edges(verdicts, position, passed):
    assert check.found_bin(found(*verdicts), None) == position
    assert bisection.end_verdict(found(*verdicts), None)[0] is passed
    assert check.UNSEEN_BINS[position].endswith("miss") is not passed


def test_a_failed_run_is_a_miss_without_a_bin():
    # the ends passed and the middle could not be simulated
    runs = found(True, None, None, None, False)
    assert check.found_bin(runs, "setup 300.00 ps: no convergence") is None
    assert bisection.end_verdict(runs, "setup 300.00 ps: no convergence") == (False, "setup 300.00 ps: no convergence")
    miss = check.Miss("t table", 0.5, 0.5, 0.3, None, 0.015, "setup 300.00 ps: no convergence", False, None, runs)
    assert miss.error_bin is None and not miss.passed
    assert check.count_bins([miss.error_bin]) == [0, 0, 0, 0, 0, 0, 1]


def brute_bin(expected, boundary, limit):
    """The bin of a boundary on the lattice, from its error in units of its own bound."""
    return check.measured_bin(expected - boundary, limit(boundary))


@pytest.mark.parametrize("expected, limit", [(0.30010, check.bound), (-0.04213, check.bound), (0.01234, check.bound),
                                             (0.12345, lambda value: 0.002), (-0.5001, lambda value: 0.002)])
def test_every_lattice_boundary_lands_in_the_bin_of_its_error(monkeypatch, expected, limit):
    low, high = bisection.allowed(expected, limit)
    steps = range(round(low * 4000) - 3, round(high * 4000) + 4)
    seen = set()
    for step in steps:
        boundary = step * 0.00025
        outcome, probe = run_ends(monkeypatch, {A: boundary}, expected, [A], limit)
        position = check.found_bin(outcome.values[0], outcome.errors[0])
        assert position == brute_bin(expected, boundary, limit), boundary
        assert bisection.end_verdict(outcome.values[0], None)[0] is (position in (1, 2, 3, 4))
        assert len(probe.runs) == (1 if position == 0 else 2 if position == 5 else 4)
        seen.add(position)
    assert seen == {0, 1, 2, 3, 4, 5}


@pytest.mark.parametrize("expected, limit", [(0.30010, check.bound), (0.12345, lambda value: 0.002)])
def test_the_middle_and_quarters_are_rounded_down_onto_the_lattice(monkeypatch, expected, limit):
    high, upper_quarter, middle, lower_quarter, below = check.end_edges(expected, limit)
    for value in (upper_quarter, middle, lower_quarter):
        assert value * 4000 == pytest.approx(round(value * 4000), abs=1e-6)
    assert middle <= expected < middle + 0.00025
    # an error exactly on an edge belongs to the bin above it
    for value, share, above in ((upper_quarter, -0.5, 2), (middle, 0.0, 3), (lower_quarter, 0.5, 4)):
        assert expected - value >= share * limit(value)
        assert expected - (value + 0.00025) < share * limit(value + 0.00025)
        outcome, _ = run_ends(monkeypatch, {A: value}, expected, [A], limit)
        assert check.found_bin(outcome.values[0], None) == above
        outcome, _ = run_ends(monkeypatch, {A: round(value + 0.00025, 9)}, expected, [A], limit)
        assert check.found_bin(outcome.values[0], None) == above - 1
    assert bisection.allowed(expected, limit) == (round(below + 0.00025, 9), high)
    assert check.lattice_edge(expected, limit, -1.0) == high


@pytest.mark.parametrize("states", [[A, B], [B, A]])
@pytest.mark.parametrize("position", [1, 2, 3, 4])
def test_the_worst_state_places_the_error_in_either_order(monkeypatch, states, position):
    expected = 0.3
    edges = check.end_edges(expected, check.bound)
    # A lies just above the edge below the bin, B passes every run inside the bound
    worst = round(edges[position] + 0.00025, 9)
    outcome, probe = run_ends(monkeypatch, {A: worst, B: edges[-1] + 0.0005}, expected, states)
    assert check.found_bin(outcome.values[0], None) == position
    assert bisection.end_verdict(outcome.values[0], None) == (True, "")
    # a state is never run twice at one value, nor at the edge it skipped
    assert len(probe.runs) == len(set(probe.runs)) <= 8
    skipped = edges[3] if position in (1, 2) else edges[1]
    assert skipped not in {value for _, value in probe.runs}


@pytest.mark.parametrize("states", [[A, B], [B, A]])
def test_one_state_passes_and_one_fails_at_the_middle(monkeypatch, states):
    expected = 0.3
    edges = check.end_edges(expected, check.bound)
    # at the middle A fails and B passes; at the upper quarter both pass
    outcome, _ = run_ends(monkeypatch, {A: edges[1], B: edges[3]}, expected, states)
    assert check.found_bin(outcome.values[0], None) == 2
    outcome, _ = run_ends(monkeypatch, {A: edges[3], B: edges[1]}, expected, states)
    assert check.found_bin(outcome.values[0], None) == 2


@pytest.mark.parametrize("states", [[A, B], [B, A]])
@pytest.mark.parametrize("end, position, reason", [(0, 0, bisection.ABOVE), (-1, 5, bisection.BELOW)])
def test_a_miss_at_either_end_makes_no_middle_run(monkeypatch, states, end, position, reason):
    expected = 0.3
    edges = check.end_edges(expected, check.bound)
    worst = round(edges[0] + 0.00025, 9) if end == 0 else edges[-1]
    outcome, probe = run_ends(monkeypatch, {A: worst, B: 0.2}, expected, states)
    assert check.found_bin(outcome.values[0], None) == position
    assert bisection.end_verdict(outcome.values[0], None) == (False, reason)
    assert {value for _, value in probe.runs} <= {edges[0], edges[-1]}
    assert outcome.values[0]["verdicts"][1:4] == [None, None, None]


@pytest.mark.parametrize("edge", [0, 2, 3])
def test_a_run_that_cannot_be_simulated_is_a_miss(monkeypatch, edge):
    expected = 0.3
    edges = check.end_edges(expected, check.bound)
    outcome, _ = run_ends(monkeypatch, {A: edges[2]}, expected, [A], broken=edges[edge])
    assert "no convergence" in outcome.errors[0]
    passed, reason = bisection.end_verdict(outcome.values[0], outcome.errors[0])
    assert not passed and "no convergence" in reason
    assert check.found_bin(outcome.values[0], outcome.errors[0]) is None


def test_the_runs_inside_are_counted_apart_from_the_ends(monkeypatch):
    expected = 0.3
    edges = check.end_edges(expected, check.bound)
    outcome, _ = run_ends(monkeypatch, {A: edges[2], B: 0.2}, expected, [A, B])
    runs = outcome.values[0]
    # B passed at the upper end only, so it runs at the middle too
    assert runs["transients"] == [2, 0, 2, 1, 1]
    (added, _, _), (every, _, _) = check.cost([runs, None], check.UNSEEN_ADDED)
    assert (added, every) == (3, 6)


@pytest.mark.parametrize("error_ps, position", [(-2.01, 0), (-2.0, 1), (-1.01, 1), (-1.0, 2), (-0.01, 2), (0.0, 3),
                                                (0.99, 3), (1.0, 4), (2.0, 4), (2.01, 5)])
def test_a_bisected_error_is_binned_by_its_bound(error_ps, position):
    miss = check.Miss("c contour", 0.5, 0.5, 0.2 + error_ps / 1e3, 0.2, 0.002)
    assert miss.error_bin == position
    assert miss.passed is (position in (1, 2, 3, 4))


def test_write_unseen_draws_the_bins(tmp_path, monkeypatch):
    drawn = {}
    plot = check.plot_bins

    def spy(path, title, labels, series):
        drawn.update(title=title, labels=labels, series=series)
        plot(path, title, labels, series)

    monkeypatch.setattr(check, "plot_bins", spy)
    results = [check.Miss("c/D/CLK/setup_rising/rise_constraint table", 0.17, 0.07, 0.1, None, 0.005, "", True, 3,
                          found(True, None, True, False, False)),
               check.Miss("c/D/CLK/setup_rising/rise_constraint table", 0.17, 0.4, 0.1, None, 0.005, bisection.BELOW,
                          False, 5, found(True, None, None, None, True)),
               check.Miss("c/D-CLK/rise contour setup at 0.2 ns", 0.5, 0.5, 0.2, None, 0.002, "", True, 1,
                          found(True, False, False, None, False))]
    written = check.write_unseen(parsed_corner(), results, tmp_path / "unseen.md", root=tmp_path)
    assert drawn["series"] == {"table": [0, 0, 0, 1, 0, 1, 0], "contour": [0, 1, 0, 0, 0, 0, 0]}
    assert "error in units of the bound" in drawn["title"]
    png = tmp_path / "build" / "reports" / "unseen_tt_025C_1v80.png"
    assert png in written and png.stat().st_size > 0
    text = (tmp_path / "unseen.md").read_text()
    assert "| [0, 1/2) | 1 | 0 |" in text and "| > 1, miss | 1 | 0 |" in text and "| [-1, -1/2) | 0 | 1 |" in text
    assert "[1/2, 1]" in text


# playback binned in quarters of B

def run_playback(monkeypatch, boundary_ns, value_ns, broken=None):
    from vicorner import characterise
    probe = Boundary({(): boundary_ns}, broken).install(monkeypatch)
    monkeypatch.setattr(characterise, "arc_of", lambda cell, item: None)
    monkeypatch.setattr(characterise, "worker_bench", lambda job, item: (FakeBench(), None))
    monkeypatch.setitem(characterise._state, "job", characterise.Job(parsed_corner(), "extracted", ".", "cache"))
    item = characterise.Item("playback", "c", 0.0005, 0.1, (), "D", "CLK", "rise", level=1, slew=0.5,
                             columns=(0.5,), fixed=(("contour-setup", 0.1, check.playback_edges(value_ns),
                                                     check.PLAYBACK_FIRST),))
    outcome = characterise.measure_item(item)
    return outcome.values[0], outcome.errors[0], probe


@pytest.mark.parametrize("error_ps, position, passed", [(-2.25, 0, False), (-2.0, 1, False), (-1.25, 1, False),
                                                        (-1.0, 2, False), (-0.25, 2, False), (0.0, 3, True),
                                                        (0.75, 3, True), (1.0, 4, True), (1.75, 4, True),
                                                        (2.0, 5, False), (3.0, 5, False)])
def test_a_played_point_is_binned_and_keeps_its_one_sided_verdict(monkeypatch, error_ps, position, passed):
    value = 0.12325
    runs, error, probe = run_playback(monkeypatch, round(value - error_ps / 1e3, 9), value)
    assert error is None
    assert check.found_bin(runs, error) == position
    assert check.playback_verdict(runs, error)[0] is passed
    # the contour's value runs first, B short of it only where the value passed
    assert probe.runs[0][1] == value
    assert (round(value - 0.002, 6) in {round(run, 6) for _, run in probe.runs}) is (error_ps >= 0)
    assert len(probe.runs) == {0: 3, 1: 3, 2: 2, 3: 3, 4: 3, 5: 2}[position]


def test_a_played_point_that_cannot_be_simulated_is_a_miss(monkeypatch):
    value = 0.12325
    runs, error, _ = run_playback(monkeypatch, value, value, broken=round(value - 0.001, 6))
    assert "no convergence" in error
    assert check.playback_verdict(runs, error)[0] is False
    assert check.found_bin(runs, error) is None


def test_write_playback_draws_the_bins(tmp_path):
    results = [{"name": "c/D-CLK/rise setup 0.12325 ns at 0.10000 ns", "clock_slew_ns": 0.5, "data_slew_ns": 0.5,
                "value_ns": 0.12325, "passed": True, "reason": "", "bin": 3,
                "runs": found(None, None, True, False, False)},
               {"name": "c/D-CLK/rise hold 0.02000 ns at 0.3 ns", "clock_slew_ns": 0.5, "data_slew_ns": 0.5,
                "value_ns": 0.02, "passed": False, "reason": "fails at the contour's value", "bin": 2,
                "runs": found(None, True, False, None, None)},
               {"name": "c/D-CLK/rise hold 0.03000 ns at 0.3 ns", "clock_slew_ns": 0.5, "data_slew_ns": 0.5,
                "value_ns": 0.03, "passed": False, "reason": "d_ref: Q did not change", "bin": None, "runs": None}]
    written = check.write_playback(parsed_corner(), results, root=tmp_path)
    assert [path.name for path in written] == ["playback_tt_025C_1v80.csv", "playback_tt_025C_1v80.png",
                                               "playback_tt_025C_1v80.md"]
    assert all(path.stat().st_size > 0 for path in written)
    text = written[-1].read_text()
    assert "| [0, 1/2) | 1 |" in text and "| [-1/2, 0) | 1 |" in text and "| no bin | 1 |" in text
    assert "misses" in text and "## Misses" in text


def test_the_edges_place_a_boundary_with_few_runs():
    for boundary in range(6):
        runs = []

        def passes_at(position):
            runs.append(position)
            return position < boundary

        verdicts = bisection.among(passes_at, 5, (0, 4))
        assert bisection.place(verdicts) == boundary
        assert runs[0] == 0 and len(runs) == len(set(runs)) <= 4
    assert bisection.place([True, None, None, None, False]) is None
    assert bisection.place([None, None, False, True, None]) is None


@pytest.mark.parametrize("index_1, index_2", [(INDEX_1, INDEX_2), ([0.01, 0.1, 0.5, 1.5], [0.01, 0.2, 0.5, 1.0, 1.5])])
def test_the_last_cell_holds_two_points_of_the_fixed_list(index_1, index_2):
    chosen = check.last_cell_points(index_1, index_2)
    points = [(clock, data) for clock, datas in chosen for data in datas]
    assert len(points) == 2
    every = {(clock, data) for clock, datas in check.unseen_points(index_1, index_2) for data in datas}
    assert set(points) <= every
    assert all(index_1[-2] < clock < index_1[-1] and index_2[-2] < data < index_2[-1] for clock, data in points)
    assert ((index_1[-2] + index_1[-1]) / 2, (index_2[-2] + index_2[-1]) / 2) in points


def test_a_deck_load_is_left_out_of_the_seconds_of_an_edge():
    from vicorner import characterise
    made = FakeBench()
    spent = {"transients": [0] * 5, "hits": [0] * 5, "seconds": [0.0] * 5}

    def load_and_run():
        made.load_seconds += 5.0
        made.transients += 1
        return True

    assert characterise.spend(made, spent, 2, load_and_run)
    assert spent["transients"] == [0, 0, 1, 0, 0] and spent["seconds"][2] < 1.0
