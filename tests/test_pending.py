import pytest

from kit_files import CASES
from vicorner import pending
from vicorner.pending import PendingError


def test_signoff_pending_reads_and_waives_no_gate():
    rows = pending.read()
    assert rows
    assert all(reason for _, reason in rows)
    assert pending.waived_gates(rows) == []


def test_gate_figure_under_a_signoff_key_is_refused():
    rows = pending.read(CASES / "pending_gate_waived")
    assert rows == [("vicorner:goals:kit_median_error_tt_025C_1v80_constraints_pct", "21% over")]
    assert pending.waived_gates(rows) == rows


def test_unbuilt_gate_with_a_miss_is_refused():
    rows = pending.read(CASES / "pending_unbuilt_missed")
    assert rows == [("unbuilt:check:unseen", "missed by 3 ps")]
    assert pending.waived_gates(rows) == rows


def test_arc_row_is_accepted():
    rows = pending.read(CASES / "pending_arc")
    assert rows == [("vicorner:arcs:foo", "some reason")]
    assert pending.waived_gates(rows) == []


def test_row_without_reason_raises():
    with pytest.raises(PendingError, match="line 2"):
        pending.read(CASES / "pending_no_reason")


def test_repeated_key_raises():
    with pytest.raises(PendingError, match="vicorner:arcs:foo"):
        pending.read(CASES / "pending_repeated")


def test_missing_file_raises():
    with pytest.raises(PendingError):
        pending.read(CASES / "nokit_pending")


@pytest.mark.parametrize("row", [
    ("vicorner:arcs:foo", "median error is 21%"),
    ("vicorner:arcs:foo", "off the reference by 3 ps"),
    ("vicorner:check:paths", "two paths over"),
    ("vicorner:arcs:unseen_points", "left for later"),
])
def test_gate_word_in_key_or_reason_is_refused(row):
    assert pending.waived_gates([row]) == [row]


def test_unbuilt_gate_not_written_is_accepted():
    rows = [("unbuilt:check:unseen", "'vicorner check unseen' is not written yet")]
    assert pending.waived_gates(rows) == []


def test_refused_rows_keep_their_order():
    gate = ("vicorner:goals:kit_median_error", "21% over")
    miss = ("unbuilt:check:paths", "missed by 12%")
    arc = ("vicorner:arcs:foo", "some reason")
    assert pending.waived_gates([gate, arc, miss]) == [gate, miss]
    assert pending.waived_gates([miss, arc, gate]) == [miss, gate]


def test_roadmap_lists_the_later_release():
    parts = [part for part, _ in pending.roadmap()]
    assert parts == ["recovery and removal", "minimum pulse width", "LVF", "ihp-sg13g2 sequential cells"]


def test_roadmap_row_without_content_raises(tmp_path):
    path = tmp_path / "roadmap.rst"
    path.write_text("Later\n=====\n\n=====  =====\nPart   Content\n=====  =====\nlonely\n=====  =====\n")
    with pytest.raises(pending.PendingError):
        pending.roadmap(path)


def test_missing_roadmap_raises(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.roadmap(tmp_path / "roadmap.rst")


# which row lists a part left out

ROWS = [
    ("miss:sky130_fd_sc_hd__dlxtp_1/D-GATE", "bisection not bracketed"),
    ("vicorner:liberty:sky130_fd_sc_hd__dfxtp_4/ss_100C_1v60/present", "slow corner misses"),
    ("unbuilt:cell:sky130_fd_sc_hd__dfrtp_2", "not characterised yet"),
]


@pytest.mark.parametrize("name, corner, key", [
    ("sky130_fd_sc_hd__dlxtp_1/D-GATE/setup/1/1.5", "tt_025C_1v80", ROWS[0][0]),
    ("sky130_fd_sc_hd__dlxtp_1/D-GATE", "tt_025C_1v80", ROWS[0][0]),
    ("sky130_fd_sc_hd__dlxtp_1/GATE-Q", "tt_025C_1v80", None),
    ("sky130_fd_sc_hd__dlxtp_1", "tt_025C_1v80", None),
    ("sky130_fd_sc_hd__dfxtp_4", "ss_100C_1v60", ROWS[1][0]),
    ("sky130_fd_sc_hd__dfxtp_4/CLK-Q", "ss_100C_1v60", ROWS[1][0]),
    ("sky130_fd_sc_hd__dfxtp_4", "tt_025C_1v80", None),
    ("sky130_fd_sc_hd__dfrtp_2/D-CLK/setup_rising/rise_constraint", "tt_025C_1v80", ROWS[2][0]),
    ("sky130_fd_sc_hd__dfrtp", "tt_025C_1v80", None),
])
def test_a_row_covers_its_part_and_what_lies_inside(name, corner, key):
    found = pending.covering(ROWS, name, corner)
    assert (found[0] if found else None) == key


def test_no_rows_cover_nothing():
    assert pending.covering([], "sky130_fd_sc_hd__dfxtp_4", "tt_025C_1v80") is None
