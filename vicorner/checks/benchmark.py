"""Speed of one worker, of a cold and a warm rebuild, and of the bisection's seeding."""

import json
import os
import re
import resource
import shlex
import time
from pathlib import Path

from .. import bisection, cells, characterise, constraint, corners, netlist, reporting, spice, testbench
from ..characterise import MAX_STEP_NS

CELL = "sky130_fd_sc_hd__dfxtp_4"
CORNER = "tt_025C_1v80"
LOAD_PF = 0.0005
POINTS = ((0.01, 0.01), (0.5, 0.5), (1.5, 1.5))


def measure(cell_name=CELL, corner_name=CORNER):
    """Figures of one uncached run in this process."""
    cell = cells.load(cell_name)
    corner = corners.Corner.named(corner_name)
    path = netlist.build(cell_name, "extracted")
    deck = testbench.render(cell, corner, "extracted", path, LOAD_PF)
    files = testbench.included_files(deck)

    began = time.perf_counter()
    session = spice.Session.get()
    session.load(deck)
    load_seconds = time.perf_counter() - began

    made = testbench.Bench(deck, files, corner.vdd, LOAD_PF)
    setting = constraint.Setting(MAX_STEP_NS, 0.1)
    arc = cell.constraints[0]
    rows = []
    for clock_slew, data_slew in POINTS:
        before = made.transients
        began = time.perf_counter()
        result, d_ref = constraint.independent(made, cell, arc, "setup", 1, clock_slew, data_slew, setting)
        seconds = time.perf_counter() - began
        runs = made.transients - before
        rows.append({
            "clock_slew_ns": clock_slew,
            "data_slew_ns": data_slew,
            "setup_ps": result.value_ps,
            "runs": runs,
            "steps": result.steps,
            "bracket_runs": result.runs - result.steps,
            "seconds": seconds,
            "seconds_per_transient": seconds / runs,
        })
    total_runs = sum(row["runs"] for row in rows)
    total_seconds = sum(row["seconds"] for row in rows)
    return {
        "cell": cell_name,
        "corner": corner_name,
        "ngspice": session.version,
        "max_step_ns": MAX_STEP_NS,
        "load_seconds": load_seconds,
        "transients": total_runs,
        "transients_per_second": total_runs / total_seconds,
        "peak_rss_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
        "rows": rows,
    }


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rebuild(corner, cell_names, jobs, cache, root=characterise.ROOT):
    """One characterisation of the cells into `cache`, timed; nothing else in build/ is written."""
    for name in cell_names:
        netlist.build(name, "extracted", root)
    items, _, _ = characterise.plan(corner, cell_names, root)
    job = characterise.Job(corner, "extracted", str(Path(root).resolve()), str(cache))
    characterise.preflight(job, cell_names)
    cpu = children_cpu()
    began = time.perf_counter()
    outcomes = characterise.run(items, job, jobs)
    wall = time.perf_counter() - began
    tables, failures, stats = characterise.assemble(outcomes)
    if failures:
        raise RuntimeError(f"the rebuild failed: {failures[0]['item']}: {failures[0]['reason']}")
    constraint_seconds = sum(outcome.seconds for outcome in outcomes if outcome.item.kind == "constraint")
    return {
        "wall_seconds": wall,
        "cpu_seconds": children_cpu() - cpu,
        "workers": len({outcome.worker for outcome in outcomes}),
        "transients": stats["transients"],
        "hits": stats["hits"],
        "deck_loads": stats["deck_loads"],
        "load_seconds": stats["load_seconds"],
        "values": stats["values"],
        "constraint_transients": stats["constraint_transients"],
        "bisection_runs": stats["runs"],
        "transients_per_value": stats["constraint_transients"] / stats["values"],
        "seconds_per_value": constraint_seconds / stats["values"],
        "seconds_per_transient": constraint_seconds / max(1, stats["constraint_transients"]),
        "d_ref_per_value": (stats["constraint_transients"] - stats["runs"]) / stats["values"],
    }, tables


def measured_tables(tables):
    """Each constraint table's values in ps, rows by clock slew and columns by data slew."""
    found = []
    for cell in tables.values():
        for table in cell["constraints"].values():
            keys = sorted(table["rows"], key=float)
            found.append([[value * 1e3 for value in table["rows"][key]["values"]] for key in keys])
    return found


def row_seed(table, row, column):
    """The seeding before the table seeds: the previous value of the row, 64 ps either side."""
    if column > 0:
        return table[row][column - 1], bisection.SEED_WINDOW_PS
    return None, None


SEEDINGS = (
    ("row before: previous value, 64 ps, T 3 ns", row_seed, 3000.0, 2),
    (f"table: value before plus the step of the row before, T {bisection.HALF_WIDTH_PS / 1e3:g} ns",
     bisection.seed_for, bisection.HALF_WIDTH_PS, bisection.DOUBLINGS),
)


def replay(tables, seedings=SEEDINGS):
    """Bisection runs a value for each seeding, replayed on measured values that stand in for the cell."""
    rows = []
    for label, seed_for, half_width_ps, doublings in seedings:
        runs = values = 0
        for table in tables:
            for row, found in enumerate(table):
                for column, boundary in enumerate(found):
                    seed, window = seed_for(table, row, column)
                    result = bisection.bisect(lambda value, half: value >= boundary, half_width_ps=half_width_ps,
                                              doublings=doublings, seed_ps=seed,
                                              window_ps=window or bisection.SEED_WINDOW_PS)
                    if abs(result.value_ps - boundary) > 1e-6:
                        raise RuntimeError(f"replay found {result.value_ps} ps for a boundary at {boundary} ps")
                    runs += result.runs
                    values += 1
        rows.append({"seeding": label, "values": values, "runs": runs, "runs_per_value": runs / values})
    return rows


def rebuilds(corner, cell_names, jobs, root=characterise.ROOT):
    """A cold rebuild into an empty cache, then a warm one from it, and the replay of its values."""
    cache = Path(root) / "build" / "bench" / "cache.sqlite"
    cache.parent.mkdir(parents=True, exist_ok=True)
    if cache.exists():
        os.unlink(cache)
    cold, tables = rebuild(corner, cell_names, jobs, cache, root)
    warm, again = rebuild(corner, cell_names, jobs, cache, root)
    if again != tables:
        raise RuntimeError("the warm rebuild gave other tables than the cold one")
    replayed = replay(measured_tables(tables))
    for row in replayed:
        row["transients_per_value"] = row["runs_per_value"] + cold["d_ref_per_value"]
        row["seconds_per_value"] = row["transients_per_value"] * cold["seconds_per_transient"]
    return {"jobs": jobs, "cold": cold, "warm": warm, "replay": replayed}


# time of every CI step, from the files a CI run leaves in its build folder

CI_STEPS = (("unit", "unit tests, beside the sample"), ("sample", "sample"), ("liberty", "liberty"),
            ("unseen", "gate: unseen points at the ends"), ("playback", "gate: contour playback"),
            ("paths", "gate: timed paths"), ("signoff", "signoff run, whole"), ("report", "kit report"),
            ("total", "make test, whole"))
SIGNOFF_CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "rebuilt", "goals", "faults")


class StepsError(RuntimeError):
    pass


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"no {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != columns:
            raise StepsError(f"{path} line {number}: {columns} tab-separated fields expected: {line!r}")
        rows.append(fields)
    return rows


def number(text, path):
    try:
        return float(text)
    except ValueError:
        raise StepsError(f"{path}: {text!r} is not a number") from None


def ci_run(build):
    """{row: (wall s, CPU s or None)} of one CI run, from its build folder.

    The steps come from ci_steps.tsv, signoff's checks from its report.json
    (wall only), and each planted fault from the vicorner commands that ran
    in its copy (ci_commands.tsv), matched to the fault through signoff's
    own command logs.
    """
    build = Path(build)
    found = {}
    steps = build / "ci_steps.tsv"
    for name, wall, cpu, status in read_rows(steps, 4):
        if status != "0":
            raise StepsError(f"{steps}: step {name} exited {status}")
        found[name] = (number(wall, steps), number(cpu, steps))
    missing = [name for name, _ in CI_STEPS if name not in found]
    if missing:
        raise StepsError(f"{steps} has no step {', '.join(missing)}")

    report = build / "signoff" / "vicorner" / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
        for name in SIGNOFF_CHECKS:
            found[f"signoff:{name}"] = (float(checks[name]["seconds"]), None)
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise StepsError(f"{report}: no time for every check ({exc})") from None

    folders = {}
    for log in sorted((build / "signoff" / "vicorner" / "faults").glob("**/*.cmd")):
        match = re.match(r"cd (\S+) && ", log.read_text())
        if not match:
            raise StepsError(f"{log}: no folder in the command")
        fault = "clean copy" if log.parent.name == "faults" else log.parent.name
        folders[match[1]] = fault
    if not folders:
        raise StepsError(f"{build}: signoff left no fault logs")
    commands = build / "ci_commands.tsv"
    for folder, _, wall, cpu, _ in read_rows(commands, 5):
        fault = folders.get(folder)
        if fault is None:
            continue
        known = found.get(f"fault:{fault}", (0.0, 0.0))
        found[f"fault:{fault}"] = (known[0] + number(wall, commands), known[1] + number(cpu, commands))
    for fault in set(folders.values()):
        if f"fault:{fault}" not in found:
            raise StepsError(f"{commands} holds no command of the fault run {fault}")
    return found


def ci_markdown(runs, command, root=characterise.ROOT, commits=None):
    """The CI step table of labelled runs, each {row: (wall, CPU)}, with the commit each ran where known."""
    labels = list(runs)
    commits = commits or {}
    rows = [(name, label) for name, label in CI_STEPS[:-2]]
    # steps of the sample corners and the other kit reports, named STEP_CORNER
    known = {name for name, _ in CI_STEPS}
    extra = sorted({name for found in runs.values() for name in found
                    if name not in known and not name.startswith(("signoff:", "fault:"))})
    rows += [(name, f"{name.split('_', 1)[0]} at {name.split('_', 1)[1]}" if "_" in name else name)
             for name in extra]
    rows += [(f"signoff:{name}", f"signoff check {name}") for name in SIGNOFF_CHECKS]
    faults = sorted({name for found in runs.values() for name in found if name.startswith("fault:")})
    rows += [(name, f"fault {name.split(':', 1)[1]}, its commands") for name in faults]
    rows += list(CI_STEPS[-2:])

    def cell(value, form):
        return "-" if value is None else f"{value:{form}}"

    lines = ["# CI time by step", "",
             "Each step of `make test` is timed by `.ci/step` (wall and CPU seconds, child processes included). "
             "signoff's checks have the wall time that its report.json gives. Each planted fault has the time of "
             "the vicorner commands that ran in its copy of the project, which signoff's logs tie to the fault, "
             "so the copying itself is left out. The unit tests run beside the sample, so their wall time "
             "overlaps it.", "",
             *reporting.run_table(root, command), "",
             "| Run | Commit of the clone |", "| --- | --- |",
             *[f"| {label} | {commits.get(label, 'unknown')} |" for label in labels], "",
             "| Step | " + " | ".join(f"{label} wall (s) | {label} CPU (s)" for label in labels) + " |",
             "| --- |" + " ---: | ---: |" * len(labels)]
    for name, label in rows:
        values = [runs[run].get(name, (None, None)) for run in labels]
        lines.append(f"| {label} | " + " | ".join(f"{cell(wall, '.0f')} | {cell(cpu, '.0f')}" for wall, cpu in values)
                     + " |")
    return "\n".join(lines) + "\n"


def command_bench(args, root):
    figures = measure()
    print(f"{figures['cell']} at {figures['corner']}, {figures['ngspice']}, max step {figures['max_step_ns']} ns")
    print(f"  session load          {figures['load_seconds']:.1f} s")
    print(f"  transients per second {figures['transients_per_second']:.2f}")
    print(f"  peak memory           {figures['peak_rss_mb']:.0f} MB")
    for row in figures["rows"]:
        print(f"  setup at CLK {row['clock_slew_ns']} ns, D {row['data_slew_ns']} ns: {row['setup_ps']:.2f} ps, "
              f"{row['runs']} transients ({row['bracket_runs']} bracket ends, {row['steps']} steps), "
              f"{row['seconds_per_transient']:.3f} s each")
    names = cells.full_names(args.cells)
    runs = rebuilds(args.corner, names, args.jobs)
    figures["rebuilds"] = runs
    rebuild_rows = [("wall time (s)", "wall_seconds", ".1f"), ("worker CPU time (s)", "cpu_seconds", ".0f"),
                    ("worker processes", "workers", "d"), ("deck loads", "deck_loads", "d"),
                    ("seconds in deck loads", "load_seconds", ".1f"), ("transients", "transients", "d"),
                    ("figures read from the cache", "hits", "d"), ("setup and hold values", "values", "d"),
                    ("constraint transients a value (bisection and d_ref)", "transients_per_value", ".2f"),
                    ("bisection runs", "bisection_runs", "d"),
                    ("worker seconds a value", "seconds_per_value", ".2f")]
    for label, key, form in rebuild_rows:
        print(f"  {label:52s} cold {runs['cold'][key]:{form}}  warm {runs['warm'][key]:{form}}")
    for row in runs["replay"]:
        print(f"  replay, {row['seeding']}: {row['runs_per_value']:.2f} runs, "
              f"{row['transients_per_value']:.2f} transients and {row['seconds_per_value']:.2f} s a value")
    estimate = runs["cold"]["cpu_seconds"] / 2
    print(f"  the cold rebuild on 2 cores: about {estimate / 60:.1f} min of CI")
    out = root / "build" / "reports" / "bench.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1))
    if args.markdown:
        command = ["vicorner", "bench", *args.cells, "--corner", args.corner.name, "--jobs", str(args.jobs),
                   "--markdown", args.markdown]
        short = ", ".join(name.split("__")[-1] for name in names)
        text = [f"# Speed at {figures['corner']}", "",
                f"One worker process loads the {figures['cell']} deck and bisects the setup of D rising "
                "at three grid points from an unseeded bracket, with nothing cached.", "",
                *reporting.run_table(root, shlex.join(command)), "",
                "| Figure | Value |", "| --- | ---: |",
                f"| ngspice | {figures['ngspice']} |",
                f"| maximum transient step (ns) | {figures['max_step_ns']:g} |",
                f"| session load (s) | {figures['load_seconds']:.1f} |",
                f"| transients per second | {figures['transients_per_second']:.2f} |",
                f"| peak memory (MB) | {figures['peak_rss_mb']:.0f} |", "",
                "| Clock slew (ns) | Data slew (ns) | Setup (ps) | Transients | Bracket ends | Steps | "
                "Seconds a transient |", "| ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
        for row in figures["rows"]:
            text.append(f"| {row['clock_slew_ns']:g} | {row['data_slew_ns']:g} | {row['setup_ps']:.2f} | "
                        f"{row['runs']} | {row['bracket_runs']} | {row['steps']} | "
                        f"{row['seconds_per_transient']:.3f} |")
        text += ["", "## Rebuilds", "",
                 f"The CI sample ({short} at {args.corner}, on the index values of the committed Liberty) is "
                 f"characterised on {args.jobs} workers into an empty cache, then again from that cache. "
                 "A worker holds one deck for its life and loads it at the first run that the cache "
                 "cannot answer.", "",
                 "| Figure | Cold | Warm |", "| --- | ---: | ---: |"]
        for label, key, form in rebuild_rows:
            text.append(f"| {label} | {runs['cold'][key]:{form}} | {runs['warm'][key]:{form}} |")
        text += ["", f"On 2 cores the cold rebuild would take about {estimate / 60:.1f} min, its worker CPU time "
                 "shared by two workers.", "",
                 "## Seeding", "",
                 "The bisection is replayed on the values that the cold rebuild found, each standing in for "
                 "a cell whose pass boundary lies exactly there, under each seeding. A value's transients "
                 f"add the cold rebuild's {runs['cold']['d_ref_per_value']:.2f} d_ref runs a value to the "
                 "replayed runs, and its seconds take the cold rebuild's "
                 f"{runs['cold']['seconds_per_transient']:.3f} worker seconds a constraint transient, because "
                 "both seedings time the stimulus alike.", "",
                 "| Seeding | Values | Bisection runs | Runs a value | Transients a value | Seconds a value |",
                 "| --- | ---: | ---: | ---: | ---: | ---: |"]
        for row in runs["replay"]:
            text.append(f"| {row['seeding']} | {row['values']} | {row['runs']} | {row['runs_per_value']:.2f} | "
                        f"{row['transients_per_value']:.2f} | {row['seconds_per_value']:.2f} |")
        Path(args.markdown).write_text("\n".join(text) + "\n")
    return 0


def command_ci_steps(args):
    runs, commits = {}, {}
    for given in args.run:
        label, _, folder = given.partition("=")
        if not label or not folder:
            raise ValueError(f"--run {given!r}: give LABEL=BUILD_FOLDER")
        runs[label] = ci_run(Path(folder))
        commits[label] = reporting.git_state(Path(folder).resolve().parent)
    command = ["vicorner", "report", "ci"] + [word for given in args.run for word in ("--run", given)] + \
        (["--markdown", args.markdown] if args.markdown else [])
    text = ci_markdown(runs, shlex.join(command), commits=commits)
    print(text)
    if args.markdown:
        Path(args.markdown).write_text(text)
    return 0
