"""Speed of one worker, of a cold and a warm rebuild, and of the bisection's seeding."""

import os
import resource
import time
from pathlib import Path

from . import bisection, cells, characterise, constraint, netlist, spice, testbench
from .characterise import MAX_STEP_NS

CELL = "sky130_fd_sc_hd__dfxtp_4"
CORNER = "tt_025C_1v80"
LOAD_PF = 0.0005
POINTS = ((0.01, 0.01), (0.5, 0.5), (1.5, 1.5))


def measure(cell_name=CELL, corner_name=CORNER):
    """Figures of one uncached run in this process."""
    cell = cells.load(cell_name)
    corner = testbench.Corner.named(corner_name)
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
