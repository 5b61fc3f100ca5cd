import dataclasses
import itertools
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kit_files import DFXTP, parsed_corner
from vicorner import bisection, cells, characterise, cli, constraint
from vicorner.statistics import hsmc, mismatch, points, search

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "mismatch"
KIT_FILES = ("global.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch.spice")
CELL = "test_cell"
TARGET = hsmc.Target(DFXTP, parsed_corner(), "setup", "D", "rise", 0.5, 0.5)


def table_of():
    lines = itertools.chain.from_iterable(mismatch.read_lines(FIXTURES / name) for name in KIT_FILES)
    return mismatch.evaluate([CELL], parsed_corner(), [CASES / "cell.spice"], lines)[0]


def template():
    return characterise.Item("constraint", DFXTP, 0.0005, 0.1, (), "D", "CLK", "rise")


# the work items

def test_a_point_is_one_probes_item_of_the_target_seeded_at_its_prediction():
    point = points.points(table_of(), 3, 1)[0]
    item = hsmc.probe_item(template(), TARGET, 212.25, point)
    assert (item.kind, item.test, item.level, item.slew, item.columns, item.seeds) == \
        ("probes", "setup", 1, 0.5, (0.5,), (0.21225,))
    assert item.point == point and item.name.endswith("at seed 3 point 0")
    falling = hsmc.probe_item(template(), dataclasses.replace(TARGET, edge="fall", test="hold"), 0.0, None)
    assert (falling.level, falling.test, falling.point) == (0, "hold", None)


def test_an_outcome_gives_its_value_on_the_lattice_or_its_error():
    item = template()
    assert hsmc.value_of(characterise.Outcome(item, values=[0.11375], errors=[None])) == (113.75, None)
    assert hsmc.value_of(characterise.Outcome(item, values=[None], errors=["no side pins: bisection not bracketed"])) \
        == (None, "no side pins: bisection not bracketed")
    assert hsmc.value_of(characterise.Outcome(item)) == (None, "no result")


def test_a_point_whose_bisection_is_not_bracketed_comes_back_as_that_columns_error(monkeypatch):
    cell = cells.load(DFXTP)

    def independent(*args, **kwargs):
        raise bisection.NotBracketed()

    monkeypatch.setattr(constraint, "independent", independent)
    item = hsmc.probe_item(template(), TARGET, 150.0, points.points(table_of(), 3, 1)[0])
    outcome = characterise.Outcome(item)
    characterise.measure_probes(None, cell, item, constraint.Setting(0.05, 0.1), outcome)
    assert outcome.values == [None] and outcome.errors == ["no side pins: bisection not bracketed"]
    assert hsmc.value_of(outcome) == (None, "no side pins: bisection not bracketed")


@pytest.mark.parametrize("values", [dict(test="sideways"), dict(edge="up"), dict(clock_slew=0.0),
                                    dict(data_slew=float("nan"))])
def test_a_target_that_cannot_be_run_is_refused(values):
    with pytest.raises(hsmc.HsmcError):
        dataclasses.replace(TARGET, **values)


# the search through stand-in workers

def stand_in(monkeypatch, table, failing=(), nominal=99.25):
    """hsmc.run_search with every bisection answered from z by a linear setup, the failing indices not bracketed."""
    monkeypatch.setattr(hsmc, "prepare", lambda target, root: (CASES / "cell.spice", table, template()))
    monkeypatch.setattr(characterise, "preflight", lambda job, names: None)
    calls = []

    def run(items, job, jobs=1, progress=None, pool=None):
        calls.append(items)
        outcomes = []
        for item in items:
            if item.point is None:
                value, error = nominal / 1e3, None
            elif item.point.index in failing:
                value, error = None, "no side pins: bisection not bracketed"
            else:
                value, error = (100.0 + 30.0 * item.point.z[0] - 10.0 * item.point.z[1]) / 1e3, None
            outcome = characterise.Outcome(item, values=[value], errors=[error], transients=9)
            progress(outcome)
            outcomes.append(outcome)
        return outcomes

    monkeypatch.setattr(characterise, "run", run)
    monkeypatch.setattr(characterise, "pool", lambda job, jobs: PoolStandIn())
    return calls


class PoolStandIn:
    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def small_plan():
    return search.Plan(population=2000, seed=7, start=20, audit=10, batch=10, budget=60)


def test_the_nominal_bisection_seeds_the_start_and_audit_and_the_model_each_batch(monkeypatch, tmp_path):
    table = table_of()
    calls = stand_in(monkeypatch, table)
    found = hsmc.run_search(TARGET, small_plan(), 2, tmp_path)
    assert found.result.passed and found.nominal_ps == 99.25
    assert [item.point for item in calls[0]] == [None] and calls[0][0].seeds == (0.0,)
    assert len(calls[1]) == 30 and {item.seeds for item in calls[1]} == {(0.09925,)}
    # a later batch is seeded at the model's prediction, point by point
    z = points.draw(table.rows, 7, 2000)
    for item in calls[2]:
        assert item.seeds[0] * 1e3 == pytest.approx(100.0 + 30.0 * z[item.point.index, 0] - 10.0 * z[item.point.index, 1],
                                                    abs=0.5)
        assert item.point.z == tuple(z[item.point.index]) and item.point.seed == 7
    assert found.transients == 9 * found.result.simulated + 9


def test_a_failed_point_is_reported_by_its_index_and_fails_the_command(monkeypatch, tmp_path, capsys):
    table = table_of()
    z = points.draw(table.rows, 7, 2000)
    worst = int(np.argmax(30.0 * z[:, 0] - 10.0 * z[:, 1]))
    stand_in(monkeypatch, table, failing={worst})
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    status = cli.main(["hsmc", "dfxtp_4", "--pin", "D", "--edge", "rise", "--population", "2000", "--seed", "7",
                       "--start", "20", "--audit", "10", "--batch", "10", "--budget", "60", "--jobs", "1"])
    out = capsys.readouterr().out
    assert status == 1
    assert f"bisection not bracketed: 1 of " in out and f"point {worst} (no side pins" in out
    assert "hsmc: FAIL (bisection not bracketed)" in out
    # no corner file is written for a search that failed
    assert not (tmp_path / "corners").exists()
    report = next((tmp_path / "build" / "reports").glob("hsmc_*.md")).read_text()
    assert "## Failures" in report and f"point {worst}" in report


def test_a_search_that_converges_writes_its_report_points_and_corner_file(monkeypatch, tmp_path, capsys):
    table = table_of()
    stand_in(monkeypatch, table)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(hsmc, "write_stat", lambda found, folder, root: written_stat(found, folder, root))
    status = cli.main(["hsmc", "dfxtp_4", "--pin", "D", "--edge", "rise", "--population", "2000", "--seed", "7",
                       "--start", "20", "--audit", "10", "--batch", "10", "--budget", "60", "--jobs", "1",
                       "--csv", str(tmp_path / "points.csv"), "--markdown", str(tmp_path / "report.md")])
    out = capsys.readouterr().out
    assert status == 0 and "hsmc: CONVERGED" in out and "budget exhausted" not in out
    simulated = hsmc.read_csv(tmp_path / "points.csv")
    assert len(simulated.rows) == int(out.split("simulated ")[1].split()[0])
    assert [batch for _, _, batch in simulated.rows[:30]] == [0] * 20 + [1] * 10
    assert (simulated.target, simulated.population, simulated.seed, simulated.load_pf, simulated.nominal_ps) == \
        (TARGET, 2000, 7, 0.0005, 99.25)
    assert "index,setup_ps,batch" in (tmp_path / "points.csv").read_text().splitlines()
    text = (tmp_path / "report.md").read_text()
    for heading in ("## Batches", "## Shifts of the 3rd worst point", "## Simulated setups", "## Audit residuals"):
        assert heading in text
    assert "exact binomial" in text and "| 95% interval (ranks 7 and 1) |" in text
    record, = (tmp_path / "corners" / "stat").iterdir()
    assert record.name == "dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point"
    assert (tmp_path / "build" / "stat" / "dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.spice").is_file()


# the CSV of the simulated points

def search_csv(monkeypatch, tmp_path):
    table = table_of()
    stand_in(monkeypatch, table)
    found = hsmc.run_search(TARGET, small_plan(), 1, tmp_path)
    return found, hsmc.write_csv(found, tmp_path / "points.csv", tmp_path)


def test_the_csv_names_its_search_and_reads_back(monkeypatch, tmp_path):
    found, path = search_csv(monkeypatch, tmp_path)
    lines = path.read_text().splitlines()
    for line in ("# cell: sky130_fd_sc_hd__dfxtp_4", "# arc: D rise setup", "# clock_slew_ns: 0.5",
                 "# data_slew_ns: 0.5", "# population: 2000", "# seed: 7", f"# count: {found.result.simulated}",
                 "# nominal_ps: 99.25", "# commit: unknown (not a git checkout)"):
        assert line in lines
    simulated = hsmc.read_csv(path)
    assert [(index, batch) for index, _, batch in simulated.rows] == found.result.order
    assert simulated.values == {index: round(value, 2) for index, value in found.result.values.items()}


def garbled_csv(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def second_row(path):
    return path.read_text().splitlines()[15]


@pytest.mark.parametrize("change, message", [
    (lambda path: garbled_csv(path, "# seed: 7\n", ""), ": the header has no 'seed'"),
    (lambda path: garbled_csv(path, "# seed: 7\n", "# seed: 7\n# seed: 8\n"), ": 'seed' is given twice"),
    (lambda path: garbled_csv(path, "# population: 2000", "# population: many"),
     ": population 'many' is not a whole number"),
    (lambda path: garbled_csv(path, "# arc: D rise setup", "# arc: D rise"), ": arc 'D rise' is not 'PIN EDGE TEST'"),
    (lambda path: garbled_csv(path, "# clock_slew_ns: 0.5", "# clock_slew_ns: 0.0"), ": the clock slew must be"),
    (lambda path: garbled_csv(path, "index,setup_ps,batch", "index,hold_ps,batch"), ":14: the column row is"),
    (lambda path: garbled_csv(path, second_row(path), second_row(path) + ",0"), ":16: .* is not 'index,value,batch'"),
    (lambda path: garbled_csv(path, second_row(path), "2000" + second_row(path)[second_row(path).index(","):]),
     ":16: index '2000' is not a point of the population of 2,000"),
    (lambda path: garbled_csv(path, second_row(path), path.read_text().splitlines()[14]),
     ":16: point .* is given twice"),
    (lambda path: garbled_csv(path, second_row(path), second_row(path).rsplit(",", 1)[0] + ",first"),
     ":16: batch 'first' is not a whole number"),
    (lambda path: garbled_csv(path, second_row(path), second_row(path).replace(".", "", 1)),
     ":16: the setup of point .* is not written with 2 decimals"),
    (lambda path: path.write_text(path.read_text()[:-4]), r":\d+: the last line has no newline, so the file is cut"),
    (lambda path: path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:-3])),
     ": .* points the header gives, so the file is cut short"),
    (lambda path: path.unlink(), ": no such search CSV"),
])
def test_a_garbled_or_cut_csv_is_refused_naming_the_file(monkeypatch, tmp_path, change, message):
    _, path = search_csv(monkeypatch, tmp_path)
    change(path)
    with pytest.raises(hsmc.HsmcError, match=f"points.csv{message}"):
        hsmc.read_csv(path)


def written_stat(found, folder, root):
    """The record of a search of the test cell, and its corner file cut from the fixture kit."""
    index, _ = found.result.tail
    record = hsmc.stat_path(found.target, found.plan.sigmas, folder)
    point = dataclasses.replace(found.point(index), cell=CELL)
    points.write_record(point, record, hsmc.notes(found))
    return points.expand(record, table_of(), CASES / "cell.spice", points.expanded_path(record, root), kit_lines())


def kit_lines():
    return itertools.chain.from_iterable(mismatch.read_lines(FIXTURES / name) for name in KIT_FILES)


@pytest.mark.parametrize("option, message", [(["--seed", "-1"], "a seed must be a whole number"),
                                             (["--population", "700"], "no tail rank"),
                                             (["--budget", "-5"], "the budget must be a whole number")])
def test_a_garbled_seed_or_plan_stops_the_command(option, message, capsys):
    status = cli.main(["hsmc", "dfxtp_4", "--pin", "D", "--edge", "rise", *option])
    assert status == 1 and message in capsys.readouterr().err


def test_a_seed_that_is_not_a_number_stops_the_command(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["hsmc", "dfxtp_4", "--pin", "D", "--edge", "rise", "--seed", "seven"])
    assert stopped.value.code == 2 and "invalid int value: 'seven'" in capsys.readouterr().err


# the record's search notes

def stat_file(tmp_path, notes):
    point = points.points(table_of(), 7, 1, first=4)[0]
    return points.write_record(point, tmp_path / "case__tt_025C_1v80__3sigma.point", notes)


NOTES = ["arc: D rise setup", "clock_slew_ns: 0.5", "data_slew_ns: 0.5", "population: 2000", "rank: 3",
         "value_ps: 212.25", "interval_ps: 202.5 249.0"]


def test_the_search_notes_read_back(tmp_path):
    stat, noted = hsmc.read_search(stat_file(tmp_path, NOTES))
    assert (stat.cell, stat.seed, stat.index) == (CELL, 7, 4)
    assert noted == hsmc.Search("D", "rise", "setup", 0.5, 0.5, 2000, 3, 212.25, (202.5, 249.0))


@pytest.mark.parametrize("position, replaced, message", [
    (5, None, "the header has no 'value_ps'"),
    (5, "value_ps: twelve", "a search note cannot be read"),
    (6, "interval_ps: 202.5", "not a finite number"),
    (0, "arc: D rise", "a search note cannot be read"),
    (0, "arc: D up setup", "the data edge must be rise or fall"),
    (1, "clock_slew_ns: -0.5", "the clock slew must be a positive number"),
    (4, "value_ps: 1.0", "'value_ps' is given twice"),
])
def test_garbled_search_notes_are_refused(tmp_path, position, replaced, message):
    notes = list(NOTES)
    if replaced is None:
        del notes[position]
    else:
        notes[position] = replaced
    with pytest.raises(hsmc.HsmcError, match=message):
        hsmc.read_search(stat_file(tmp_path, notes))


def test_the_corner_files_of_a_corner_are_found_by_cell(tmp_path):
    folder = tmp_path / "corners" / "stat"
    folder.mkdir(parents=True)
    for name in ("dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point",
                 "dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.spice",
                 "dfxtp_4__D_rise_setup_0.5ns_0.5ns__ss_100C_1v60__3sigma.point",
                 "dlxtp_1__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point",
                 "dfxtp_4__tt_025C_1v80__seed3_point2.spice"):
        (folder / name).touch()
    found = hsmc.stat_files([DFXTP], parsed_corner(), tmp_path)
    assert [path.name for path in found] == ["dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point"]
    assert hsmc.stat_path(TARGET, 3.0, folder) == folder / found[0].name


# the planted fault, on analytic setups

def test_the_nearest_first_patch_exhausts_the_budget_of_the_small_case(tmp_path):
    patch = ROOT / "tests" / "faults" / "nearest_first.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "vicorner", copy / "vicorner", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    code = ("import numpy as np\n"
            "from vicorner.statistics import search\n"
            "plan = search.Plan(population=2000, seed=7, start=20, audit=10, batch=10, budget=60)\n"
            "z = search.population(38, plan.population, plan.seed)\n"
            "run = lambda indices, predicted: [(float(100 + 27.7 * z[i, 0] - 27.5 * z[i, 1]), None) for i in indices]\n"
            "result = search.search(z, run, plan)\n"
            "print([kind for kind, _ in result.failures], result.ordered)\n")
    done = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "['budget exhausted'] 60"


def test_the_fault_entry_runs_the_small_case_and_expects_budget_exhausted():
    config = tomllib.loads((ROOT / "signoff" / "vicorner.toml").read_text())
    fault = next(entry for entry in config["fault"] if entry["name"] == "nearest_first")
    assert fault["patch"] == "tests/faults/nearest_first.patch" and fault["says"] == "budget exhausted"
    words = fault["command"].split()
    assert words[:5] == ["python", "-m", "vicorner", "hsmc", "dfxtp_4"]
    assert cli_options(words) == SMALL_CASE


SMALL_CASE = {"--arc": "setup", "--pin": "D", "--edge": "rise", "--corner": "tt_025C_1v80", "--clock-slew": "0.5",
              "--data-slew": "0.5", "--population": "2000", "--seed": "7", "--start": "20", "--audit": "10",
              "--batch": "10", "--budget": "60", "--stat-folder": "build/stat"}


def cli_options(words):
    return dict(zip(words[5::2], words[6::2]))


# playback of a corner file against its search

def playback_case(monkeypatch, tmp_path, answer, seed=7):
    table = table_of()
    path = stat_file(tmp_path, NOTES)
    if seed != 7:
        text = path.read_text().replace("* seed: 7\n", f"* seed: {seed}\n")
        path.write_text(text)
    monkeypatch.setattr(hsmc, "prepare", lambda target, root: (CASES / "cell.spice", table, template()))
    monkeypatch.setattr(hsmc.workers, "run", lambda requests, start, work, jobs, keep, name: [
        keep({**answer, "written": [], "transients": 16, "hits": 0}) or {**answer, "transients": 16, "hits": 0}
        for _ in requests])
    return hsmc.playback([path], 1, tmp_path, kit_lines())


@pytest.mark.parametrize("value, passed", [(214.25, True), (210.25, True), (214.5, False), (210.0, False)])
def test_a_corner_file_plays_back_within_b_of_its_search_and_not_past_it(monkeypatch, tmp_path, value, passed):
    # the search reported 212.25 ps, and B is 2 ps
    result, = playback_case(monkeypatch, tmp_path, {"value_ps": value, "error": None, "runs": 15})
    assert result["passed"] == passed and result["error_ps"] == pytest.approx(value - 212.25)
    assert result["reason"] == ("" if passed else f"{value - 212.25:+.2f} ps from the reported 212.25 ps")


def test_a_corner_file_whose_bisection_fails_does_not_play_back(monkeypatch, tmp_path):
    result, = playback_case(monkeypatch, tmp_path, {"value_ps": None, "error": "bisection not bracketed", "runs": 0})
    assert not result["passed"] and result["reason"] == "bisection not bracketed"


def test_a_corner_file_whose_z_is_not_its_seeds_point_is_refused(monkeypatch, tmp_path):
    with pytest.raises(hsmc.HsmcError, match="z is not point 4 of seed 8 of its cell"):
        playback_case(monkeypatch, tmp_path, {"value_ps": 212.25, "error": None, "runs": 15}, seed=8)
