import pytest

from test_corners import SHIPPED
from vicorner import cli, corners
from vicorner.checks import corner_report
from vicorner.kit import Table

KEY = ("sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "setup_rising", "rise_constraint")
HOLD_KEY = ("sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "hold_rising", "rise_constraint")


# listing

@pytest.mark.parametrize("name, standing", [("tt_n40C_1v80", "new"), ("tt_n41C_1v80", "extrapolated"),
                                            ("ss_125C_1v60", "new"), ("ss_126C_1v60", "extrapolated"),
                                            ("ss_100C_1v60", "shipped")])
def test_listing_standing(name, standing):
    rows = {row["name"]: row for row in corner_report.listing([], SHIPPED, [corners.Corner.named(name)])}
    assert rows[name]["standing"] == standing
    assert rows[name]["project"] is False


def test_listing_marks_the_specification_and_keeps_the_kit():
    rows = {row["name"]: row for row in corner_report.listing([corners.Corner.named(name) for name in ("ss_125C_1v60", "tt_025C_1v80")], SHIPPED)}
    assert rows["ss_125C_1v60"]["project"] and not rows["ss_125C_1v60"]["shipped"]
    assert rows["tt_025C_1v80"]["project"] and rows["tt_025C_1v80"]["shipped"]
    assert not rows["tt_100C_1v80"]["project"]
    assert len(rows) == len(SHIPPED) + 1


def test_listing_names_the_kit_grid_of_a_corner_the_kit_does_not_ship():
    rows = {row["name"]: row for row in corner_report.listing([], SHIPPED, [corners.Corner.named("ss_125C_1v60")])}
    assert rows["ss_125C_1v60"]["grid_from"] == "ss_100C_1v60"
    assert "grid_from" not in rows["ss_100C_1v60"]


def test_command_lists_a_requested_extrapolated_corner(capsys):
    assert cli.main(["corners", "tt_n41C_1v80"]) == 0
    out = capsys.readouterr().out
    assert "extrapolation: -41 C lies outside -40 to 125 C" in out
    line = next(line for line in out.splitlines() if line.split()[:1] == ["tt_n41C_1v80"])
    assert "extrapolated" in line and " no " in line


# worst corner

@pytest.mark.parametrize("pairs, chosen", [([("a", 0.1), ("b", 0.2)], ("b", 0.2)),
                                           ([("b", 0.2), ("a", 0.1)], ("b", 0.2)),
                                           ([("a", -0.3), ("b", -0.1)], ("b", -0.1)),
                                           ([("b", -0.1), ("a", -0.3)], ("b", -0.1)),
                                           ([("a", 0.1), ("b", 0.1)], ("a", 0.1)),
                                           ([("b", 0.1), ("a", 0.1)], ("b", 0.1))])
def test_worst_is_the_greatest(pairs, chosen):
    assert corner_report.worst(pairs) == chosen


@pytest.mark.parametrize("pairs", [[], [("a", None)], [("a", 0.1), ("b", None)], [("a", None), ("b", 0.1)]])
def test_worst_needs_values(pairs):
    with pytest.raises(corners.CornerError):
        corner_report.worst(pairs)


def table(index_1, index_2, values):
    return Table("vio", list(index_1), list(index_2), [list(row) for row in values])


# every entry differs, and the slow corner's grid runs further and has other breakpoints
FAST = table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[0.100, 0.130, 0.170], [0.090, 0.120, 0.160],
                                                   [0.080, 0.110, 0.155]])
SLOW = table([0.01, 1.0, 2.5, 5.0], [0.01, 2.5, 5.0], [[0.120, 0.190, 0.300], [0.105, 0.175, 0.290],
                                                        [0.095, 0.160, 0.280], [0.085, 0.150, 0.270]])


def test_common_points_lie_inside_every_range():
    points = corner_report.common_points([FAST, SLOW])
    assert sorted({clock for clock, _ in points}) == [0.01, 0.5, 1.0, 1.5]
    assert sorted({data for _, data in points}) == [0.01, 0.5, 1.5]


def test_worst_arc_over_corners_reads_between_points():
    found = corner_report.worst_arcs({"fast": {KEY: FAST}, "slow": {KEY: SLOW}})[KEY]
    # at clock 0.01 ns, data 1.5 ns: fast 0.170, slow by interpolation along data in its first interval
    slow_value = 0.120 + (0.190 - 0.120) * (1.5 - 0.01) / (2.5 - 0.01)
    assert found["corner"] == "fast"
    assert found["value_ns"] == pytest.approx(0.170)
    assert found["slews_ns"] == (0.01, 1.5)
    assert slow_value < 0.170
    # the slow corner is worse at the fastest data slew
    assert found["worst_at"] == ["slow", "fast"]
    assert found["points"] == 12
    assert found["missing"] == []


def test_worst_arc_in_the_last_interval_off_the_grid():
    # rising in both slews and above fast everywhere, so its worst is at 1.5, 1.5 ns, which lies in the
    # last interval of both of its axes and on neither
    rising = table([0.01, 1.0, 2.0], [0.01, 2.0], [[0.200, 0.260], [0.230, 0.300], [0.250, 0.330]])
    share_1, share_2 = (1.5 - 1.0) / (2.0 - 1.0), (1.5 - 0.01) / (2.0 - 0.01)
    low = 0.230 + (0.300 - 0.230) * share_2
    high = 0.250 + (0.330 - 0.250) * share_2
    expected = low + (high - low) * share_1
    found = corner_report.worst_arcs({"fast": {KEY: FAST}, "hot": {KEY: rising}})[KEY]
    assert found["corner"] == "hot" and found["worst_at"] == ["hot"]
    assert found["slews_ns"] == (1.5, 1.5)
    assert found["value_ns"] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_arc_same_in_both_orders(order):
    tables = {"fast": {KEY: FAST, HOLD_KEY: SLOW}, "slow": {KEY: SLOW, HOLD_KEY: FAST}}
    found = corner_report.worst_arcs({name: tables[name] for name in order})
    assert found[KEY]["corner"] == "fast" and found[HOLD_KEY]["corner"] == "slow"
    assert found[KEY]["value_ns"] == pytest.approx(0.170)


def test_worst_arc_names_a_corner_that_lacks_the_table():
    found = corner_report.worst_arcs({"fast": {KEY: FAST, HOLD_KEY: FAST}, "slow": {KEY: SLOW},
                                "cold": {KEY: FAST, HOLD_KEY: SLOW}})
    assert found[HOLD_KEY]["missing"] == ["slow"]
    assert found[HOLD_KEY]["corner"] == "fast"
    assert found[HOLD_KEY]["worst_at"] == ["cold", "fast"]


def test_worst_arc_needs_two_corners_and_a_shared_range():
    with pytest.raises(corners.CornerError, match="two corners"):
        corner_report.worst_arcs({"fast": {KEY: FAST}})
    apart = table([2.0, 3.0], [2.0, 3.0], [[0.1, 0.2], [0.3, 0.4]])
    with pytest.raises(corners.CornerError, match="share no slew range"):
        corner_report.worst_arcs({"fast": {KEY: FAST}, "slow": {KEY: apart}})


def test_worst_lines_give_setup_and_hold_of_one_edge():
    found = corner_report.worst_arcs({"fast": {KEY: FAST, HOLD_KEY: SLOW}, "slow": {KEY: SLOW, HOLD_KEY: FAST}})
    lines, missing = corner_report.worst_lines(found)
    assert missing == []
    row = lines[2]
    assert row.startswith("| dfxtp_4 | D | CLK | rise | fast | 170.00 at 0.01, 1.5 | slow | slow |")


PENDING_ROWS = [("vicorner:liberty:ss_100C_1v60/present", "left out (issue 6): 14.3% from the kit"),
                ("vicorner:liberty:sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/present", "taken out: a cell row")]


@pytest.mark.parametrize("name, committed, standing", [
    ("tt_025C_1v80", True, "committed"),
    ("ss_100C_1v60", False, "none, left out (issue 6)"),
    ("ss_125C_1v60", False, "not built"),
    ("tt_n40C_1v80", False, "not built"),
])
def test_a_library_standing_follows_the_corners_present_row(name, committed, standing):
    assert corner_report.library_standing(name, committed, PENDING_ROWS) == standing


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_lines_name_the_one_corner_that_holds_a_table(order):
    tables = {"fast": {KEY: FAST, HOLD_KEY: FAST}, "slow": {KEY: SLOW}}
    found = corner_report.worst_arcs({name: tables[name] for name in order})
    lines, missing = corner_report.worst_lines(found)
    assert missing == [("slow", "/".join(HOLD_KEY))]
    assert "| only fast holds it |  |  |" in lines[2]
