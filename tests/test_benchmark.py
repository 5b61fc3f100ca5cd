import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from vicorner import bisection, cli
from vicorner.checks import benchmark


def test_measured_tables_sort_rows_by_clock_slew_and_convert_to_ps():
    tables = {"cell": {"constraints": {"D|CLK|rise|setup|1": {"rows": {
        "1.5": {"index_2": [0.01, 1.5], "values": [0.3, 0.4]},
        "0.01": {"index_2": [0.01, 1.5], "values": [0.1, 0.2]},
    }}}}}
    assert benchmark.measured_tables(tables) == [[[100.0, 200.0], [300.0, 400.0]]]


def runs(boundary, half_width, doublings, seed=None, window=bisection.SEED_WINDOW_PS):
    return bisection.bisect(lambda value, half: value >= boundary, half_width_ps=half_width, doublings=doublings,
                            seed_ps=seed, window_ps=window).runs


def test_replay_counts_the_runs_of_each_seeding():
    rows = benchmark.replay([[[100.0, 130.0], [110.0, 141.0]]])
    assert [row["values"] for row in rows] == [4, 4]

    # the row seeding bisects the first value of each row from [-3 ns, +3 ns]
    assert rows[0]["runs"] == (runs(100.0, 3000.0, 2) + runs(130.0, 3000.0, 2, 100.0)
                               + runs(110.0, 3000.0, 2) + runs(141.0, 3000.0, 2, 110.0))

    # the table seeding predicts 110 + 130 - 100 = 140 ps for the last value, which its 4 ps window holds
    assert runs(141.0, 1000.0, 3, 140.0, bisection.PLANE_WINDOW_PS) == 2 + bisection.steps_for(8.0)
    assert rows[1]["runs"] == (runs(100.0, 1000.0, 3) + runs(130.0, 1000.0, 3, 100.0, bisection.ROW_WINDOW_PS)
                               + runs(110.0, 1000.0, 3, 100.0, bisection.COLUMN_WINDOW_PS)
                               + 2 + bisection.steps_for(8.0))
    assert rows[1]["runs_per_value"] == rows[1]["runs"] / 4


def test_replay_of_a_value_past_every_bracket_raises():
    with pytest.raises(bisection.NotBracketed):
        benchmark.replay([[[9000.0]]])


# the CI step table

STEPS = "".join(f"{name}\t{10.0 * (number + 1):.1f}\t{15.0 * (number + 1):.1f}\t0\n"
                for number, (name, _) in enumerate(benchmark.CI_STEPS))


def ci_build(tmp_path, steps=STEPS, commands=None):
    build = tmp_path / "build"
    faults = build / "signoff" / "vicorner" / "faults"
    (faults / "exchanged").mkdir(parents=True)
    (build / "ci_steps.tsv").write_text(steps)
    checks = {name: {"seconds": 1.5, "status": "pass"} for name in benchmark.SIGNOFF_CHECKS}
    (build / "signoff" / "vicorner" / "report.json").write_text(json.dumps({"checks": checks}))
    (faults / "clean-1.log.cmd").write_text("cd /var/tmp/copy-a/main && bash -c 'python -m vicorner check'")
    (faults / "exchanged" / "build.log.cmd").write_text("cd /var/tmp/copy-b/main && bash -c 'python -m vicorner liberty'")
    (faults / "exchanged" / "command.log.cmd").write_text("cd /var/tmp/copy-b/main && bash -c 'python -m vicorner check'")
    if commands is None:
        commands = ("/srv/project\tcharacterise\t100.0\t300.0\t0\n"
                    "/var/tmp/copy-a/main\tcheck unseen\t5.0\t6.0\t1\n"
                    "/var/tmp/copy-b/main\tliberty\t2.0\t2.5\t0\n"
                    "/var/tmp/copy-b/main\tcheck unseen\t40.0\t70.0\t1\n")
    (build / "ci_commands.tsv").write_text(commands)
    return build


def test_ci_run_reads_steps_checks_and_faults(tmp_path):
    found = benchmark.ci_run(ci_build(tmp_path))
    assert found["unit"] == (10.0, 15.0)
    assert found["total"] == (90.0, 135.0)
    assert found["signoff:faults"] == (1.5, None)
    # a fault's commands add up, and a command outside every copy is none of them
    assert found["fault:exchanged"] == (42.0, 72.5)
    assert found["fault:clean copy"] == (5.0, 6.0)
    text = benchmark.ci_markdown({"2 cores": found}, "vicorner report ci")
    assert "| fault exchanged, its commands | 42 | 72 |" in text
    assert "| signoff check faults | 2 | - |" in text


@pytest.mark.parametrize("steps, match", [
    (STEPS.replace("paths\t", "paths \t"), "paths"),
    (STEPS.replace("\t0\n", "\t1\n", 1), "exited 1"),
    (STEPS.replace("10.0\t", "ten\t", 1), "'ten' is not a number"),
    ("".join(line + "\n" for line in STEPS.splitlines() if not line.startswith("total")), "no step total"),
    ("unit\t1.0\t2.0\n", "4 tab-separated fields"),
])
def test_ci_run_refuses_garbled_steps(tmp_path, steps, match):
    with pytest.raises(benchmark.StepsError, match=match):
        benchmark.ci_run(ci_build(tmp_path, steps=steps))


def test_ci_run_refuses_a_fault_without_its_commands(tmp_path):
    build = ci_build(tmp_path, commands="/var/tmp/copy-a/main\tcheck unseen\t5.0\t6.0\t1\n")
    with pytest.raises(benchmark.StepsError, match="fault run exchanged"):
        benchmark.ci_run(build)


@pytest.mark.parametrize("missing", ["ci_steps.tsv", "ci_commands.tsv", "signoff/vicorner/report.json"])
def test_ci_run_refuses_a_missing_file(tmp_path, missing):
    build = ci_build(tmp_path)
    (build / missing).unlink()
    with pytest.raises(benchmark.StepsError):
        benchmark.ci_run(build)


def test_a_command_logs_its_own_time(tmp_path, monkeypatch):
    log = tmp_path / "times.tsv"
    monkeypatch.setenv("VICORNER_TIMES", str(log))
    assert cli.main(["pending"]) == 0
    folder, command, wall, cpu, status = log.read_text().rstrip("\n").split("\t")
    assert (folder, command, status) == (os.getcwd(), "pending", "0")
    assert float(wall) >= 0 and float(cpu) >= 0


def test_a_command_in_a_shell_that_reaped_another_counts_only_its_own_time(tmp_path):
    # bash runs the last command of 'a && b' in its own process, whose reaped children include a
    log = tmp_path / "times.tsv"
    burn = f"{sys.executable} -c 'sum(range(30_000_000))'"
    script = f"{burn} && exec {sys.executable} -m vicorner pending > /dev/null"
    env = {**os.environ, "VICORNER_TIMES": str(log)}
    subprocess.run(["bash", "-c", script], check=True, env=env, cwd=Path(cli.ROOT))
    _, command, _, cpu, _ = log.read_text().rstrip("\n").split("\t")
    assert command == "pending" and float(cpu) < 0.5


def test_ci_markdown_gives_the_sample_corner_steps(tmp_path):
    steps = STEPS + "unseen_ss_125C_1v60\t31.0\t52.0\t0\nmanifest\t3.0\t2.5\t0\n"
    found = benchmark.ci_run(ci_build(tmp_path, steps))
    text = benchmark.ci_markdown({"2 cores": found}, "vicorner report ci")
    assert "| unseen at ss_125C_1v60 | 31 | 52 |" in text
    assert "| manifest | 3 | 2 |" in text or "| manifest | 3 | 3 |" in text
    lines = text.splitlines()
    assert lines.index("| unseen at ss_125C_1v60 | 31 | 52 |") < next(
        number for number, line in enumerate(lines) if line.startswith("| signoff check"))
