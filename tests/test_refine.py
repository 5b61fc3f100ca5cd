import json
import re
from pathlib import Path

import pytest

from kit_files import parsed_corner
from vicorner import libread, refine
from vicorner import grids as grids_module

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


# grid files given to characterise --grid

DELAY_LABEL = "sky130_fd_sc_hd__dfxtp_4/Q/CLK/rising_edge/cell_rise"


def grid_file(tmp_path, grids):
    """A grid file in the form refine writes."""
    path = tmp_path / "tt_025C_1v80.json"
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "grids": grids, "rounds": []}, indent=1))
    return path


def test_a_grid_file_is_read_as_refine_wrote_it(tmp_path):
    path = grid_file(tmp_path, {LABEL: [[0.01, 0.255, 0.5], [0.01, 1]], DELAY_LABEL: [[0.01, 1.5], [0.0005, 0.02]]})
    assert grids_module.read_override(path) == {KEY: ([0.01, 0.255, 0.5], [0.01, 1.0]),
                                          tuple(DELAY_LABEL.split("/")): ([0.01, 1.5], [0.0005, 0.02])}
    assert grids_module.read_override(grid_file(tmp_path, {})) == {}


@pytest.mark.parametrize("index_1, index_2, message", [
    (["fast", 0.5], [0.01, 1.5], "index_1 holds 'fast', not a finite positive number"),
    ([0.01, 0.5], [0.01, "1.5"], "index_2 holds '1.5', not a finite positive number"),
    ([0, 0.5], [0.01, 1.5], "index_1 holds 0, not a finite positive number"),
    ([0.01, 0.5], [-0.01, 1.5], "index_2 holds -0.01, not a finite positive number"),
    ([0.01, True], [0.01, 1.5], "index_1 holds True"),
    ([0.01, None], [0.01, 1.5], "index_1 holds None"),
    ([0.01, 0.5], [0.01, float("inf")], "index_2 holds inf"),
    ([float("nan"), 0.5], [0.01, 1.5], "index_1 holds nan"),
    ([0.01, 0.5, 0.5], [0.01, 1.5], r"index_1 does not increase: \[0.01, 0.5, 0.5\]"),
    ([0.01, 0.5], [1.5, 0.01], "index_2 does not increase"),
    ([], [0.01, 1.5], "index_1 must be a list of index values"),
    ([0.01, 0.5], 1.5, "index_2 must be a list of index values"),
])
def test_a_bad_index_value_is_named_with_the_file_and_the_table(tmp_path, index_1, index_2, message):
    path = grid_file(tmp_path, {LABEL: [index_1, index_2]})
    with pytest.raises(grids_module.GridError, match=re.escape(f"{path}: {LABEL} ") + message):
        grids_module.read_override(path)


def test_index_values_just_inside_the_limits_are_read(tmp_path):
    path = grid_file(tmp_path, {LABEL: [[1e-9, 1e-9 * 1.000001], [1, 2]]})
    assert grids_module.read_override(path)[KEY] == ([1e-9, 1e-9 * 1.000001], [1.0, 2.0])


@pytest.mark.parametrize("grids, message", [
    ({"sky130_fd_sc_hd__dfxtp_4/D/CLK/rise_constraint": [[0.01], [0.01]]}, "is not cell/pin/related_pin"),
    ({LABEL + "/extra": [[0.01], [0.01]]}, "is not cell/pin/related_pin"),
    ({LABEL.replace("/D/", "//"): [[0.01], [0.01]]}, "is not cell/pin/related_pin"),
    ({LABEL.replace("/D/", "/ D/"): [[0.01], [0.01]]}, "is not cell/pin/related_pin"),
    ({LABEL.replace("rise_constraint", "rise_constrain"): [[0.01], [0.01]]}, "'rise_constrain' is none of"),
    ({LABEL.replace("setup_rising", "rising_edge"): [[0.01], [0.01]]}, "'rising_edge' is no constraint timing type"),
    ({LABEL: [[0.01]]}, r"must be \[index_1, index_2\]"),
    ({LABEL: {"index_1": [0.01], "index_2": [0.01]}}, r"must be \[index_1, index_2\]"),
    ([[0.01], [0.01]], "grids must be an object"),
    (None, "grids must be an object"),
])
def test_a_garbled_grid_entry_is_named_with_the_file(tmp_path, grids, message):
    path = grid_file(tmp_path, grids)
    with pytest.raises(grids_module.GridError, match=re.escape(f"{path}: ") + ".*" + message):
        grids_module.read_override(path)


@pytest.mark.parametrize("text", ['{"grids": {"a/b/c/d/e": [[0.01]', "", "[]", '{"corner": "tt_025C_1v80"}'])
def test_a_garbled_grid_file_is_named(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(grids_module.GridError, match=re.escape(str(path))):
        grids_module.read_override(path)


def test_a_missing_grid_file_is_named(tmp_path):
    with pytest.raises(grids_module.GridError, match=re.escape(f"no grid file {tmp_path / 'none.json'}")):
        grids_module.read_override(tmp_path / "none.json")


def test_characterise_stops_on_a_bad_grid_file_before_any_run(tmp_path, monkeypatch, capsys):
    from vicorner import characterise, cli
    started = []
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: started.append(args))
    path = grid_file(tmp_path, {LABEL: [["fast", 0.5], [0.01, 1.5]]})
    assert cli.main(["characterise", "dfxtp_4", "--grid", str(path)]) == 1
    assert started == []
    assert capsys.readouterr().err.splitlines() == [
        f"vicorner: error: {path}: {LABEL} index_1 holds 'fast', not a finite positive number"]


def test_start_grids_take_every_table_of_the_named_cells():
    path = Path(__file__).resolve().parent.parent / "liberty" / "vicorner__tt_025C_1v80.lib"
    names = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1"]
    found = refine.start_grids(path, names)
    written = libread.read_tables(path, None, None)
    assert {key[0] for key in found} == set(names)
    assert {key[4] for key in found} == set(grids_module.GRID_TABLES)
    for key, (index_1, index_2) in found.items():
        assert index_1 == list(written[key].index_1) and index_2 == list(written[key].index_2)


def test_start_grids_name_a_cell_the_library_lacks():
    path = Path(__file__).resolve().parent.parent / "liberty" / "vicorner__tt_025C_1v80.lib"
    with pytest.raises(refine.RefineError, match="no tables of sky130_fd_sc_hd__nokit_1"):
        refine.start_grids(path, ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__nokit_1"])


def test_start_grids_from_a_missing_or_garbled_library(tmp_path):
    with pytest.raises(libread.LibertyError, match="no Liberty"):
        refine.start_grids(tmp_path / "none.lib", ["sky130_fd_sc_hd__dfxtp_4"])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") {')
    with pytest.raises(libread.LibertyError):
        refine.start_grids(garbled, ["sky130_fd_sc_hd__dfxtp_4"])


# start index values

STEPS = "0.01,0.32125,0.6325,1.255,2.5,3.75,5"


def test_start_index_values_are_parsed():
    assert refine.parse_index(STEPS) == [0.01, 0.32125, 0.6325, 1.255, 2.5, 3.75, 5.0]


@pytest.mark.parametrize("text, message", [
    ("0.01,fast,5", "not a comma-separated list"),
    ("0.01", "two or more"),
    ("0,1.5", "two or more finite positive"),
    ("0.01,nan,1.5", "two or more finite positive"),
    ("0.01,1.5,1.5", "does not increase"),
    ("0.01,1.5,1.0", "does not increase"),
    ("", "not a comma-separated list"),
])
def test_bad_start_index_values_are_named(text, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.parse_index(text)


def test_start_index_values_go_on_both_axes_of_every_constraint_table():
    names = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1"]
    values = refine.parse_index(STEPS)
    found = refine.index_start(parsed_corner("ss_100C_1v60"), names, values)
    # setup and hold of both captured values: four tables an arc
    assert sorted(found) == sorted([
        *[("sky130_fd_sc_hd__dfxtp_4", "D", "CLK", f"{test}_rising", table)
          for test in ("setup", "hold") for table in ("rise_constraint", "fall_constraint")],
        *[("sky130_fd_sc_hd__dlxtp_1", "D", "GATE", f"{test}_falling", table)
          for test in ("setup", "hold") for table in ("rise_constraint", "fall_constraint")]])
    assert all(value == (values, values) for value in found.values())


@pytest.mark.parametrize("text", ["0.011,2.5,5", "0.01,2.5,4.99", "0.01,1.5"])
def test_start_index_values_must_span_the_kit_grid(text):
    with pytest.raises(refine.RefineError, match="runs 0.01 to 5 ns"):
        refine.index_start(parsed_corner("ss_100C_1v60"), ["sky130_fd_sc_hd__dfxtp_4"], refine.parse_index(text))


def test_start_library_and_start_index_exclude_each_other():
    with pytest.raises(refine.RefineError, match="not both"):
        refine.refine(parsed_corner("ss_100C_1v60"), ["sky130_fd_sc_hd__dfxtp_4"], 1, start="x.lib",
                      start_index=[0.01, 5.0])


# probes decided at the ends of their margin

LATTICE_NS = 0.00025


@pytest.mark.parametrize("want", [0.1, -0.05, 0.04, 0.0011, 1.2])
def test_the_two_runs_bracket_exactly_the_lattice_values_inside_the_margin(want):
    high, below = refine.end_runs(want)
    for step in range(round((want - 0.1) / LATTICE_NS), round((want + 0.1) / LATTICE_NS)):
        value = round(step * LATTICE_NS, 9)
        inside = abs(want - value) <= refine.margin(value) + 1e-12
        assert inside is (below < value <= high + 1e-12), value


def test_the_margin_is_nine_tenths_of_five_percent_or_two_ps():
    # 0.1045 = 0.1 / 0.955 rounded down to the lattice, 0.09575 = 0.1 / 1.045 rounded up, then a step below
    assert refine.end_runs(0.1) == (0.1045, 0.0955)
    # 2 ps floor below 0.04 ns: 0.0382 rounds up to 0.03825; above it 0.04 / 0.955 = 0.041885
    assert refine.end_runs(0.04) == (0.04175, 0.038)


class Outcome:
    def __init__(self, values, errors=None):
        self.values = values
        self.errors = errors or [None] * len(values)


class Row:
    slew = 0.255
    columns = (0.5,)
    name = "probe row"


@pytest.mark.parametrize("verdicts, missed", [([True, False], False), ([False, False], True),
                                              ([True, True], True), ([False, True], True)])
def test_a_probe_decided_at_its_ends(verdicts, missed):
    found = {"verdicts": verdicts}
    assert refine.probe_result(Row, 0, Outcome([found]), 0.1) == (missed, None)


def test_a_probe_without_verdicts_stops_the_refinement():
    with pytest.raises(refine.RefineError, match="at 0.5 ns has no value: setup 104.50 ps: no convergence"):
        refine.probe_result(Row, 0, Outcome([None], ["setup 104.50 ps: no convergence"]), 0.1)


def test_a_miss_at_the_ends_is_listed_by_the_margin_it_exceeds():
    entry = {"table": LABEL, "interpolated_ns": 0.1, "direct_ns": None, "miss": True}
    assert refine.miss_ps(entry) == pytest.approx(4.5)
    history = [{"round": 1, "log": [entry], "capped": {}},
               {"round": 2, "note": "stopped after 1 rounds with points still missing"}]
    assert refine.still_missing(history) == {LABEL: pytest.approx(4.5)}


def test_probe_rows_become_runs_at_the_ends():
    row = refine.characterise.Item("probes", "sky130_fd_sc_hd__dfxtp_4", 0.0005, 0.1, (), "D", "CLK", "rise",
                                   test="setup", level=1, slew=0.255, columns=(0.5, 1.0), seeds=(0.1, 0.04))
    (item,) = refine.at_ends([(row, [])])
    assert item.kind == "ends" and item.seeds == () and item.test == "setup"
    assert item.fixed == (("setup", None, 0.5, (0.1045, 0.0955), 0.1, pytest.approx(0.0045)),
                          ("setup", None, 1.0, (0.04175, 0.038), 0.04, pytest.approx(0.0018)))


def test_an_unknown_probe_mode_is_refused():
    with pytest.raises(refine.RefineError, match="probes is one of ends, bisect, not 'nokind'"):
        refine.refine(parsed_corner("ss_100C_1v60"), ["sky130_fd_sc_hd__dfxtp_4"], 1, probes="nokind")


@pytest.mark.parametrize("offset_steps", [-20, -19, -18, -1, 0, 1, 17, 18, 19])
def test_the_ends_give_the_bisection_verdict(monkeypatch, offset_steps):
    from vicorner import characterise, constraint

    # a cell whose least passing setup is known, one side state
    want = 0.1
    boundary = round(want + offset_steps * LATTICE_NS, 9)
    monkeypatch.setattr(constraint, "passes", lambda *args, **kwargs: args[7] >= boundary - 1e-12)
    monkeypatch.setattr(constraint, "reference", lambda *args, **kwargs: 0.3)
    monkeypatch.setattr(characterise, "arc_of", lambda cell, item: None)
    cell = type("FakeCell", (), {"side_states": lambda self, arc: [()]})()
    bench = type("FakeBench", (), {"transients": 0, "hits": 0, "loads": 0, "load_seconds": 0.0, "written": ()})()
    row = characterise.Item("probes", "c", 0.0005, 0.1, (), "D", "CLK", "rise", test="setup", level=1, slew=0.255,
                            columns=(0.5,), seeds=(want,))
    (item,) = refine.at_ends([(row, [])])
    outcome = characterise.Outcome(item)
    characterise.measure_ends(bench, cell, item, constraint.Setting(0.05, 0.1), outcome)
    missed, _ = refine.probe_result(item, 0, outcome, want)
    assert missed is (abs(want - boundary) > refine.margin(boundary) + 1e-12)
    assert refine.probe_result(row, 0, Outcome([boundary]), want) == (missed, boundary)


def test_a_grid_file_starts_a_refinement(tmp_path):
    path = grid_file(tmp_path, {LABEL: [[0.01, 0.5, 5.0], [0.01, 5.0]]})
    assert refine.start_grids(path, [KEY[0]]) == {KEY: ([0.01, 0.5, 5.0], [0.01, 5.0])}
    with pytest.raises(refine.RefineError, match="has no tables of sky130_fd_sc_hd__nokit_1"):
        refine.start_grids(path, [KEY[0], "sky130_fd_sc_hd__nokit_1"])


def results_of(root, corner, tables):
    path = root / "build" / "results" / f"{corner}.extracted.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"corner": corner, "cells": ["sky130_fd_sc_hd__dfxtp_4"], "tables": tables,
                                "failures": [], "contours": {}, "cell_sources": {}}))
    return path


def constraint_table(index_1, index_2):
    rows = {f"{clock:g}": {"index_2": index_2, "values": [0.1] * len(index_2)} for clock in index_1}
    return {"sky130_fd_sc_hd__dfxtp_4": {"constraints": {"D|CLK|rise|setup|1": {"rows": rows}}}}


def test_a_grid_file_holds_the_index_values_of_the_last_characterisation(tmp_path):
    results_of(tmp_path, "ss_100C_1v60", constraint_table([0.01, 0.32125, 5.0], [0.01, 2.5, 5.0]))
    path = tmp_path / "round.json"
    refine.write_grid(parsed_corner("ss_100C_1v60"), path, tmp_path, "after round 1")
    assert grids_module.read_override(path) == {KEY: ([0.01, 0.32125, 5.0], [0.01, 2.5, 5.0])}
    assert json.loads(path.read_text())["note"] == "after round 1"


def test_a_grid_file_needs_results_of_its_corner(tmp_path):
    with pytest.raises(refine.RefineError, match="no results of ss_100C_1v60"):
        refine.write_grid(parsed_corner("ss_100C_1v60"), tmp_path / "round.json", tmp_path)
    results_of(tmp_path, "ss_125C_1v60", constraint_table([0.01, 5.0], [0.01, 5.0]))
    (tmp_path / "build" / "results" / "ss_125C_1v60.extracted.json").rename(
        tmp_path / "build" / "results" / "ss_100C_1v60.extracted.json")
    with pytest.raises(refine.results.ResultsError, match="holds the corner 'ss_125C_1v60'"):
        refine.write_grid(parsed_corner("ss_100C_1v60"), tmp_path / "round.json", tmp_path)
    assert not (tmp_path / "round.json").exists()
