import csv
from pathlib import Path

import pytest

from vicorner import cli
from vicorner.checks import change
from vicorner.checks.report import ReportError

CASES = Path(__file__).parent / "cases" / "change"
SETUP = "sky130_fd_sc_hd__dfxtp_1 CLK-D setup_rising rise_constraint"
HOLD = "sky130_fd_sc_hd__dfxtp_1 CLK-D hold_rising rise_constraint"


def compared(old, new):
    return change.compare(change.read_library(CASES / old), change.read_library(CASES / new))


def test_equal_libraries_change_nothing():
    comparison = compared("old.lib", "old.lib")
    assert len(comparison.changes) == 16
    assert {item.kind for item in comparison.changes} == set(change.KINDS)
    assert all(item.change == 0 for item in comparison.changes)
    assert len(comparison.capacitances) == 6
    assert all(item.change == 0 for item in comparison.capacitances)
    assert change.largest_changes(comparison) == []
    assert comparison.only_points == comparison.only_tables == []


@pytest.mark.parametrize("new, setup_ps, hold_ps, first", [
    ("changed.lib", 1.25, -3.0, (HOLD, 0.5, 0.01, -50.0, -53.0)),
    ("swapped.lib", -3.0, 1.25, (SETUP, 0.01, 0.5, 100.0, 97.0)),
])
def test_changes_are_exact_and_the_largest_first(new, setup_ps, hold_ps, first):
    comparison = compared("old.lib", new)
    moved = {item.label: item for item in comparison.changes if item.change}
    assert moved[SETUP].change == setup_ps
    assert moved[HOLD].change == hold_ps
    assert len(moved) == 2

    named = change.largest_changes(comparison)
    assert [item.change for item in named] == [-3.0, 1.25]
    assert (named[0].label, named[0].index_1, named[0].index_2, named[0].old, named[0].new) == first

    rows = change.summaries(comparison)
    assert rows["setup"].largest.change == setup_ps
    assert rows["hold"].largest.change == hold_ps
    assert rows["delay"].largest.change == rows["transition"].largest.change == 0


def test_an_extra_index_value_is_counted_and_the_rest_compared():
    comparison = compared("old.lib", "extra_index.lib")
    assert comparison.only_points == [(SETUP, 0, 2)]
    setup = [item for item in comparison.changes if item.label == SETUP]
    assert len(setup) == 4
    assert all(item.change == 0 for item in setup)


def test_a_table_in_one_library_is_listed():
    comparison = compared("old.lib", "extra_table.lib")
    assert comparison.only_tables == [("sky130_fd_sc_hd__dfxtp_1 CLK-D hold_rising fall_constraint", "new")]
    assert len(comparison.changes) == 16

    comparison = compared("extra_table.lib", "old.lib")
    assert comparison.only_tables == [("sky130_fd_sc_hd__dfxtp_1 CLK-D hold_rising fall_constraint", "old")]


@pytest.mark.parametrize("name, cause", [
    ("garbled.lib", "does not parse"),
    ("missing.lib", "no such file"),
    ("shape.lib", "has 3 rows of 2 values for an index of 2 by 2"),
])
def test_an_unreadable_library_is_named(name, cause):
    for old, new in (("old.lib", name), (name, "old.lib")):
        with pytest.raises(ReportError, match=cause) as caught:
            compared(old, new)
        assert str(caught.value).startswith(str(CASES / name))


def test_libraries_without_a_common_table_stop():
    with pytest.raises(ReportError, match="no table in common"):
        compared("old.lib", "other_cell.lib")


def test_the_command_writes_its_files_and_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    markdown = tmp_path / "change.md"
    assert cli.main(["report", "change", "--old", str(CASES / "old.lib"), "--new", str(CASES / "changed.lib"),
                     "--markdown", str(markdown)]) == 0
    printed = capsys.readouterr().out
    assert "library change at tt_025C_1v80" in printed
    assert "-3.00 ps" in printed

    folder = tmp_path / "build" / "reports"
    assert sorted(path.name for path in folder.iterdir()) == [
        "change_tt_025C_1v80.csv", "change_tt_025C_1v80_delay.png", "change_tt_025C_1v80_hold.png",
        "change_tt_025C_1v80_setup.png", "change_tt_025C_1v80_transition.png"]
    with open(folder / "change_tt_025C_1v80.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 16 + 6
    assert sorted(row["change"] for row in rows if float(row["change"])) == ["-3.0000", "1.2500"]

    text = markdown.read_text()
    assert text.startswith("# Library change at tt_025C_1v80\n")
    assert "| Command | `vicorner report change --old " in text
    assert "| Setup change (ps) | Values |" in text
    assert "| sky130_fd_sc_hd__dfxtp_1 | D | CLK | hold_rising | rise_constraint | 0.5 | 0.01 | -50.00 | -53.00 " \
           "| -3.00 |" in text

    assert cli.main(["report", "change", "--old", str(CASES / "old.lib"), "--new", str(CASES / "shape.lib")]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert error[0].startswith(f"vicorner: error: {CASES / 'shape.lib'}: ")
