"""Speed of one worker: session load, transient time, bisection steps, memory."""

import resource
import time

from . import bench, cells, constraint, netlist, spice
from .characterise import MAX_STEP_NS

CELL = "sky130_fd_sc_hd__dfxtp_4"
CORNER = "tt_025C_1v80"
LOAD_PF = 0.0005
POINTS = ((0.01, 0.01), (0.5, 0.5), (1.5, 1.5))


def measure(cell_name=CELL, corner_name=CORNER):
    """Figures of one uncached run in this process."""
    cell = cells.load(cell_name)
    corner = bench.Corner.named(corner_name)
    path = netlist.build(cell_name, "extracted")
    deck = bench.render(cell, corner, "extracted", path, LOAD_PF)
    files = bench.included_files(deck)

    began = time.perf_counter()
    session = spice.Session.get()
    session.load(deck)
    load_seconds = time.perf_counter() - began

    made = bench.Bench(deck, files, corner.vdd, LOAD_PF)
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
