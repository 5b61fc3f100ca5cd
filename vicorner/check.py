"""Project gates: unseen points against the written tables, and contour playback."""

import csv
import dataclasses
from dataclasses import dataclass
from pathlib import Path

from . import cells as cells_module
from . import bisection, characterise, contour, liberty, report
from .interp import bilinear, bound
from .liberty import PAIRING, output_path

ROOT = Path(__file__).resolve().parent.parent
BOUND_PS = contour.BOUND_PS
ERROR_EDGES = (-4, -3, -2, -1, 0, 1, 2, 3, 4)


class CheckError(RuntimeError):
    pass


@dataclass
class Miss:
    name: str
    clock_slew_ns: float
    data_slew_ns: float
    expected_ns: float          # what the table or the fit gives
    direct_ns: float            # the direct bisection, None where it failed
    limit_ns: float
    reason: str = ""
    decided: bool = None        # the verdict of runs at the two ends, where no value was bisected

    @property
    def error_ns(self):
        return None if self.direct_ns is None else self.expected_ns - self.direct_ns

    @property
    def passed(self):
        if self.decided is not None:
            return self.decided
        return self.direct_ns is not None and abs(self.error_ns) <= self.limit_ns + 1e-12


def thirds(index):
    return [low + (high - low) / 3 for low, high in zip(index, index[1:])]


def unseen_points(index_1, index_2):
    """Rows of the fixed list as (clock slew, data slews).

    Every grid cell gets the point one third along both of its axes, and the
    last cell its centre too. None lies on a grid line, so none is one of the
    refinement's midpoints.
    """
    rows = [(clock, tuple(thirds(index_2))) for clock in thirds(index_1)]
    rows.append(((index_1[-2] + index_1[-1]) / 2, ((index_2[-2] + index_2[-1]) / 2,)))
    return rows


def last_cell_points(index_1, index_2):
    """The two points of the fixed list that lie in the last grid cell: one third along and the centre."""
    chosen = []
    for clock, datas in unseen_points(index_1, index_2):
        inside = tuple(data for data in datas if index_2[-2] < data < index_2[-1])
        if index_1[-2] < clock < index_1[-1] and inside:
            chosen.append((clock, inside))
    return chosen


def table_items(corner, cell_names, liberty_path, root=ROOT, last_cell=()):
    """Constraint items at the unseen points of every written table, with the table each checks.

    A cell in last_cell is checked at the points of its tables' last grid
    cell only.
    """
    items, _, _ = characterise.plan(corner, cell_names, root)
    templates = {item.cell: item for item in items if item.kind == "constraint"}
    try:
        tables = liberty.read_tables(liberty_path)
    except liberty.LibertyError as exc:
        raise CheckError(str(exc)) from exc
    chosen = []
    for name in cell_names:
        cell = cells_module.load(name, Path(root) / "cells")
        for arc in cell.constraints:
            for test in characterise.KINDS:
                for level in characterise.LEVELS:
                    timing_type = arc.setup_type if test == "setup" else arc.hold_type
                    key = (name, arc.pin, arc.related_pin, timing_type, PAIRING[(test, level)])
                    table = tables.get(key)
                    if table is None:
                        raise CheckError(f"{Path(liberty_path).name} has no {'/'.join(key)}")
                    template = templates[name]
                    chooser = last_cell_points if name in last_cell else unseen_points
                    for clock, datas in chooser(table.index_1, table.index_2):
                        # the table's own value seeds a narrow bracket; the bisection ends where it must
                        seeds = tuple(bilinear(table.index_1, table.index_2, table.values, clock, data)
                                      for data in datas)
                        chosen.append((characterise.Item(
                            "probes", name, template.load_pf, template.fraction, template.thresholds,
                            arc.pin, arc.related_pin, arc.edge, test=test, level=level, slew=clock,
                            columns=datas, seeds=seeds), table, "/".join(key)))
    return chosen


def contour_files(corner, cell_names, folder, root=ROOT, required=False):
    """(template item, arc, level, path) of every contour file of the cells."""
    items, _, _ = characterise.plan(corner, cell_names, root)
    templates = {item.cell: item for item in items if item.kind == "constraint"}
    for name in cell_names:
        cell = cells_module.load(name, Path(root) / "cells")
        for arc in cell.constraints:
            for level in characterise.LEVELS:
                path = contour.contour_path(corner, name, arc, level, folder)
                if path.is_file():
                    yield templates[name], arc, level, path
                elif required:
                    raise CheckError(f"no contour file {path}")


def contour_checks(corner, cell_names, folder, root=ROOT):
    """contour-check items at the places halfway between fitted points of every contour file."""
    chosen = []
    for template, arc, level, path in contour_files(corner, cell_names, folder, root):
        for (clock, data, side), points in sorted(contour.by_grid_point(contour.read(path)).items()):
            fit = contour.Fit(points)
            runs = [contour.probe(fit, along) for along in fit.midpoints()]
            chosen.append(characterise.Item(
                "contour-check", template.cell, template.load_pf, template.fraction, template.thresholds,
                arc.pin, arc.related_pin, arc.edge, level=level, slew=clock, columns=(data,), fixed=tuple(runs),
                side=contour.parse_side(side)))
    return chosen


def arc_label(item, kind=""):
    """CELL/PIN-RELATED/EDGE of a contour item, with its kind and side state."""
    words = [f"{item.cell}/{item.pin}-{item.related_pin}/{'rise' if item.level else 'fall'}", kind,
             contour.side_label(item.side) if item.side else ""]
    return " ".join(word for word in words if word)


def allowed(expected_ns, limit, lattice_ps=bisection.LATTICE_PS):
    """(lowest, highest) lattice value in ns whose distance from expected_ns is within limit(value).

    The values inside form one run of lattice points around the expected one.
    """
    def inside(step):
        value = step * lattice_ps / 1e3
        return abs(expected_ns - value) <= limit(value) + 1e-12

    centre = round(expected_ns * 1e3 / lattice_ps)
    if not inside(centre):
        raise CheckError(f"no lattice value lies within the bound of {expected_ns:.5f} ns")
    high = low = centre
    while inside(high + 1):
        high += 1
    while inside(low - 1):
        low -= 1
    return round(low * lattice_ps / 1e3, 9), round(high * lattice_ps / 1e3, 9)


def end_items(table_list, checks):
    """The unseen list as runs at the ends of each point's allowed interval."""
    chosen = []
    for item, table, _ in table_list:
        runs = []
        for data in item.columns:
            expected = bilinear(table.index_1, table.index_2, table.values, item.slew, data)
            low, high = allowed(expected, bound)
            runs.append((item.test, None, data, high, low, expected, bound(expected)))
        chosen.append(dataclasses.replace(item, kind="ends", seeds=(), fixed=tuple(runs)))
    for item in checks:
        runs = []
        for kind, fixed, predicted in item.fixed:
            low, high = allowed(predicted, lambda value: BOUND_PS / 1e3)
            runs.append((kind, fixed, item.columns[0], high, low, predicted, BOUND_PS / 1e3))
        chosen.append(dataclasses.replace(item, kind="ends", test="contour", fixed=tuple(runs)))
    return chosen


ABOVE = "fails at the upper end of its bound"
BELOW = "passes a lattice step below the lower end of its bound"


def end_verdict(found, error):
    """(passed, reason) of one point decided at its ends."""
    if found is None:
        return False, error or "no verdict"
    if not found["upper"]:
        return False, ABOVE
    if not found["lower"]:
        return False, BELOW
    return True, ""


def unseen(corner, cell_names, jobs, contour_folder, root=ROOT, progress=None, ends=False, last_cell=()):
    """Every miss and pass of the unseen list; its runs never feed a table.

    With ends, each point is decided by runs at the two ends of its allowed
    interval instead of a bisection, which gives the same verdict wherever
    pass and fail are monotone, and no error to bin.
    """
    liberty_path = output_path(corner, root)
    if not liberty_path.is_file():
        raise CheckError(f"no Liberty {liberty_path}; run 'vicorner liberty' first")
    table_list = table_items(corner, cell_names, liberty_path, root, last_cell)
    checks = contour_checks(corner, cell_names, contour_folder, root)
    job = characterise.Job(corner, "extracted", str(Path(root).resolve()),
                           str(Path(root).resolve() / "build" / "cache.sqlite"))
    if ends:
        return unseen_ends(table_list, checks, job, jobs, progress)
    outcomes = characterise.run([item for item, _, _ in table_list] + checks, job, jobs, progress)

    results = []
    for (item, table, label), outcome in zip(table_list, outcomes):
        for data, value, error in zip(item.columns, outcome.values, outcome.errors):
            expected = bilinear(table.index_1, table.index_2, table.values, item.slew, data)
            limit = bound(value if value is not None else expected)
            results.append(Miss(f"{label} table", item.slew, data, expected, value, limit, error or ""))
    for item, outcome in zip(checks, outcomes[len(table_list):]):
        label = arc_label(item, "contour")
        for (kind, fixed, predicted), value, error in zip(item.fixed, outcome.values, outcome.errors):
            side = "setup" if kind == "contour-setup" else "hold"
            results.append(Miss(f"{label} {side} at {fixed:g} ns", item.slew, item.columns[0], predicted, value,
                                BOUND_PS / 1e3, error or ""))
    if not results:
        raise CheckError("the unseen list is empty")
    return results


def unseen_ends(table_list, checks, job, jobs, progress=None):
    items = end_items(table_list, checks)
    outcomes = characterise.run(items, job, jobs, progress)
    results = []
    labels = [label + " table" for _, _, label in table_list]
    labels += [arc_label(item, "contour") for item in checks]
    for item, label, outcome in zip(items, labels, outcomes):
        for run, found, error in zip(item.fixed, outcome.values, outcome.errors):
            kind, fixed, data, _, _, expected, limit = run
            passed, reason = end_verdict(found, error)
            name = label if fixed is None else f"{label} {'setup' if kind == 'contour-setup' else 'hold'} " \
                                               f"at {fixed:g} ns"
            results.append(Miss(name, item.slew, data, expected, None, limit, reason, passed))
    if not results:
        raise CheckError("the unseen list is empty")
    return results


def playback(corner, cell_names, jobs, folder, root=ROOT, progress=None):
    """Fixed contour points of the committed files, each on the pass boundary within B."""
    chosen = []
    for template, arc, level, path in contour_files(corner, cell_names, folder, root, required=True):
        grid = sorted(contour.by_grid_point(contour.read(path)).items())
        # the first, middle and last grid points of the file
        for (clock, data, side), points in [grid[position] for position in sorted({0, len(grid) // 2, len(grid) - 1})]:
            fit = contour.Fit(points)
            knee_hold, knee_setup = fit.knee()
            ordered = sorted(points, key=lambda point: point.hold_ns - point.setup_ns)
            nearest = min(ordered, key=lambda point: (point.hold_ns - knee_hold) ** 2
                          + (point.setup_ns - knee_setup) ** 2)
            runs = []
            for point in (ordered[0], nearest, ordered[-1]):
                along = (point.hold_ns - point.setup_ns) / 2 ** 0.5
                if abs(fit.local_slope(along)) <= 1:
                    kind, fixed, value = "contour-setup", point.hold_ns, point.setup_ns
                else:
                    kind, fixed, value = "contour-hold", point.setup_ns, point.hold_ns
                runs.append((kind, fixed, value, True))
                runs.append((kind, fixed, round(value - BOUND_PS / 1e3, 6), False))
            chosen.append(characterise.Item(
                "playback", template.cell, template.load_pf, template.fraction, template.thresholds, arc.pin,
                arc.related_pin, arc.edge, level=level, slew=clock, columns=(data,), fixed=tuple(runs),
                side=contour.parse_side(side)))
    if not chosen:
        raise CheckError("no contour file to play back")
    job = characterise.Job(corner, "extracted", str(Path(root).resolve()),
                           str(Path(root).resolve() / "build" / "cache.sqlite"))
    outcomes = characterise.run(chosen, job, jobs, progress)
    results = []
    for item, outcome in zip(chosen, outcomes):
        label = arc_label(item)
        for (kind, fixed, value, expect), verdict, error in zip(item.fixed, outcome.values, outcome.errors):
            side = "setup" if kind == "contour-setup" else "hold"
            results.append({"name": f"{label} {side} {value:.5f} ns at {fixed:.5f} ns", "clock_slew_ns": item.slew,
                            "data_slew_ns": item.columns[0], "expected": expect, "passed": verdict,
                            "error": error or ""})
    return results


def write_unseen(corner, results, markdown_path=None, root=ROOT, command=None):
    folder = Path(root) / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / f"unseen_{corner}.csv"
    with open(table_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("name", "clock_slew_ns", "data_slew_ns", "expected_ns", "direct_ns", "error_ps",
                         "limit_ps", "passed", "reason"))
        for miss in results:
            writer.writerow((miss.name, f"{miss.clock_slew_ns:g}", f"{miss.data_slew_ns:g}",
                             f"{miss.expected_ns:.5f}", "" if miss.direct_ns is None else f"{miss.direct_ns:.5f}",
                             "" if miss.error_ns is None else f"{miss.error_ns * 1e3:.3f}",
                             f"{miss.limit_ns * 1e3:.3f}", miss.passed, miss.reason))
    groups = {"table": [miss for miss in results if miss.name.endswith("table")],
              "contour": [miss for miss in results if "contour" in miss.name]}
    counts = {kind: report.bin_counts([miss.error_ns * 1e3 for miss in chosen if miss.error_ns is not None],
                                      ERROR_EDGES) for kind, chosen in groups.items()}
    plot = folder / f"unseen_{corner}.png"
    report.plot_histogram(plot, "unseen points", corner, [a + b for a, b in zip(*counts.values())],
                          ERROR_EDGES, "table or fit less direct bisection (ps)")
    at_ends = any(miss.decided is not None for miss in results)
    method = ("Each point that no table or fit was built from is decided by two runs at the ends of its bound "
              "around the written Liberty, interpolated bilinearly, or the contour fit, so no error is measured."
              if at_ends else
              "Direct bisections at points that no table or fit was built from are compared with the written "
              "Liberty, interpolated bilinearly, and with the contour fit.")
    lines = [f"# Unseen points at {corner}", "",
             f"{method} A table point passes within 5% or 2 ps, whichever is larger, and a contour point within "
             f"B = {BOUND_PS:g} ps. These runs never feed a table.", "",
             *report.run_table(root, command or f"vicorner check unseen --corner {corner}"), "",
             "| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |",
             "| --- | ---: | ---: | ---: | ---: | --- |"]
    for kind, chosen in groups.items():
        measured = [miss for miss in chosen if miss.error_ns is not None]
        worst = max(measured, key=lambda miss: abs(miss.error_ns), default=None)
        decided = [miss for miss in chosen if miss.decided is not None and miss.reason in ("", ABOVE, BELOW)]
        lines.append(f"| {kind} | {len(chosen)} | {sum(miss.passed for miss in chosen)} | "
                     f"{len(chosen) - len(measured) - len(decided)} | "
                     + (f"{worst.error_ns * 1e3:+.2f} | {worst.name} at {worst.clock_slew_ns:g}, "
                        f"{worst.data_slew_ns:g} ns |" if worst else "- | - |"))
    lines += ["", "| Error (ps) | table | contour |", "| --- | ---: | ---: |"]
    for position, label in enumerate(report.bin_labels(ERROR_EDGES)):
        lines.append(f"| {label} | {counts['table'][position]} | {counts['contour'][position]} |")
    misses = [miss for miss in results if not miss.passed]
    if misses:
        lines += ["", "## Misses", ""]
        lines += [f"- {miss.name} at {miss.clock_slew_ns:g}, {miss.data_slew_ns:g} ns: "
                  + (f"{miss.error_ns * 1e3:+.2f} ps against {miss.limit_ns * 1e3:.2f} ps"
                     if miss.error_ns is not None else miss.reason if miss.reason in (ABOVE, BELOW)
                     else f"no value ({miss.reason})") for miss in misses]
    lines.append("")
    markdown_path = Path(markdown_path) if markdown_path else folder / f"unseen_{corner}.md"
    markdown_path.write_text("\n".join(lines))
    return [table_path, plot, markdown_path]
