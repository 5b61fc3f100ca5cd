import itertools
import re
import shutil
from pathlib import Path

import pytest

from kit_files import DFXTP, parsed_corner
from vicorner import characterise, cli
from vicorner.statistics import hsmc, mismatch, montecarlo, points, quantile

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "mismatch"
KIT_FILES = ("global.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch.spice")
TARGET = hsmc.Target(DFXTP, parsed_corner(), "setup", "D", "rise", 0.5, 0.5)
RECORD = CASES / "statistics" / "dfxtp_4__D_rise_setup_0.5ns_0.5ns__tt_025C_1v80__3sigma.point"
RESULT = "montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.csv"
SEARCH_CSV = "hsmc_dfxtp_4_D_rise_setup_tt_025C_1v80.csv"
# the stand-in's 200 setups give a truncation hull of 175.16 to 226.50 ps, and the record says 196.25 ps
LOW_PS, HIGH_PS = 175.1571423427374, 226.49667390442278


def table_of():
    lines = itertools.chain.from_iterable(mismatch.read_lines(FIXTURES / name) for name in KIT_FILES)
    return mismatch.evaluate(["test_cell"], parsed_corner(), [CASES / "mismatch" / "cell.spice"], lines)[0]


def template():
    return characterise.Item("constraint", DFXTP, 0.0005, 0.1, (), "D", "CLK", "rise")


def setup_at(z):
    return round((100.0 + 30.0 * z[0] - 10.0 * z[1]) / 0.25) * 0.25


class PoolStandIn:
    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def stand_in(monkeypatch, failing=(), nominal=99.25):
    """Every bisection answered from z by a linear setup, the failing indices not bracketed."""
    table = table_of()
    monkeypatch.setattr(hsmc, "prepare", lambda target, root: (CASES / "mismatch" / "cell.spice", table, template()))
    monkeypatch.setattr(characterise, "preflight", lambda job, names: None)
    calls = []

    def run(items, job, jobs=1, progress=None, pool=None):
        calls.append((items, job))
        outcomes = []
        for item in items:
            if item.point is None:
                value, error = nominal, None
            elif item.point.index in failing:
                value, error = None, "no side pins: bisection not bracketed"
            else:
                value, error = setup_at(item.point.z), None
            outcome = characterise.Outcome(item, values=[None if value is None else value / 1e3], errors=[error],
                                           transients=9)
            if progress:
                progress(outcome)
            outcomes.append(outcome)
        return outcomes

    monkeypatch.setattr(characterise, "run", run)
    monkeypatch.setattr(characterise, "pool", lambda job, jobs: PoolStandIn())
    return table, calls


def committed(root, count=200, seed=7, population=2000):
    """A finished Monte Carlo result of the stand-in under root/runs."""
    table = table_of()
    found = montecarlo.Run(TARGET, population, seed, count, 0.0005, 99.25,
                           {index: setup_at(z) for index, z in enumerate(points.draw(table.rows, seed, count))})
    return montecarlo.write_result(found, Path(root) / "runs" / RESULT, root)


def with_record(root, **replaced):
    """The search record under root/corners/stat, and its search's CSV under root/runs."""
    folder = Path(root) / "corners" / "stat"
    folder.mkdir(parents=True, exist_ok=True)
    text = RECORD.read_text()
    for key, value in replaced.items():
        line = next(line for line in text.splitlines() if line.startswith(f"* {key}:"))
        text = text.replace(line, f"* {key}: {value}")
    (folder / RECORD.name).write_text(text)
    try:
        with_search(root, float(replaced.get("value_ps", 196.25)))
    except ValueError:
        with_search(root)
    return folder / RECORD.name


def with_search(root, value_ps=196.25, rows=None, **replaced):
    """A search CSV of the record's population whose 3rd worst setup is value_ps."""
    if rows is None:
        rows = [(11, value_ps + 5.0, 0), (5, value_ps + 1.25, 0), (9, None, 0), (17, value_ps, 1),
                (3, value_ps - 40.0, 1)]
    header = {"cell": DFXTP, "corner": "tt_025C_1v80", "arc": "D rise setup", "clock_slew_ns": "0.5",
              "data_slew_ns": "0.5", "load_pf": "0.0005", "population": "2000", "seed": "7", "count": len(rows),
              "nominal_ps": "99.25", "commit": "8bb96a0", "date": "2026-12-21 12:28", **replaced}
    lines = ["# Written by vicorner hsmc (vicorner/hsmc.py), for the tests of the statistics gate."]
    lines += [f"# {key}: {value}" for key, value in header.items()]
    lines.append("index,setup_ps,batch")
    lines += [f"{index},{'' if value is None else f'{value:.2f}'},{batch}" for index, value, batch in rows]
    path = Path(root) / "runs" / SEARCH_CSV
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# the run

def test_the_points_are_the_first_of_the_searchs_population():
    table = table_of()
    assert (points.draw(table.rows, 7, 200) == points.draw(table.rows, 7, 2000)[:200]).all()


def test_the_points_run_in_population_order_seeded_at_the_nominal_value(monkeypatch, tmp_path):
    table, calls = stand_in(monkeypatch)
    found = montecarlo.run(TARGET, 2000, 7, 200, 2, tmp_path)
    assert found.passed and found.nominal_ps == 99.25 and found.load_pf == 0.0005
    (nominal,), _ = calls[0]
    assert nominal.point is None and nominal.seeds == (0.0,)
    items, job = calls[1]
    z = points.draw(table.rows, 7, 200)
    assert [item.point.index for item in items] == list(range(200))
    assert all(item.point.seed == 7 and item.point.z == tuple(z[item.point.index]) for item in items)
    assert {item.seeds for item in items} == {(0.09925,)}
    assert job.cache == str(tmp_path.resolve() / "build" / "cache.sqlite")
    assert found.values == {index: setup_at(z[index]) for index in range(200)}
    assert found.transients == 9 * 201


@pytest.mark.parametrize("population, seed, count, message", [(150, 7, 200, "200 points do not fit"),
                                                              (2000, -1, 200, "a seed must be"),
                                                              (2000, 7, 2, "the count must be")])
def test_a_plan_that_cannot_run_is_refused(monkeypatch, tmp_path, population, seed, count, message):
    stand_in(monkeypatch)
    with pytest.raises((montecarlo.MonteCarloError, ValueError), match=message):
        montecarlo.run(TARGET, population, seed, count, 1, tmp_path)


def test_a_failed_point_is_named_fails_the_command_and_leaves_a_result_the_gate_refuses(monkeypatch, tmp_path,
                                                                                          capsys):
    stand_in(monkeypatch, failing={17})
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    status = cli.main(["montecarlo", "dfxtp_4", "--pin", "D", "--edge", "rise", "--population", "2000", "--seed",
                       "7", "--jobs", "1", "--csv", str(tmp_path / "runs" / RESULT)])
    out = capsys.readouterr().out
    assert status == 1
    assert "1 of 200 points have no value: point 17 (no side pins: bisection not bracketed)" in out
    assert "montecarlo: FAIL" in out
    assert "\n17,\n" in (tmp_path / "runs" / RESULT).read_text()
    with pytest.raises(montecarlo.MonteCarloError, match=f"{RESULT}:.*point 17 has no setup"):
        montecarlo.read_result(tmp_path / "runs" / RESULT)


def test_a_finished_run_writes_its_result_report_histogram_and_verdict(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    with_record(tmp_path)
    with_search(tmp_path, rows=[(5, 201.25, 0), (9, None, 0), (11, 150.0, 1)])
    status = cli.main(["montecarlo", "dfxtp_4", "--pin", "D", "--edge", "rise", "--population", "2000", "--seed",
                       "7", "--jobs", "1", "--csv", str(tmp_path / "runs" / RESULT),
                       "--markdown", str(tmp_path / "runs" / "report.md")])
    out = capsys.readouterr().out
    assert status == 0 and "montecarlo: FINISHED 200 points" in out
    assert (f"Cornish-Fisher Phi(3) quantile 198.86 ps (with the kurtosis term 197.85 ps), 95% truncation hull "
            f"interval {LOW_PS:.2f} to {HIGH_PS:.2f} ps") in out
    assert "gate: PASS, search 196.25 ps inside the Monte Carlo interval 175.16 to 226.50 ps" in out

    record = montecarlo.read_result(tmp_path / "runs" / RESULT)
    assert (record.target, record.population, record.seed, record.count, record.nominal_ps) == \
        (TARGET, 2000, 7, 200, 99.25)
    text = (tmp_path / "runs" / "report.md").read_text()
    for line in ("## Fit of the expansion", "| 90 | 138.30 | 140.55 | +2.25 |", "## Gate",
                 "| verdict | PASS: search 196.25 ps inside the Monte Carlo interval 175.16 to 226.50 ps |",
                 "| Monte Carlo 95% truncation hull interval | 175.16 to 226.50 ps |",
                 "| 95% truncation hull interval | 175.16 to 226.50 ps |",
                 "| second truncation, with the kurtosis term | 197.85 ps (mean + 3.248 sd) |",
                 "95% truncation hull interval, from the lowest to the highest end of the basic bootstrap intervals "
                 "at 99.5% of the first and second truncations",
                 "| interval width | 51.34 ps, 1.741 sd |", "| mean + 3 sd | 190.55 ps |", "## Setups",
                 "w = z + (z^2 - 1) g / 6 at z = 3",
                 "| total | 200 | 2 |", "PCG64 seed 2002"):
        assert line in text
    assert next((tmp_path / "build" / "reports").glob("montecarlo_*.png")).stat().st_size > 0


FROM_CSV = ["montecarlo", "dfxtp_4", "--pin", "D", "--edge", "rise", "--population", "2000", "--seed", "7", "--jobs",
            "1", "--from-csv", f"runs/{RESULT}"]


def test_a_report_from_a_committed_result_simulates_nothing(monkeypatch, tmp_path, capsys):
    _, calls = stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    path = committed(tmp_path)
    before = path.read_text()
    with_record(tmp_path)
    status = cli.main(FROM_CSV + ["--markdown", "runs/report.md"])
    out = capsys.readouterr().out
    assert status == 0 and calls == []
    assert f"read from runs/{RESULT}, simulated on commit unknown (not a git checkout)" in out
    assert f"95% truncation hull interval {LOW_PS:.2f} to {HIGH_PS:.2f} ps" in out
    assert "gate: PASS, search 196.25 ps inside the Monte Carlo interval 175.16 to 226.50 ps" in out
    assert out.rstrip().endswith(f"montecarlo: FINISHED 200 points read from runs/{RESULT}")

    # the result keeps its header and values, and no copy is written beside the report
    assert path.read_text() == before
    assert not list((tmp_path / "build" / "reports").glob("*.csv"))
    text = (tmp_path / "runs" / "report.md").read_text()
    assert (f"The values were read from `runs/{RESULT}`, written by the run of commit unknown (not a git checkout) "
            "on ") in text and "so nothing was simulated for this report" in text
    assert "| values | read from the result of commit unknown (not a git checkout) (" in text
    assert "transients, cached runs" not in text and f"--from-csv runs/{RESULT}`" in text
    assert "| 95% truncation hull interval | 175.16 to 226.50 ps |" in text


@pytest.mark.parametrize("changed, message", [
    (["--seed", "8"], "not the run asked for: seed 7 against 8"),
    (["--population", "3000"], "not the run asked for: population 2000 against 3000"),
    (["--count", "199"], "not the run asked for: count 200 against 199"),
    (["--clock-slew", "1.5"], "not the run asked for: clock slew 0.5 against 1.5"),
    (["--arc", "hold"], "not the run asked for: arc D rise setup against D rise hold"),
])
def test_a_committed_result_of_another_run_is_refused(monkeypatch, tmp_path, capsys, changed, message):
    _, calls = stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    committed(tmp_path)
    assert cli.main(FROM_CSV + changed) == 1
    error = capsys.readouterr().err
    assert f"runs/{RESULT}: {message}" in error and calls == []


@pytest.mark.parametrize("edit, message", [
    (lambda path: path.write_text(path.read_text()[:-400]), "so the file is cut short"),
    (lambda path: garbled(path, "\n5,", "\n5,x"), "is not a number"),
    (lambda path: path.unlink(), "no such Monte Carlo result"),
])
def test_a_garbled_or_missing_committed_result_is_refused(monkeypatch, tmp_path, capsys, edit, message):
    _, calls = stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    edit(committed(tmp_path))
    assert cli.main(FROM_CSV + ["--markdown", "runs/report.md"]) == 1
    assert message in capsys.readouterr().err and calls == []
    assert not (tmp_path / "runs" / "report.md").exists()


def test_reading_a_committed_result_and_writing_one_at_once_is_refused(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    committed(tmp_path)
    assert cli.main(FROM_CSV + ["--csv", f"runs/{RESULT}"]) == 1
    assert "--from-csv reads the values that --csv would write" in capsys.readouterr().err


def test_a_run_without_a_search_record_says_it_has_no_verdict(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    status = cli.main(["montecarlo", "dfxtp_4", "--pin", "D", "--edge", "rise", "--population", "2000", "--seed",
                       "7", "--jobs", "1"])
    out = capsys.readouterr().out
    assert status == 0 and "gate: no verdict: this run: no search record of dfxtp_4 D rise setup" in out
    report = next((tmp_path / "build" / "reports").glob("montecarlo_*.md")).read_text()
    assert "No verdict" in report and "No points of the search were read" in report


# the result file

def garbled(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("# seed: 7\n", "", "the header has no 'seed'"),
    ("# seed: 7\n", "# seed: 7\n# seed: 8\n", "'seed' is given twice"),
    ("# population: 2000", "# population: many", "population 'many' is not a whole number"),
    ("# nominal_ps: 99.25", "# nominal_ps: inf", "nominal_ps 'inf' is not a finite number"),
    ("# arc: D rise setup", "# arc: D rise", "arc 'D rise' is not 'PIN EDGE TEST'"),
    ("# arc: D rise setup", "# arc: D up setup", "the data edge must be rise or fall"),
    ("# count: 200", "# count: 2001", "2001 points do not fit a population of 2,000"),
    ("index,setup_ps", "index,hold_ps", "the column row is 'index,hold_ps', not 'index,setup_ps'"),
    ("\n5,", "\n4,", "point 4 is given twice or out of order"),
    ("\n5,", "\n6,", "point 6 follows point 4, so point 5 is missing"),
    ("\n5,", "\nfive,", "index 'five' is not a whole number"),
    ("\n5,", "\n5,1,", "is not 'index,value'"),
    ("\n5,", "\n5,x", "the setup of point 5, 'x[0-9.]*', is not a number"),
    ("\n5,", "\n5,nan#", "the setup of point 5, 'nan#"),
])
def test_a_garbled_result_is_refused_naming_the_file(tmp_path, old, new, message):
    path = garbled(committed(tmp_path), old, new)
    with pytest.raises(montecarlo.MonteCarloError, match=f"{RESULT}.*{message}"):
        montecarlo.read_result(path)


def test_a_truncated_result_is_refused_naming_the_file(tmp_path):
    path = committed(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(montecarlo.MonteCarloError, match=f"{RESULT}: 180 of the 200 points the header gives"):
        montecarlo.read_result(path)


def test_a_result_with_a_point_past_its_count_is_refused(tmp_path):
    path = committed(tmp_path)
    path.write_text(path.read_text() + "200,100.00\n")
    with pytest.raises(montecarlo.MonteCarloError, match="point 200 lies past the 200 points"):
        montecarlo.read_result(path)


def test_a_missing_result_is_refused_naming_the_file(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match=f"{RESULT}: no such Monte Carlo result"):
        montecarlo.read_result(tmp_path / RESULT)


def test_the_result_reads_back_what_was_written(tmp_path):
    record = montecarlo.read_result(committed(tmp_path))
    table = table_of()
    assert record.values == tuple(setup_at(z) for z in points.draw(table.rows, 7, 200))
    assert record.commit == "unknown (not a git checkout)" and record.load_pf == 0.0005


# replay of fixed points

@pytest.mark.parametrize("values, chosen", [
    ([5.0, 9.0, 1.0, 7.0], [0, 1, 2]),
    ([9.0, 5.0, 1.0, 7.0], [0, 3, 2]),             # point 0 is the largest
    ([1.0, 9.0, 5.0, 7.0], [0, 1, 2]),             # point 0 is the smallest
    ([5.0, 9.0, 9.0, 1.0, 1.0], [0, 1, 3]),        # ties go to the lower index
])
def test_the_replayed_points_are_the_first_the_largest_and_the_smallest(values, chosen):
    assert montecarlo.replay_indices(values) == chosen


@pytest.mark.parametrize("shift, passed", [(2.0, True), (2.25, False), (-2.0, True), (-2.25, False)])
def test_a_replayed_point_passes_within_b_and_not_past_it(monkeypatch, tmp_path, shift, passed):
    # the replay gives the stand-in's setup; the committed value of point 3 is moved by the shift
    table, calls = stand_in(monkeypatch)
    path = committed(tmp_path)
    record = montecarlo.read_result(path)
    value = record.values[3]
    garbled(path, f"\n3,{value:.2f}\n", f"\n3,{value + shift:.2f}\n")
    record = montecarlo.read_result(path)
    first, = montecarlo.replay(record, [3], 1, tmp_path)
    assert first["passed"] == passed and first["error_ps"] == pytest.approx(-shift)
    assert first["reason"] == ("" if passed else f"{-shift:+.2f} ps from the committed {value + shift:.2f} ps")
    (item,), job = calls[0]
    assert item.seeds == (0.0,) and item.point.index == 3 and item.point.z == tuple(points.draw(table.rows, 7, 4)[3])
    # every run of a replay is simulated, in a cache of its own that is gone afterwards
    assert Path(job.cache).name == "cache.sqlite" and Path(job.cache).parent.parent == tmp_path.resolve() / "build"
    assert not Path(job.cache).parent.exists()


def test_a_replayed_point_whose_bisection_fails_does_not_pass(monkeypatch, tmp_path):
    stand_in(monkeypatch, failing={0})
    record = montecarlo.read_result(committed(tmp_path))
    first, = montecarlo.replay(record, [0], 1, tmp_path)
    assert not first["passed"] and first["reason"] == "no side pins: bisection not bracketed"


# the gate

def gate_case(monkeypatch, tmp_path, playback_passes=True):
    """The played records; the workers' calls are in characterise.run's stand-in."""
    _, calls = stand_in(monkeypatch)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    played = []
    monkeypatch.setattr(hsmc, "playback_requests", lambda paths, root: [("corner file", 0.0005, 0.1)] * len(paths))

    def playback(paths, jobs=1, root=None, requests=None):
        assert requests == [("corner file", 0.0005, 0.1)]
        played.append(paths)
        _, noted = hsmc.read_search(paths[0])
        value = noted.value_ps + (0.0 if playback_passes else 2.25)
        return [{"path": Path(paths[0]), "reported_ps": noted.value_ps, "value_ps": value,
                 "error_ps": value - noted.value_ps, "passed": playback_passes,
                 "reason": "" if playback_passes else f"+2.25 ps from the reported {noted.value_ps:.2f} ps",
                 "transients": 12, "hits": 0}]

    monkeypatch.setattr(hsmc, "playback", playback)
    return played


def counted_runs(monkeypatch):
    """The calls of the workers from here on."""
    calls = []
    run = characterise.run
    monkeypatch.setattr(characterise, "run", lambda *args, **kwargs: calls.append(args) or run(*args, **kwargs))
    return calls


def test_the_gate_passes_a_search_inside_the_interval(monkeypatch, tmp_path, capsys):
    played = gate_case(monkeypatch, tmp_path)
    committed(tmp_path)
    record = with_record(tmp_path)
    status = cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"])
    out = capsys.readouterr().out
    assert status == 0 and played == [[record]]
    assert "  pass point 0: bisected afresh" in out and out.count("  pass point ") == 3
    assert "  pass 3-sigma point " in out
    assert (f"Monte Carlo of 200: Cornish-Fisher 198.86 ps, 95% truncation hull interval {LOW_PS:.2f} to "
            f"{HIGH_PS:.2f} ps; mean + 3 sd 190.55 ps") in out
    assert "search 196.25 ps (" in out and "pass, search 196.25 ps inside" in out
    assert out.rstrip().endswith("statistics: PASS, 0 of 1 Monte Carlo results failed")


# the search's values lie on the 0.25 ps lattice: 175.25 and 226.25 ps are the last inside, 175.00 and 226.50 ps
# (0.003 ps past the high end) the first outside
@pytest.mark.parametrize("value, passed, where", [(175.25, True, "inside"), (175.0, False, "below"),
                                                  (226.25, True, "inside"), (226.5, False, "above")])
def test_the_gate_fails_a_search_just_past_either_end_and_prints_both_figures(monkeypatch, tmp_path, capsys,
                                                                              value, passed, where):
    gate_case(monkeypatch, tmp_path)
    committed(tmp_path)
    with_record(tmp_path, value_ps=value)
    status = cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"])
    out = capsys.readouterr().out
    assert status == (0 if passed else 1)
    assert f"search {value:.2f} ps {where} the Monte Carlo interval 175.16 to 226.50 ps" in out
    assert out.rstrip().endswith("statistics: PASS, 0 of 1 Monte Carlo results failed" if passed else
                                 "statistics: FAIL, 1 of 1 Monte Carlo results failed")


def test_an_edited_result_fails_its_replay(monkeypatch, tmp_path, capsys):
    # the largest committed value raised by 2.25 ps is still the largest, so it is replayed
    gate_case(monkeypatch, tmp_path)
    path = committed(tmp_path)
    record = montecarlo.read_result(path)
    largest = max(range(200), key=lambda index: (record.values[index], -index))
    value = record.values[largest]
    garbled(path, f"\n{largest},{value:.2f}\n", f"\n{largest},{value + 2.25:.2f}\n")
    with_record(tmp_path)
    status = cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"])
    out = capsys.readouterr().out
    assert status == 1
    assert f"MISS point {largest}: bisected afresh {value:.2f} ps, committed {value + 2.25:.2f} ps" in out


def test_a_3_sigma_point_that_does_not_play_back_fails_the_gate(monkeypatch, tmp_path, capsys):
    gate_case(monkeypatch, tmp_path, playback_passes=False)
    committed(tmp_path)
    with_record(tmp_path)
    assert cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "MISS 3-sigma point" in out and "+2.25 ps from the reported 196.25 ps" in out


def test_a_cell_expected_at_the_corner_without_a_result_fails_the_gate(monkeypatch, tmp_path, capsys):
    played = gate_case(monkeypatch, tmp_path)
    calls = counted_runs(monkeypatch)
    committed(tmp_path)
    with_record(tmp_path)
    assert cli.main(["check", "statistics", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "FAIL no Monte Carlo result runs/montecarlo_dlxtp_1_*_tt_025C_1v80.csv" in out
    assert "dfxtp_4: runs/montecarlo_dfxtp_4_D_rise_setup_0.5ns_0.5ns_tt_025C_1v80.csv" in out
    assert "  not simulated, because another input of the gate is at fault" in out
    assert out.rstrip().endswith("statistics: FAIL, 1 of 2 Monte Carlo results failed, 1 not simulated")
    assert calls == [] and not played


def test_a_corner_with_no_expected_cells_and_none_named_fails(monkeypatch, tmp_path, capsys):
    gate_case(monkeypatch, tmp_path)
    assert cli.main(["check", "statistics", "--corner", "ss_100C_1v60", "--jobs", "1"]) == 1
    assert "statistics: FAIL, no cells are expected at ss_100C_1v60" in capsys.readouterr().out


@pytest.mark.parametrize("replaced, message", [
    (None, "no search record of dfxtp_4 D rise setup at 0.5 ns, 0.5 ns and tt_025C_1v80 among 0 of the cell"),
    (dict(seed=8), "is of another population: seed 8 against 7"),
    (dict(population=100000), "is of another population: population 100000 against 2000"),
    (dict(clock_slew_ns=1.5), "no search record of dfxtp_4 D rise setup at 0.5 ns, 0.5 ns and tt_025C_1v80 among "
                              "1 of the cell"),
    (dict(value_ps="twelve"), "a search note cannot be read"),
])
def test_a_missing_or_different_search_record_fails_the_gate(monkeypatch, tmp_path, capsys, replaced, message):
    played = gate_case(monkeypatch, tmp_path)
    committed(tmp_path)
    if replaced is not None:
        with_record(tmp_path, **replaced)
    assert cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert message in out and RESULT in out and not played


@pytest.mark.parametrize("edit, message", [
    (lambda path: path.unlink(), "no Monte Carlo result runs/montecarlo_dfxtp_4_*_tt_025C_1v80.csv"),
    (lambda path: path.write_text(path.read_text()[:-400]), "the last line has no newline, so the file is cut short"),
    (lambda path: path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:-40])),
     "the file is truncated or its run did not finish"),
    (lambda path: garbled(path, "# corner: tt_025C_1v80\n", ""), "the header has no 'corner'"),
    (lambda path: path.rename(path.with_name("montecarlo_dfxtp_4_D_fall_setup_tt_025C_1v80.csv")),
     "montecarlo_dfxtp_4_D_fall_setup_tt_025C_1v80.csv: its header names dfxtp_4 D rise setup"),
])
def test_a_missing_garbled_or_misnamed_result_fails_the_gate_naming_the_file(monkeypatch, tmp_path, capsys, edit,
                                                                             message):
    gate_case(monkeypatch, tmp_path)
    edit(committed(tmp_path))
    with_record(tmp_path)
    assert cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert message in out and "statistics: FAIL" in out


def test_a_search_record_that_cannot_be_played_back_fails_the_gate_naming_it_before_any_run(monkeypatch, tmp_path,
                                                                                             capsys):
    played = gate_case(monkeypatch, tmp_path)
    calls = counted_runs(monkeypatch)

    def requests(paths, root):
        raise hsmc.HsmcError(f"{paths[0]}: z is not point 4 of seed 7 of its cell")

    monkeypatch.setattr(hsmc, "playback_requests", requests)
    committed(tmp_path)
    with_record(tmp_path)
    assert cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {tmp_path / 'corners' / 'stat' / RECORD.name}: z is not point 4 of seed 7" in out
    assert "statistics: FAIL, 1 of 1 Monte Carlo results failed" in out
    assert calls == [] and not played


def cut_last_line(path, keep, newline=False):
    """The file with its last line cut to its first keep characters after the comma; returns that line's number."""
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:lines[-1].index(",") + 1 + keep]
    path.write_text("\n".join(lines) + ("\n" if newline else ""))
    return len(lines)


def test_a_result_cut_inside_its_last_value_is_refused_naming_the_file_and_line(tmp_path):
    # the probe cut '199,175.00' to '199,17', which was read as 17 ps
    path = committed(tmp_path)
    number = cut_last_line(path, 2)
    with pytest.raises(montecarlo.MonteCarloError,
                       match=f"{RESULT}:{number}: the last line has no newline, so the file is cut short"):
        montecarlo.read_result(path)
    cut_last_line(path, 2, newline=True)
    with pytest.raises(montecarlo.MonteCarloError,
                       match=rf"{RESULT}:{number}: the setup of point 199, '[-0-9]+', is not written with 2 decimals"):
        montecarlo.read_result(path)


@pytest.mark.parametrize("value", ["175", "175.0", "175.000", "1.75e2", " 175.00"])
def test_a_value_without_its_two_decimals_is_refused(tmp_path, value):
    path = committed(tmp_path)
    record = montecarlo.read_result(path)
    garbled(path, f"\n3,{record.values[3]:.2f}\n", f"\n3,{value}\n")
    with pytest.raises(montecarlo.MonteCarloError, match=f"{RESULT}:18: the setup of point 3, "):
        montecarlo.read_result(path)


def test_the_committed_results_and_searches_read_whole():
    for path in sorted((ROOT / "runs").glob("montecarlo_*.csv")):
        record = montecarlo.read_result(path)
        assert record.count == montecarlo.COUNT
        simulated = hsmc.read_csv(montecarlo.search_points_path(record.target, ROOT))
        stat, noted = montecarlo.matching_search(record.target, record.population, record.seed, path, ROOT)[1:]
        hsmc.agrees(simulated, stat, noted)
        assert (simulated.population, simulated.seed, simulated.nominal_ps) == \
            (record.population, record.seed, record.nominal_ps)


def test_a_garbled_result_of_one_cell_stops_every_run_of_the_gate(monkeypatch, tmp_path, capsys):
    played = gate_case(monkeypatch, tmp_path)
    calls = counted_runs(monkeypatch)
    committed(tmp_path)
    with_record(tmp_path)
    latch = tmp_path / "runs" / RESULT.replace("dfxtp_4", "dlxtp_1")
    latch.write_text((tmp_path / "runs" / RESULT).read_text().replace("dfxtp_4", "dlxtp_1"))
    number = cut_last_line(latch, 2)
    assert cli.main(["check", "statistics", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {latch}:{number}: the last line has no newline, so the file is cut short" in out
    assert "  not simulated, because another input of the gate is at fault" in out
    assert out.rstrip().endswith("statistics: FAIL, 1 of 2 Monte Carlo results failed, 1 not simulated")
    assert calls == [] and not played


@pytest.mark.parametrize("edit, message", [
    (lambda root: (root / "runs" / SEARCH_CSV).unlink(), f"{SEARCH_CSV}: no such search CSV"),
    (lambda root: cut_last_line(root / "runs" / SEARCH_CSV, 1), f"{SEARCH_CSV}:19: the last line has no newline"),
    (lambda root: with_search(root, seed=8), f"{SEARCH_CSV} is not of the search of .*: seed 8 against 7"),
    (lambda root: with_search(root, population=100000), "population 100000 against 2000"),
    (lambda root: with_search(root, arc="D fall setup"), "target dfxtp_4 D fall setup at 0.5 ns"),
    (lambda root: with_search(root, 196.5), f"{SEARCH_CSV}: its 3rd worst setup is 196.50 ps, where .* gives "
                                            "196.25 ps"),
    (lambda root: with_search(root, rows=[(11, 201.25, 0)]), "its 3rd worst setup is no value"),
    (lambda root: (root / "corners" / "stat" / RECORD.name).write_text(
        (root / "corners" / "stat" / RECORD.name).read_text()[:-1]), "the last line has no newline"),
])
def test_a_search_csv_or_record_that_is_cut_or_of_another_search_fails_before_any_run(monkeypatch, tmp_path, capsys,
                                                                                       edit, message):
    played = gate_case(monkeypatch, tmp_path)
    calls = counted_runs(monkeypatch)
    committed(tmp_path)
    with_record(tmp_path)
    edit(tmp_path)
    assert cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert re.search(message, out) and "statistics: FAIL, 1 of 1 Monte Carlo results failed" in out
    assert calls == [] and not played


@pytest.mark.parametrize("count", [199, 201])
def test_a_result_of_another_count_fails_the_gate(monkeypatch, tmp_path, capsys, count):
    played = gate_case(monkeypatch, tmp_path)
    committed(tmp_path, count=count)
    with_record(tmp_path)
    assert cli.main(["check", "statistics", "dfxtp_4", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert f"{RESULT}: {count} points, where the gate takes 200" in out and not played


def test_the_gate_expects_the_flop_and_the_latch_at_the_default_corner():
    assert montecarlo.expected_cells(parsed_corner()) == ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1")
    assert quantile.RESAMPLES == 2000 and quantile.LEVEL == 0.95
