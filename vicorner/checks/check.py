"""Project gates: unseen points against the written tables, and contour playback."""

import csv
import dataclasses
import math
import shlex
from dataclasses import dataclass
from pathlib import Path

from .. import cells as cells_module
from .. import bisection, characterise, contour, libread, reporting
from ..interp import bilinear, bound
from ..libread import PAIRING, output_path

ROOT = Path(__file__).resolve().parents[2]
BOUND_PS = contour.BOUND_PS

# bins of the error in units of the bound, the last for a point whose runs failed
UNSEEN_BINS = ("< -1, miss", "[-1, -1/2)", "[-1/2, 0)", "[0, 1/2)", "[1/2, 1]", "> 1, miss", "no bin")
PLAYBACK_BINS = ("< -1", "[-1, -1/2)", "[-1/2, 0)", "[0, 1/2)", "[1/2, 1)", ">= 1", "no bin")
BIN_AXIS = "error in units of the bound"

# positions among a point's edges: those that only bin the error, and the two that decide a played point
UNSEEN_ADDED = (1, 2, 3)
PLAYBACK_ADDED = (0, 1, 3)
PLAYBACK_FIRST = (2, 4)
PLAYBACK_SHARES = (-1, -0.5, 0, 0.5, 1)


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
    placed: int = None          # the bin those runs placed the error in
    runs: dict = None           # their verdicts and cost at each edge

    @property
    def error_ns(self):
        return None if self.direct_ns is None else self.expected_ns - self.direct_ns

    @property
    def error_bin(self):
        """Position in UNSEEN_BINS, None where no bin holds the point."""
        if self.decided is not None:
            return self.placed
        return measured_bin(self.error_ns, self.limit_ns)

    @property
    def passed(self):
        if self.decided is not None:
            return self.decided
        return self.direct_ns is not None and abs(self.error_ns) <= self.limit_ns + 1e-12


def measured_bin(error_ns, limit_ns):
    """The bin of a bisected error, closed at both ends of the bound as the gate is."""
    if error_ns is None:
        return None
    slack = 1e-12
    if error_ns < -limit_ns - slack:
        return 0
    for position, share in enumerate((-0.5, 0.0, 0.5), start=1):
        if error_ns < share * limit_ns - slack:
            return position
    return 4 if error_ns <= limit_ns + slack else 5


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
        tables = libread.read_tables(liberty_path)
    except libread.LibertyError as exc:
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
                path = contour.contour_path(corner.name, name, arc, level, folder)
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


def lattice_edge(expected_ns, limit, share, lattice_ps=bisection.LATTICE_PS):
    """The highest lattice value v in ns where expected_ns - v is at least share * limit(v).

    The error of a boundary on the lattice is expected_ns less the boundary,
    in units of the bound at the boundary. A boundary at or below this value
    has an error of at least share, one above it less, so a run here that
    passes places the error at or above the edge. A lattice value on an edge
    therefore belongs to the bin above it. The error falls as the value
    rises, for a fixed bound and for 5% or 2 ps alike, so the values that
    qualify are every lattice value up to this one.
    """
    def qualifies(step):
        value = step * lattice_ps / 1e3
        return expected_ns - value >= share * limit(value) - 1e-12

    step = math.floor((expected_ns - share * limit(expected_ns)) * 1e3 / lattice_ps)
    while not qualifies(step):
        step -= 1
    while qualifies(step + 1):
        step += 1
    return round(step * lattice_ps / 1e3, 9)


def end_edges(expected_ns, limit):
    """The five values a point runs at, highest first.

    They are the upper end of the allowed interval, the edges of the error
    at -1/2, 0 and +1/2 of the bound, and a lattice step below the lower end.
    A boundary above the first lies below -1, and one at or below the last
    above +1.
    """
    low, high = bisection.allowed(expected_ns, limit)
    edges = (high, *(lattice_edge(expected_ns, limit, share) for share in (-0.5, 0.0, 0.5)),
             round(low - bisection.LATTICE_PS / 1e3, 9))
    if any(after >= before for before, after in zip(edges, edges[1:])):
        raise CheckError(f"the edges of {expected_ns:.5f} ns do not fall: {edges}")
    return edges


def end_items(table_list, checks):
    """The unseen list as runs at the edges of each point's bound."""
    chosen = []
    for item, table, _ in table_list:
        runs = []
        for data in item.columns:
            expected = bilinear(table.index_1, table.index_2, table.values, item.slew, data)
            runs.append((item.test, None, data, end_edges(expected, bound), expected, bound(expected)))
        chosen.append(dataclasses.replace(item, kind="ends", seeds=(), fixed=tuple(runs)))
    for item in checks:
        runs = []
        for kind, fixed, predicted in item.fixed:
            edges = end_edges(predicted, lambda value: BOUND_PS / 1e3)
            runs.append((kind, fixed, item.columns[0], edges, predicted, BOUND_PS / 1e3))
        chosen.append(dataclasses.replace(item, kind="ends", test="contour", fixed=tuple(runs)))
    return chosen


def found_bin(found, error):
    """The bin the runs of one point placed its error in, None where a run failed or none placed it."""
    if error or found is None:
        return None
    return bisection.place(found["verdicts"])


def unseen(corner, cell_names, jobs, contour_folder, root=ROOT, progress=None, ends=False, last_cell=()):
    """Every miss and pass of the unseen list; its runs never feed a table.

    With ends, each point is decided by runs at the two ends of its allowed
    interval instead of a bisection, which gives the same verdict wherever
    pass and fail are monotone, and two more runs bin its error in quarters
    of the bound.
    """
    liberty_path = output_path(corner.name, root)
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
            kind, fixed, data, _, expected, limit = run
            passed, reason = bisection.end_verdict(found, error)
            name = label if fixed is None else f"{label} {'setup' if kind == 'contour-setup' else 'hold'} " \
                                               f"at {fixed:g} ns"
            results.append(Miss(name, item.slew, data, expected, None, limit, reason, passed,
                                found_bin(found, error), found))
    if not results:
        raise CheckError("the unseen list is empty")
    return results


def playback_edges(value_ns):
    """The five values a played point runs at, highest first: its value less -B to +B in steps of B/2.

    A boundary above the first has an error below -B, and one at or below
    the last an error of B or more. The values are offsets of the contour's
    own, so they lie on the lattice wherever it does, which it does on the
    side its trace bisected.
    """
    return tuple(round(value_ns - share * BOUND_PS / 1e3, 6) for share in PLAYBACK_SHARES)


def playback_verdict(found, error):
    """(passed, reason) of a played point: it passes at the contour's value and fails B short of it."""
    if error or found is None:
        return False, error or "no verdict"
    verdicts = found["verdicts"]
    if not verdicts[PLAYBACK_FIRST[0]]:
        return False, "fails at the contour's value"
    if verdicts[PLAYBACK_FIRST[1]]:
        return False, "passes B short of the contour's value"
    return True, ""


def playback(corner, cell_names, jobs, folder, root=ROOT, progress=None):
    """Fixed contour points of the committed files, each on the pass boundary within B, with its error binned."""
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
                runs.append((kind, fixed, playback_edges(value), PLAYBACK_FIRST))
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
        for (kind, fixed, edges, _), found, error in zip(item.fixed, outcome.values, outcome.errors):
            value = edges[PLAYBACK_FIRST[0]]
            side = "setup" if kind == "contour-setup" else "hold"
            passed, reason = playback_verdict(found, error)
            results.append({"name": f"{label} {side} {value:.5f} ns at {fixed:.5f} ns", "clock_slew_ns": item.slew,
                            "data_slew_ns": item.columns[0], "value_ns": value, "passed": passed,
                            "reason": reason, "bin": found_bin(found, error), "runs": found})
    return results


def count_bins(positions):
    """Points in each bin, the last count those without one."""
    counts = [0] * len(UNSEEN_BINS)
    for position in positions:
        counts[-1 if position is None else position] += 1
    return counts


def cost(found_runs, added):
    """(transients, cached runs, seconds) of the runs at the positions in added, and of the runs at every edge."""
    extra, every = (0, 0, 0.0), (0, 0, 0.0)
    for runs in filter(None, found_runs):
        for position in range(len(runs["verdicts"])):
            spent = (runs["transients"][position], runs["hits"][position], runs["seconds"][position])
            every = tuple(map(sum, zip(every, spent)))
            if position in added:
                extra = tuple(map(sum, zip(extra, spent)))
    return extra, every


def cost_sentence(spent, what, aside):
    (transients, hits, seconds), (all_transients, all_hits, all_seconds) = spent
    return (f"The runs {what} took {transients} transients and {hits} cached runs in {seconds:.1f} worker-seconds, "
            f"of {all_transients} transients and {all_hits} cached runs in {all_seconds:.1f} worker-seconds at "
            f"all edges ({aside} aside).")


def plot_bins(path, title, labels, series):
    """Bars of the points in each bin, one colour a kind, with the counts on them."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(9, 4))
    width = 0.8 / len(series)
    for number, (kind, counts) in enumerate(series.items()):
        places = [position + (number - (len(series) - 1) / 2) * width for position in range(len(labels))]
        bars = axes.bar(places, counts, width, label=f"{kind}, {sum(counts)} points")
        axes.bar_label(bars, fontsize=8)
    axes.set_xticks(range(len(labels)), labels, rotation=30, ha="right", fontsize=8)
    axes.set_xlabel(BIN_AXIS)
    axes.set_ylabel("points")
    axes.yaxis.get_major_locator().set_params(integer=True)
    if not any(sum(counts) for counts in series.values()):
        axes.set_ylim(0, 1)
    axes.legend(fontsize=8)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def unseen_bins(results):
    """Bin counts of the table and the contour points."""
    return {"table": count_bins(miss.error_bin for miss in results if miss.name.endswith("table")),
            "contour": count_bins(miss.error_bin for miss in results if "contour" in miss.name)}


def write_unseen(corner, results, markdown_path=None, root=ROOT, command=None):
    folder = Path(root) / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / f"unseen_{corner}.csv"
    with open(table_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("name", "clock_slew_ns", "data_slew_ns", "expected_ns", "direct_ns", "error_ps",
                         "limit_ps", "error_bin", "passed", "reason"))
        for miss in results:
            writer.writerow((miss.name, f"{miss.clock_slew_ns:g}", f"{miss.data_slew_ns:g}",
                             f"{miss.expected_ns:.5f}", "" if miss.direct_ns is None else f"{miss.direct_ns:.5f}",
                             "" if miss.error_ns is None else f"{miss.error_ns * 1e3:.3f}",
                             f"{miss.limit_ns * 1e3:.3f}",
                             UNSEEN_BINS[-1 if miss.error_bin is None else miss.error_bin], miss.passed, miss.reason))
    groups = {"table": [miss for miss in results if miss.name.endswith("table")],
              "contour": [miss for miss in results if "contour" in miss.name]}
    quarters = unseen_bins(results)
    plot = folder / f"unseen_{corner}.png"
    plot_bins(plot, f"unseen points at {corner}: {BIN_AXIS}", UNSEEN_BINS, quarters)
    written = [table_path, plot]
    at_ends = any(miss.decided is not None for miss in results)
    if at_ends:
        method = ("Each point that no table or fit was built from is decided by two runs at the ends of its allowed "
                  "interval on the 0.25 ps lattice around the written Liberty, interpolated bilinearly, or the "
                  "contour fit. A point inside then runs at the table's or fit's value, rounded down onto the "
                  "lattice, and at half the bound to the side that run leaves open, which places its error (table "
                  "or fit less the boundary) in one of four bins half the bound wide. These two runs never change "
                  "the verdict. A point that fails at the upper end has an error below -1, and one that passes a "
                  "lattice step below the lower end above +1. A run that cannot be simulated fails its point and "
                  "leaves it without a bin.")
    else:
        method = ("Direct bisections at points that no table or fit was built from are compared with the written "
                  "Liberty, interpolated bilinearly, and with the contour fit.")
    lines = [f"# Unseen points at {corner}", "",
             f"{method} A table point passes within 5% or 2 ps, whichever is larger, and a contour point within "
             f"B = {BOUND_PS:g} ps. These runs never feed a table.", "",
             *reporting.run_table(root, command or f"vicorner check unseen --corner {corner}"), "",
             "| Kind | Points | Passed | Failed runs | Worst error (ps) | Worst point |",
             "| --- | ---: | ---: | ---: | ---: | --- |"]
    for kind, chosen in groups.items():
        measured = [miss for miss in chosen if miss.error_ns is not None]
        worst = max(measured, key=lambda miss: abs(miss.error_ns), default=None)
        decided = [miss for miss in chosen
                   if miss.decided is not None and miss.reason in ("", bisection.ABOVE, bisection.BELOW)]
        lines.append(f"| {kind} | {len(chosen)} | {sum(miss.passed for miss in chosen)} | "
                     f"{len(chosen) - len(measured) - len(decided)} | "
                     + (f"{worst.error_ns * 1e3:+.2f} | {worst.name} at {worst.clock_slew_ns:g}, "
                        f"{worst.data_slew_ns:g} ns |" if worst else "- | - |"))
    lines += ["", "## Error in units of the bound", "",
              "The error of a point is the table's or the fit's value less the boundary, in units of the point's "
              "own bound: 5% of the boundary or 2 ps, whichever is larger, for a table point and B for a contour "
              "point. A bin holds its lower edge, and the bins at -1 and +1 hold the ends of the bound. A point "
              "without a bin failed to simulate.", "",
              "| Error in units of the bound | table | contour |", "| --- | ---: | ---: |"]
    lines += [f"| {label} | {quarters['table'][position]} | {quarters['contour'][position]} |"
              for position, label in enumerate(UNSEEN_BINS)]
    if at_ends:
        lines += ["", cost_sentence(cost([miss.runs for miss in results], UNSEEN_ADDED),
                                    "at the middle and the quarter", "deck loads")]
    if any(miss.error_ns is not None for miss in results):
        errors = {kind: [miss.error_ns * 1e3 for miss in chosen if miss.error_ns is not None]
                  for kind, chosen in groups.items()}
        # one set of edges for both kinds, chosen so the outer bins hold at most 5% of all the errors
        edges = reporting.choose_edges(errors["table"] + errors["contour"])
        counts = {kind: reporting.bin_counts(values, edges) for kind, values in errors.items()}
        ps_plot = folder / f"unseen_{corner}_ps.png"
        reporting.plot_histogram(ps_plot, "unseen points", corner, [a + b for a, b in zip(*counts.values())],
                              edges, "table or fit less direct bisection (ps)")
        written.append(ps_plot)
        lines += ["", "| Error (ps) | table | contour |", "| --- | ---: | ---: |"]
        for position, label in enumerate(reporting.bin_labels(edges)):
            lines.append(f"| {label} | {counts['table'][position]} | {counts['contour'][position]} |")
    misses = [miss for miss in results if not miss.passed]
    if misses:
        lines += ["", "## Misses", ""]
        lines += [f"- {miss.name} at {miss.clock_slew_ns:g}, {miss.data_slew_ns:g} ns: "
                  + (f"{miss.error_ns * 1e3:+.2f} ps against {miss.limit_ns * 1e3:.2f} ps"
                     if miss.error_ns is not None else miss.reason if miss.reason in (bisection.ABOVE, bisection.BELOW)
                     else f"no value ({miss.reason})") for miss in misses]
    lines.append("")
    markdown_path = Path(markdown_path) if markdown_path else folder / f"unseen_{corner}.md"
    markdown_path.write_text("\n".join(lines))
    return written + [markdown_path]


def write_playback(corner, results, root=ROOT, command=None, stat=()):
    folder = Path(root) / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / f"playback_{corner}.csv"
    with open(table_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("name", "clock_slew_ns", "data_slew_ns", "value_ns",
                         *(f"passes_at_{run}" for run in ("value+B", "value+B/2", "value", "value-B/2", "value-B")),
                         "error_bin", "passed", "reason"))
        for result in results:
            verdicts = result["runs"]["verdicts"] if result["runs"] else [None] * len(PLAYBACK_SHARES)
            writer.writerow((result["name"], f"{result['clock_slew_ns']:g}", f"{result['data_slew_ns']:g}",
                             f"{result['value_ns']:.5f}", *("" if verdict is None else verdict for verdict in verdicts),
                             PLAYBACK_BINS[-1 if result["bin"] is None else result["bin"]], result["passed"],
                             result["reason"]))
    counts = count_bins(result["bin"] for result in results)
    plot = folder / f"playback_{corner}.png"
    plot_bins(plot, f"contour playback at {corner}: {BIN_AXIS}", PLAYBACK_BINS, {"contour": counts})
    lines = [f"# Contour playback at {corner}", "",
             "Fixed points of the committed contour files are simulated at the first, middle and last grid point "
             "of each file: the first and last points along the curve and the point nearest the knee. The side "
             "the curve depends on least is run, at the contour's value and B short of it, and a point passes "
             f"when it passes at its value and fails B short (B = {BOUND_PS:g} ps).", "",
             "One more run B/2 short of the value, or where the value fails up to two at B/2 and B beyond it, "
             "places each point's error (the contour's value less the boundary) in bins of B/2 from -B to +B, "
             "with overflow beyond. These runs never change the verdict. The verdict "
             "is one-sided, because a contour value is the pass end of a bisection, so the two bins below 0 hold "
             "misses of it, as do both overflow bins. A bin holds its lower edge, so an error of exactly B, which "
             "passes B short, lies in the upper overflow bin. A run that cannot be simulated fails its point and leaves it "
             "without a bin.", "",
             *reporting.run_table(root, command or f"vicorner check playback --corner {corner}"), "",
             "| Points | Passed | Failed runs |", "| ---: | ---: | ---: |",
             f"| {len(results)} | {sum(result['passed'] for result in results)} | "
             f"{sum(1 for result in results if result['bin'] is None)} |", "",
             "| Error in units of B | points |", "| --- | ---: |"]
    lines += [f"| {label} | {count} |" for label, count in zip(PLAYBACK_BINS, counts)]
    lines += ["", cost_sentence(cost([result["runs"] for result in results], PLAYBACK_ADDED),
                                "that bin the error", "d_ref runs and deck loads")]
    misses = [result for result in results if not result["passed"]]
    if misses:
        lines += ["", "## Misses", ""]
        lines += [f"- {result['name']} at {result['clock_slew_ns']:g}, {result['data_slew_ns']:g} ns: "
                  f"{result['reason']}" for result in misses]
    lines += ["", "## Statistical corners", "",
              "Each record of a statistical corner that an ordered search wrote under corners/stat for these "
              "cells at this corner is expanded from the kit into a corner file under build/stat, once every "
              "term's value agrees with the record's. The file is read as the cell's netlist in a deck of its "
              "own and bisected afresh from the unseeded bracket. It passes within "
              f"B = {BOUND_PS:g} ps of the value that its search reported.", ""]
    if stat:
        lines += ["| Record | Reported (ps) | Bisected (ps) | Difference (ps) | Transients | Cached runs | Verdict |",
                  "| --- | ---: | ---: | ---: | ---: | ---: | --- |"]
        for result in stat:
            value = "-" if result["value_ps"] is None else f"{result['value_ps']:.2f}"
            error = "-" if result["error_ps"] is None else f"{result['error_ps']:+.2f}"
            lines.append(f"| {result['path'].name} | {result['reported_ps']:.2f} | {value} | {error} | "
                         f"{result['transients']} | {result['hits']} | "
                         f"{'pass' if result['passed'] else 'MISS: ' + result['reason']} |")
    else:
        lines.append("No record.")
    lines.append("")
    markdown_path = folder / f"playback_{corner}.md"
    markdown_path.write_text("\n".join(lines))
    return [table_path, plot, markdown_path]


def command_check(args, root):
    def progress(outcome):
        failed = sum(1 for error in outcome.errors if error)
        print(f"  w{outcome.worker:02d} {outcome.item.name:64s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached" + (f"  {failed} FAILED" if failed else ""), flush=True)

    names = cells_module.full_names(args.cells)
    if args.check == "unseen":
        last_cell = cells_module.full_names(args.last_cell) if args.last_cell else ()
        results = unseen(args.corner, names, args.jobs, root / args.contours, progress=progress, ends=args.ends,
                         last_cell=last_cell)
        command = ["vicorner", "check", "unseen", *args.cells, "--corner", args.corner.name, "--contours",
                   args.contours] + (["--ends"] if args.ends else []) + \
            (["--last-cell", *args.last_cell] if args.last_cell else []) + \
            (["--markdown", args.markdown] if args.markdown else [])
        written = write_unseen(args.corner, results, args.markdown, command=shlex.join(command))
        misses = [result for result in results if not result.passed]
        for kind in ("table", "contour"):
            chosen = [result for result in results if kind in result.name]
            measured = [result for result in chosen if result.error_ns is not None]
            worst = max((abs(result.error_ns) for result in measured), default=0.0)
            if args.ends:
                print(f"unseen {kind} points: {len(chosen)}, decided at the ends of their bounds")
            else:
                print(f"unseen {kind} points: {len(chosen)}, {len(chosen) - len(measured)} without a value, "
                      f"worst error {worst * 1e3:.2f} ps")
        quarters = unseen_bins(results)
        print(f"  {BIN_AXIS:28s} {'table':>6s} {'contour':>8s}")
        for label, tables, contours in zip(UNSEEN_BINS, quarters["table"], quarters["contour"]):
            print(f"  {label:28s} {tables:6d} {contours:8d}")
        if args.ends:
            print(cost_sentence(cost([result.runs for result in results], UNSEEN_ADDED),
                                "at the middle and the quarter", "deck loads"))
        for miss in misses:
            detail = (f"{miss.error_ns * 1e3:+.2f} ps against {miss.limit_ns * 1e3:.2f} ps"
                      if miss.error_ns is not None else miss.reason if miss.decided is not None
                      else f"no value: {miss.reason}")
            print(f"  MISS {miss.name} at {miss.clock_slew_ns:g}, {miss.data_slew_ns:g} ns: {detail}")
        for path in written:
            path = Path(path).resolve()
            print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
        print(f"unseen: {'FAIL' if misses else 'PASS'}, {len(misses)} of {len(results)} points missed")
        return 1 if misses else 0
    from ..statistics import hsmc
    results = playback(args.corner, names, args.jobs, root / args.contours, progress=progress)
    stat_files = hsmc.stat_files(names, args.corner, root)
    stat = hsmc.playback(stat_files, args.jobs, root)
    command = ["vicorner", "check", "playback", *args.cells, "--corner", args.corner.name, "--contours", args.contours]
    written = write_playback(args.corner, results, command=shlex.join(command), stat=stat)
    counts = count_bins(result["bin"] for result in results)
    print(f"  {BIN_AXIS + ' (B)':28s} {'points':>6s}")
    for label, count in zip(PLAYBACK_BINS, counts):
        print(f"  {label:28s} {count:6d}")
    print(cost_sentence(cost([result["runs"] for result in results], PLAYBACK_ADDED),
                        "that bin the error", "d_ref runs and deck loads"))
    misses = [result for result in results if not result["passed"]]
    for miss in misses:
        print(f"  MISS {miss['name']} at {miss['clock_slew_ns']:g}, {miss['data_slew_ns']:g} ns: {miss['reason']}")
    print(f"statistical corners at {args.corner}: {len(stat)}")
    for result in stat:
        shown = "no value" if result["value_ps"] is None else f"{result['value_ps']:.2f} ps"
        print(f"  {'pass' if result['passed'] else 'MISS'} {result['path'].name}: bisected afresh {shown}, "
              f"reported {result['reported_ps']:.2f} ps" + (f" ({result['reason']})" if result["reason"] else ""))
    stat_misses = [result for result in stat if not result["passed"]]
    for path in written:
        path = Path(path).resolve()
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    print(f"playback: {'FAIL' if misses or stat_misses else 'PASS'}, {len(misses)} of {len(results)} points off the "
          f"pass boundary of their contour files, {len(stat_misses)} of {len(stat)} statistical corners more than "
          f"B from their search")
    return 1 if misses or stat_misses else 0


def command_check_statistics(args, root):
    from ..statistics import montecarlo
    names = cells_module.full_names(args.cells) if args.cells else list(montecarlo.expected_cells(args.corner))
    if not names:
        print(f"statistics: FAIL, no cells are expected at {args.corner}, and none were named")
        return 1
    checks = montecarlo.statistics(args.corner, names, args.jobs, root)
    for found in checks:
        short = found.cell.removeprefix("sky130_fd_sc_hd__")
        print(f"{short}: {found.path.relative_to(root) if found.path else 'no Monte Carlo result'}")
        for result in found.replays:
            shown = "no value" if result["value_ps"] is None else f"{result['value_ps']:.2f} ps"
            print(f"  {'pass' if result['passed'] else 'MISS'} point {result['index']}: bisected afresh {shown}, "
                  f"committed {result['committed_ps']:.2f} ps" + (f" ({result['reason']})" if result["reason"] else ""))
        for result in found.playback:
            shown = "no value" if result["value_ps"] is None else f"{result['value_ps']:.2f} ps"
            print(f"  {'pass' if result['passed'] else 'MISS'} 3-sigma point {result['path'].name}: bisected afresh "
                  f"{shown}, reported {result['reported_ps']:.2f} ps" +
                  (f" ({result['reason']})" if result["reason"] else ""))
        if found.estimate:
            estimate = found.estimate
            print(f"  Monte Carlo of {estimate.count}: Cornish-Fisher {estimate.quantile_ps:.2f} ps, "
                  f"{estimate.label} {estimate.low_ps:.2f} to {estimate.high_ps:.2f} ps; mean + 3 sd "
                  f"{estimate.plain_ps:.2f} ps")
        if found.verdict:
            print(f"  search {found.search_ps:.2f} ps ({found.search_path.name}): "
                  f"{'pass' if found.verdict.passed else 'MISS'}, {found.verdict.line}")
        for problem in found.problems:
            print(f"  FAIL {problem}")
        if found.skipped:
            print("  not simulated, because another input of the gate is at fault")
    failed = [found for found in checks if not found.passed and not found.skipped]
    skipped = sum(found.skipped for found in checks)
    print(f"statistics: {'FAIL' if failed or skipped else 'PASS'}, {len(failed)} of {len(checks)} Monte Carlo results "
          f"failed" + (f", {skipped} not simulated" if skipped else ""))
    return 1 if failed or skipped else 0
