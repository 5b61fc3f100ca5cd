import json
import shutil

import pytest

from kit_files import CORNER, parsed_corner
from vicorner import cells, characterise, cli, libread, liberty, netlist
from vicorner import results as results_module

CELLS = list(cells.DEFAULT_CELLS)
DFXTP, DFRTP, SDFXTP, EDFXTP, DLXTP = CELLS
FAILED = {"item": f"{DLXTP}/D-GATE/0", "reason": "synthetic: one side state had no value"}


# synthetic runs: every figure is a made-up number that names its run

def outcome_of(item, run, failing=()):
    outcome = characterise.Outcome(item)
    offset = 0.001 * run
    if item.kind == "constraint":
        for test, clocks, datas in item.tables:
            values = [[round(offset + 0.01 * row + 0.002 * column, 5) for column in range(len(datas))]
                      for row in range(len(clocks))]
            if item.name in failing:
                values[0][0] = None
                outcome.errors.append(f"{test} at clock {clocks[0]:g} ns: bisection not bracketed")
            outcome.tables[test] = {"index_1": list(clocks), "index_2": list(datas), "values": values,
                                    "extra": [[{}] * len(datas) for _ in clocks]}
        if item.name == FAILED["item"] and run == 1:
            outcome.errors.append(FAILED["reason"])
    elif item.kind == "delay":
        for column, _ in enumerate(item.columns):
            outcome.values.append({"cell_rise": 0.3 + offset + 0.01 * column, "rise_transition": 0.03 + offset,
                                   "cell_fall": 0.32 + offset + 0.01 * column, "fall_transition": 0.04 + offset})
            outcome.errors.append(None)
    else:
        outcome.values.append({"rise_capacitance": 0.002 + offset / 10, "fall_capacitance": 0.0021})
        outcome.errors.append(None)
    return outcome


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A copy of the cell descriptions; characterise runs synthetic outcomes there without ngspice."""
    shutil.copytree(characterise.ROOT / "cells", tmp_path / "cells")
    monkeypatch.setattr(netlist, "build", lambda name, view, root: None)
    monkeypatch.setattr(characterise, "preflight", lambda job, names: None)
    runs = []

    def run(items, job, jobs=1, progress=None):
        runs.append(sorted({item.cell for item in items}))
        return [outcome_of(item, len(runs), failing) for item in items]

    failing = set()
    monkeypatch.setattr(characterise, "run", run)
    return tmp_path, runs, failing


def written_cells(root):
    path, written, left_out = liberty.write_corner(parsed_corner(), root=root, pending_rows=[])
    text = path.read_text()
    return written, [name for name in CELLS if f'cell ("{name}")' in text], left_out


def stored(root):
    return json.loads(results_module.results_path(CORNER, "extracted", root).read_text())


def test_one_cell_after_five_keeps_the_five(corner):
    root, runs, _ = corner
    characterise.characterise(parsed_corner(), CELLS, root=root)
    assert written_cells(root)[:2] == (CELLS, CELLS)
    data, _ = characterise.characterise(parsed_corner(), [DFXTP], root=root)
    assert runs == [sorted(CELLS), [DFXTP]]
    assert data["cells"] == [DFXTP]
    assert data["kept"] == [DFRTP, SDFXTP, EDFXTP, DLXTP]
    results = stored(root)
    assert results["cells"] == CELLS
    assert results["run_cells"] == [DFXTP]
    assert list(results["tables"]) == CELLS
    assert written_cells(root) == (CELLS, CELLS, [])


def test_the_rerun_cell_takes_its_new_values_and_loses_its_old_failures(corner):
    root, _, failing = corner
    failing.add(f"{DFXTP}/D-CLK/1")
    characterise.characterise(parsed_corner(), CELLS, root=root)
    first = stored(root)
    assert {failure["item"] for failure in first["failures"]} == {f"{DFXTP}/D-CLK/1", FAILED["item"]}
    failing.clear()
    characterise.characterise(parsed_corner(), [DFXTP], root=root)
    second = stored(root)
    assert second["failures"] == [FAILED]
    table = second["tables"][DFXTP]["constraints"]["D|CLK|rise|setup|1"]
    row = table["rows"][sorted(table["rows"], key=float)[0]]
    assert row["values"][0] == pytest.approx(0.002)
    assert first["tables"][DFXTP]["constraints"]["D|CLK|rise|setup|1"]["rows"][
        sorted(table["rows"], key=float)[0]]["values"][0] is None
    capacitance = second["tables"][DFXTP]["capacitance"]["CLK"]["rise_capacitance"]
    assert capacitance == pytest.approx(0.002 + 0.0002)
    for name in CELLS[1:]:
        assert second["tables"][name] == first["tables"][name]
    assert written_cells(root)[0] == CELLS


def test_cells_are_kept_in_the_project_order(corner):
    root, _, _ = corner
    characterise.characterise(parsed_corner(), [DLXTP, EDFXTP], root=root)
    assert stored(root)["cells"] == [EDFXTP, DLXTP]
    characterise.characterise(parsed_corner(), [SDFXTP, DFXTP], root=root)
    assert stored(root)["cells"] == [DFXTP, SDFXTP, EDFXTP, DLXTP]
    assert written_cells(root)[0] == [DFXTP, SDFXTP, EDFXTP, DLXTP]


@pytest.mark.parametrize("names, expected", [
    (["nokit_b", DLXTP, DFXTP, "nokit_a"], [DFXTP, DLXTP, "nokit_b", "nokit_a"]),
    (["nokit_a", DFXTP, DLXTP, "nokit_b", DFXTP], [DFXTP, DLXTP, "nokit_a", "nokit_b"]),
])
def test_order_of_cells(names, expected):
    assert results_module.in_order(names) == expected


# files of the earlier form and files that cannot be read

def results_file(root):
    path = results_module.results_path(CORNER, "extracted", root)
    path.parent.mkdir(parents=True)
    return path


def test_a_file_of_the_earlier_form_is_read_and_kept(corner):
    root, _, _ = corner
    characterise.characterise(parsed_corner(), [DLXTP], root=root)
    data = stored(root)
    for key in ("cell_sources", "run_cells"):
        del data[key]
    data["grid_source"] = "liberty/vicorner__tt_025C_1v80.lib"
    results_module.results_path(CORNER, "extracted", root).write_text(json.dumps(data))
    characterise.characterise(parsed_corner(), [DFXTP], root=root)
    results = stored(root)
    assert results["cells"] == [DFXTP, DLXTP]
    assert results["cell_sources"][DLXTP]["grid_source"] == "liberty/vicorner__tt_025C_1v80.lib"
    assert results["cell_sources"][DFXTP]["grid_source"] == "kit"
    assert results["grid_source"] == "mixed"
    assert written_cells(root)[0] == [DFXTP, DLXTP]


def test_merge_keeps_other_cells_contours_and_sources():
    previous = {"cells": [DLXTP, DFXTP], "tables": {DLXTP: "latch", DFXTP: "old flop"},
                "failures": [{"item": f"{DFXTP}/D-CLK/1", "reason": "old"}, FAILED],
                "contours": {f"build/contours/{CORNER}/{DFXTP}/D_rise__CLK.csv": 40,
                             f"build/contours/{CORNER}/{DLXTP}/D_rise__GATE.csv": 30},
                "cell_sources": {DLXTP: {"grid_source": "kit", "max_step_ns": 0.05},
                                 DFXTP: {"grid_source": "kit", "max_step_ns": 0.05}}}
    run = {"corner": CORNER, "view": "extracted", "cells": [DFXTP], "grid_source": "refinement",
           "max_step_ns": 0.05, "tables": {DFXTP: "new flop"}, "failures": [],
           "contours": {f"build/contours/{CORNER}/{DFXTP}/D_fall__CLK.csv": 12}, "stats": {"transients": 3}}
    result = results_module.merged(previous, run)
    assert result["cells"] == [DFXTP, DLXTP]
    assert result["tables"] == {DFXTP: "new flop", DLXTP: "latch"}
    assert result["failures"] == [FAILED]
    assert result["contours"] == {f"build/contours/{CORNER}/{DLXTP}/D_rise__GATE.csv": 30,
                                  f"build/contours/{CORNER}/{DFXTP}/D_fall__CLK.csv": 12}
    assert result["cell_sources"] == {DFXTP: {"grid_source": "refinement", "max_step_ns": 0.05},
                                      DLXTP: {"grid_source": "kit", "max_step_ns": 0.05}}
    assert (result["grid_source"], result["max_step_ns"]) == ("mixed", 0.05)
    assert result["stats"] == {"transients": 3}


@pytest.mark.parametrize("text, message", [
    ('{"cells": ["a"], "tables": {', "cannot be read"),
    ("", "cannot be read"),
    ("[]", "not a results file"),
    ('{"tables": {}}', "no cells"),
    ('{"cells": "sky130_fd_sc_hd__dfxtp_4", "tables": {}}', "cells must be"),
    ('{"cells": [], "tables": {}, "failures": [{"reason": "x"}]}', "names no item"),
    ('{"cells": [], "tables": {}, "view": "plain"}', "view 'plain'"),
    ('{"cells": [], "tables": {}, "corner": "ss_100C_1v60"}', "corner 'ss_100C_1v60'"),
    ('{"cells": ["a"], "tables": {}, "cell_sources": {"a": "kit"}}', "cell_sources of a"),
])
def test_a_results_file_that_cannot_be_read_stops_the_run_before_it_starts(corner, text, message):
    root, runs, _ = corner
    path = results_file(root)
    path.write_text(text)
    with pytest.raises(results_module.ResultsError, match=message) as raised:
        characterise.characterise(parsed_corner(), [DFXTP], root=root)
    assert str(path) in str(raised.value)
    assert runs == []
    assert path.read_text() == text
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write_corner(parsed_corner(), root=root, pending_rows=[])


# the liberty command names the cells it wrote

def test_liberty_prints_the_cells_it_writes(monkeypatch, capsys):
    path = libread.output_path(CORNER)
    monkeypatch.setattr(liberty, "write_corner", lambda corner, view: (path, CELLS, []))
    assert cli.main(["liberty"]) == 0
    assert "with 5 cells: dfxtp_4, dfrtp_2, sdfxtp_1, edfxtp_1, dlxtp_1" in capsys.readouterr().out


def test_characterise_names_the_cells_it_kept(monkeypatch, capsys):
    data = {"stats": {"transients": 0, "hits": 0, "wall_seconds": 0.0}, "failures": [], "contours": {},
            "cells": [DFXTP], "kept": [DFRTP, DLXTP]}
    monkeypatch.setattr(characterise, "characterise",
                        lambda *args, **kwargs: (data, results_module.results_path(CORNER, "extracted")))
    assert cli.main(["characterise", "dfxtp_4", "--jobs", "1"]) == 0
    assert "kept the results of dfrtp_2, dlxtp_1 from earlier runs" in capsys.readouterr().out
