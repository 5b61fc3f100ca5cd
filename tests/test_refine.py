import pytest

from vicorner import refine

KEY = ("sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "setup_rising", "rise_constraint")
LABEL = "/".join(KEY)


def grids_of(size_1, size_2):
    index_1 = [0.01 + 0.1 * n for n in range(size_1)]
    index_2 = [0.01 + 0.2 * n for n in range(size_2)]
    return {KEY: (index_1, index_2, [[0.1] * size_2 for _ in index_1], "D|CLK|rise|setup|1")}


def miss(error_ps):
    return {"table": LABEL, "interpolated_ns": 0.1 + error_ps / 1e3, "direct_ns": 0.1, "miss": True}


def test_midpoints_of_every_interval():
    assert refine.midpoints([0.01, 0.5, 1.5]) == [0.255, 1.0]


CAP = refine.MAX_INDEX_VALUES


@pytest.mark.parametrize("size, added, kept", [(CAP - 1, 1, True), (CAP, 1, False), (CAP - 2, 2, True),
                                               (CAP - 1, 2, False)])
def test_additions_stop_at_the_cap(size, added, kept):
    grids = grids_of(size, 3)
    first = {0.015 + 0.1 * n for n in range(added)}
    found, capped = refine.within_cap(grids, {KEY: (first, set())}, [miss(3.0)])
    assert (KEY in found) is kept
    assert capped == ({} if kept else {LABEL: pytest.approx(3.0)})


def test_cap_holds_on_the_second_axis_too():
    grids = grids_of(3, CAP)
    found, capped = refine.within_cap(grids, {KEY: (set(), {0.02})}, [miss(2.5)])
    assert found == {} and capped == {LABEL: pytest.approx(2.5)}


@pytest.mark.parametrize("errors", [(2.5, 4.0), (4.0, 2.5)])
def test_capped_table_reports_its_worst_miss_in_either_order(errors):
    grids = grids_of(CAP, 3)
    log = [miss(error) for error in errors] + [{**miss(9.0), "miss": False}]
    _, capped = refine.within_cap(grids, {KEY: ({0.02}, set())}, log)
    assert capped == {LABEL: pytest.approx(4.0)}


def test_still_missing_after_the_last_round():
    history = [{"round": 1, "log": [miss(3.0), {**miss(1.0), "miss": False}], "capped": {}},
               {"round": 2, "note": "stopped after 1 rounds with points still missing"}]
    assert refine.still_missing(history) == {LABEL: pytest.approx(3.0)}


def test_nothing_missing_when_the_last_round_added_nothing():
    history = [{"round": 1, "log": [{**miss(1.0), "miss": False}], "capped": {}, "added": {}}]
    assert refine.still_missing(history) == {}


def test_decide_adds_the_midpoints_of_a_miss_and_fails_on_a_missing_value():
    class Item:
        slew = 0.255
        columns = (0.5, 1.0)
        name = "probe row"

    class Outcome:
        values = [0.1, 0.2]
        errors = [None, None]

    checks = [(KEY, ((1, 0.255),), 0, 0.1), (KEY, ((1, 0.255), (2, 1.0)), 1, 0.25)]
    additions, log = refine.decide([(Item, checks)], [Outcome])
    assert additions == {KEY: ({0.255}, {1.0})}
    assert [entry["miss"] for entry in log] == [False, True]

    Outcome.values = [0.1, None]
    Outcome.errors = [None, "bisection not bracketed"]
    with pytest.raises(refine.RefineError, match="no value"):
        refine.decide([(Item, checks)], [Outcome])


@pytest.mark.parametrize("error_ps, missed", [(1.79, False), (1.81, True), (2.1, True)])
def test_a_probe_misses_past_nine_tenths_of_the_bound(error_ps, missed):
    # 5% of a 0.04 ns direct value is under the 2 ps floor, so the margin leaves 1.8 ps
    class Item:
        slew = 0.255
        columns = (0.5,)
        name = "probe row"

    class Outcome:
        values = [0.04]
        errors = [None]

    checks = [(KEY, ((1, 0.255),), 0, 0.04 + error_ps / 1e3)]
    additions, log = refine.decide([(Item, checks)], [Outcome])
    assert log[0]["miss"] is missed
    assert (KEY in additions) is missed
