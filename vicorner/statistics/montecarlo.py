"""Plain Monte Carlo of one constraint over the first points of an ordered search's population, and its gate."""

import math
import shlex
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cells as cells_module
from .. import characterise, contour, corners, kit, reporting
from . import headers, hsmc, points, quantile, search

ROOT = Path(__file__).resolve().parents[2]
COUNT = 200
RUNS = Path("runs")
HEADER_KEYS = ("cell", "corner", "arc", "clock_slew_ns", "data_slew_ns", "load_pf", "population", "seed", "count",
               "nominal_ps", "commit", "date")
# the cells whose Monte Carlo and search the statistics gate expects at a corner; a missing one fails it
EXPECTED = {"tt_025C_1v80": ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1")}


class MonteCarloError(RuntimeError):
    pass


def stem(target):
    return (f"montecarlo_{target.short}_{target.pin}_{target.edge}_{target.test}_{target.clock_slew:g}ns_"
            f"{target.data_slew:g}ns_{target.corner.name}")


def result_path(target, root=ROOT):
    """runs/montecarlo_CELL_PIN_EDGE_TEST_CLOCKns_DATAns_CORNER.csv, the committed result that the gate reads."""
    return Path(root) / RUNS / f"{stem(target)}.csv"


def search_points_path(target, root=ROOT):
    """The CSV of the simulated points of the search's release run of the same arc (make hsmc)."""
    return Path(root) / RUNS / f"hsmc_{target.short}_{target.pin}_{target.edge}_{target.test}_{target.corner.name}.csv"


def result_files(cell_names, corner, root=ROOT):
    found = []
    for name in cell_names:
        short = name.removeprefix("sky130_fd_sc_hd__")
        found += sorted((Path(root) / RUNS).glob(f"montecarlo_{short}_*_{corner.name}.csv"))
    return found


# the run

@dataclass
class Run:
    target: hsmc.Target
    population: int
    seed: int
    count: int
    load_pf: float = None
    nominal_ps: float = None
    values: dict = field(default_factory=dict)      # index: value in ps
    failed: dict = field(default_factory=dict)      # index: reason
    transients: int = 0
    hits: int = 0
    worker_seconds: float = 0.0
    wall_seconds: float = 0.0
    source: "Record" = None                         # the committed result the values were read from

    @property
    def passed(self):
        return not self.failed and len(self.values) == self.count

    def failure_line(self):
        where = "; ".join(f"point {index} ({reason})" for index, reason in sorted(self.failed.items()))
        return f"{len(self.failed)} of {self.count} points have no value: {where}"


def checked_plan(population, seed, count):
    search.checked_whole("the population", population, 1)
    search.checked_seed(seed)
    search.checked_whole("the count", count, 3)
    if count > population:
        raise MonteCarloError(f"{count} points do not fit a population of {population:,}")


def run(target, population, seed, count=COUNT, jobs=1, root=ROOT, progress=None):
    """Points 0 to count - 1 of the population, in population order, each one bisection seeded at the nominal value.

    The points are those of hsmc.run_search with the same seed, whose
    population of N points begins with these, and they run through the same
    workers and cache, seeded as its start and audit points are.
    """
    checked_plan(population, seed, count)
    root = Path(root)
    began = time.perf_counter()
    _, table, template = hsmc.prepare(target, root)
    z = points.draw(table.rows, seed, count)
    found = Run(target, population, seed, count, template.load_pf)
    job = characterise.Job(target.corner, "extracted", str(root.resolve()),
                           str(root.resolve() / "build" / "cache.sqlite"))
    characterise.preflight(job, [target.cell])

    def counted(outcome):
        found.transients += outcome.transients
        found.hits += outcome.hits
        found.worker_seconds += outcome.seconds
        if progress and outcome.item.point is not None:
            progress(outcome)

    with characterise.pool(job, jobs) as kept:
        nominal, error = hsmc.value_of(characterise.run(
            [hsmc.probe_item(template, target, hsmc.NOMINAL_SEED_PS, None)], job, progress=counted, pool=kept)[0])
        if nominal is None:
            raise MonteCarloError(f"{target.short} {target.arc} at {target.corner} has no nominal value: {error}")
        found.nominal_ps = nominal
        items = [hsmc.probe_item(template, target, nominal, points.Point(target.cell, target.corner, table.rows,
                                                                          tuple(z[index]), seed, index))
                 for index in range(count)]
        outcomes = characterise.run(items, job, progress=counted, pool=kept)
    for index, outcome in enumerate(outcomes):
        value, error = hsmc.value_of(outcome)
        if value is None:
            found.failed[index] = error
        else:
            found.values[index] = value
    found.wall_seconds = time.perf_counter() - began
    return found


# the result file

def write_result(found, path, root=ROOT):
    """The run's values as a CSV with its header in '# key: value' lines; a failed point's value is empty."""
    target = found.target
    header = headers.facts(target, found.load_pf, found.population, found.seed, found.count, found.nominal_ps, root)
    rows = [f"{index},{headers.value_text(found.values.get(index))}" for index in range(found.count)]
    return headers.write(path, "Written by vicorner montecarlo (vicorner/montecarlo.py), points 0 to count - 1 of "
                         "the population in population order.", header, HEADER_KEYS, f"index,{target.test}_ps", rows)


@dataclass(frozen=True)
class Record:
    """A committed Monte Carlo result."""
    path: Path
    target: hsmc.Target
    load_pf: float
    population: int
    seed: int
    count: int
    nominal_ps: float
    commit: str
    date: str
    values: tuple                                   # value of point i at position i


def read_result(path):
    """The header and values of a Monte Carlo result; raises naming the file and the key or point at fault."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such Monte Carlo result")
    lines = headers.whole_lines(path, MonteCarloError)
    found, body = headers.fields(path, lines, "#", HEADER_KEYS, MonteCarloError)

    def number(key, kind):
        try:
            value = kind(found[key])
        except ValueError:
            raise MonteCarloError(f"{path}: {key} '{found[key]}' is not a {'whole ' if kind is int else ''}number") \
                from None
        if kind is float and not math.isfinite(value):
            raise MonteCarloError(f"{path}: {key} '{found[key]}' is not a finite number")
        return value

    clock, data, load, nominal = (number(key, float) for key in ("clock_slew_ns", "data_slew_ns", "load_pf",
                                                                  "nominal_ps"))
    population, seed, count = (number(key, int) for key in ("population", "seed", "count"))
    try:
        checked_plan(population, seed, count)
        pin, edge, test = found["arc"].split()
        target = hsmc.Target(found["cell"], corners.Corner.named(found["corner"]), test, pin, edge, clock, data)
    except ValueError:
        raise MonteCarloError(f"{path}: arc '{found['arc']}' is not 'PIN EDGE TEST'") from None
    except (search.SearchError, MonteCarloError, hsmc.HsmcError, corners.CornerError, kit.KitError) as exc:
        raise MonteCarloError(f"{path}: {exc}") from None

    # the rows: every point 0 to count - 1 once, in order, each with its value
    column = f"index,{test}_ps"
    if body >= len(lines) or lines[body].strip() != column:
        shown = lines[body].strip() if body < len(lines) else "missing"
        raise MonteCarloError(f"{path}: the column row is '{shown}', not '{column}'")
    values = []
    for line_number, line in enumerate(lines[body + 1:], body + 2):
        if not line.strip():
            continue
        words = line.split(",")
        if len(words) != 2:
            raise MonteCarloError(f"{path}:{line_number}: '{line}' is not 'index,value'")
        if not headers.WHOLE.match(words[0]):
            raise MonteCarloError(f"{path}:{line_number}: index '{words[0]}' is not a whole number")
        index = int(words[0])
        if index < len(values):
            raise MonteCarloError(f"{path}:{line_number}: point {index} is given twice or out of order")
        if index != len(values):
            raise MonteCarloError(f"{path}:{line_number}: point {index} follows point {len(values) - 1}, so point "
                                  f"{len(values)} is missing")
        if index >= count:
            raise MonteCarloError(f"{path}:{line_number}: point {index} lies past the {count} points the header gives")
        if not words[1].strip():
            raise MonteCarloError(f"{path}:{line_number}: point {index} has no {test}, so its run did not finish")
        try:
            value = float(words[1])
        except ValueError:
            raise MonteCarloError(f"{path}:{line_number}: the {test} of point {index}, '{words[1]}', is not a number") \
                from None
        if not math.isfinite(value):
            raise MonteCarloError(f"{path}:{line_number}: the {test} of point {index} is not finite")
        if not headers.fixed(words[1], headers.DECIMALS):
            raise MonteCarloError(f"{path}:{line_number}: the {test} of point {index}, '{words[1]}', is not written "
                                  f"with {headers.DECIMALS} decimals, so the line was cut or edited")
        values.append(value)
    if len(values) != count:
        raise MonteCarloError(f"{path}: {len(values)} of the {count} points the header gives, so the file is "
                              "truncated or its run did not finish")
    return Record(path, target, load, population, seed, count, nominal, found["commit"], found["date"],
                  tuple(values))


def from_result(record, target, population, seed, count=COUNT):
    """A finished run holding a committed result's values, for a report without simulation.

    The result must be of the target, population, seed and count asked
    for, so that its report names the run that made the values.
    """
    asked = {"cell": target.cell, "corner": target.corner.name, "arc": target.arc, "clock slew": target.clock_slew,
             "data slew": target.data_slew, "population": population, "seed": seed, "count": count}
    held = {"cell": record.target.cell, "corner": record.target.corner.name, "arc": record.target.arc,
            "clock slew": record.target.clock_slew, "data slew": record.target.data_slew,
            "population": record.population, "seed": record.seed, "count": record.count}
    differences = [f"{name} {held[name]} against {asked[name]}" for name in asked if held[name] != asked[name]]
    if differences:
        raise MonteCarloError(f"{record.path}: not the run asked for: {', '.join(differences)}")
    return Run(target, population, seed, count, record.load_pf, record.nominal_ps, dict(enumerate(record.values)),
               source=record)


def read_search_points(path):
    """The simulated values of a search's CSV in the order of the runs, or None where there is no file."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        simulated = hsmc.read_csv(path)
    except hsmc.HsmcError as exc:
        raise MonteCarloError(str(exc)) from None
    return [value for _, value, _ in simulated.rows if value is not None]


# the search the result is compared with

def matching_search(target, population, seed, origin, root=ROOT):
    """(path, stat, noted) of the search record of the same arc and slews, or raises naming what is missing."""
    candidates = hsmc.stat_files([target.cell], target.corner, root)
    for path in candidates:
        stat, noted = hsmc.read_search(path)
        if (noted.pin, noted.edge, noted.test, noted.clock_slew, noted.data_slew) != \
                (target.pin, target.edge, target.test, target.clock_slew, target.data_slew):
            continue
        differences = [f"{name} {theirs} against {ours}" for name, theirs, ours in (
            ("cell", stat.cell, target.cell), ("corner", stat.corner, target.corner),
            ("population", noted.population, population), ("seed", stat.seed, seed)) if theirs != ours]
        if differences:
            raise MonteCarloError(f"{origin}: its search record {path} is of another population: "
                                  f"{', '.join(differences)}")
        return path, stat, noted
    raise MonteCarloError(f"{origin}: no search record of {target.short} {target.arc} at "
                          f"{target.clock_slew:g} ns, {target.data_slew:g} ns and {target.corner} among "
                          f"{len(candidates)} of the cell under {points.STAT_FOLDER}")


# replay of fixed points by fresh bisections

def replay_indices(values):
    """Point 0, the point of the largest value and the point of the smallest, ties to the lower index, distinct.

    The extremes weigh most in the deviation and the skewness, so an edit
    that moves a value past either one is replayed.
    """
    largest = sorted(range(len(values)), key=lambda index: (-values[index], index))
    smallest = sorted(range(len(values)), key=lambda index: (values[index], index))
    chosen = [0]
    for ranked in (largest, smallest):
        chosen.append(next(index for index in ranked if index not in chosen))
    return chosen


def replay(record, indices, jobs=1, root=ROOT, progress=None):
    """Fresh bisections of the record's points, in a cache of their own so that every run is simulated.

    Each starts from the unseeded bracket, as the nominal bisection does,
    and passes within B of the committed value.
    """
    root = Path(root).resolve()
    target = record.target
    _, table, template = hsmc.prepare(target, root)
    z = points.draw(table.rows, record.seed, max(indices) + 1)
    items = [hsmc.probe_item(template, target, hsmc.NOMINAL_SEED_PS,
                             points.Point(target.cell, target.corner, table.rows, tuple(z[index]), record.seed,
                                          index)) for index in indices]
    (root / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="replay_", dir=root / "build") as folder:
        job = characterise.Job(target.corner, "extracted", str(root), str(Path(folder) / "cache.sqlite"))
        characterise.preflight(job, [target.cell])
        outcomes = characterise.run(items, job, min(jobs, len(items)), progress=progress)
    results = []
    for index, outcome in zip(indices, outcomes):
        value, error = hsmc.value_of(outcome)
        committed = record.values[index]
        difference = None if value is None else value - committed
        passed = difference is not None and abs(difference) <= contour.BOUND_PS + search.TOLERANCE_PS
        reason = error or ("" if passed else f"{difference:+.2f} ps from the committed {committed:.2f} ps")
        results.append({"index": index, "committed_ps": committed, "value_ps": value, "error_ps": difference,
                        "passed": passed, "reason": reason, "transients": outcome.transients})
    return results


# the gate

@dataclass
class Check:
    """The statistics gate on one Monte Carlo result and its search."""
    cell: str
    path: Path = None
    search_path: Path = None
    estimate: quantile.Estimate = None
    search_ps: float = None
    verdict: quantile.Verdict = None
    replays: list = field(default_factory=list)
    playback: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    skipped: bool = False                           # not simulated, because another input of the gate is at fault

    @property
    def passed(self):
        return (not self.problems and self.verdict is not None and self.verdict.passed and len(self.replays) == 3
                and all(result["passed"] for result in self.replays) and len(self.playback) == 1
                and self.playback[0]["passed"])


def expected_cells(corner):
    return EXPECTED.get(corner.name, ())


def statistics(corner, cell_names, jobs=1, root=ROOT, progress=None):
    """One Check a Monte Carlo result of the cells at the corner, and a failed one for a cell that has none.

    Every file of every cell is read whole before any point is simulated,
    and nothing is simulated once one of them is at fault.
    """
    checks, read = [], []
    for name in cell_names:
        files = result_files([name], corner, root)
        if not files:
            checks.append(Check(name, problems=[f"no Monte Carlo result {RUNS}/montecarlo_"
                                                f"{name.removeprefix('sky130_fd_sc_hd__')}_*_{corner}.csv"]))
        for path in files:
            found, inputs = read_one(name, path, root)
            checks.append(found)
            read.append((found, inputs))
    if any(found.problems for found in checks):
        for found, _ in read:
            found.skipped = not found.problems
        return checks
    for found, (record, requests) in read:
        simulate_one(found, record, requests, jobs, root, progress)
    return checks


def read_one(name, path, root=ROOT):
    """The Check of one result with every figure that needs no simulation, and the record and playback requests."""
    found = Check(name, path)
    try:
        record = read_result(path)

        # a smaller sample widens the interval, which would pass a search more easily
        if record.count != COUNT:
            raise MonteCarloError(f"{path}: {record.count} points, where the gate takes {COUNT}")
        if path.name != result_path(record.target, root).name:
            raise MonteCarloError(f"{path}: its header names {record.target.short} {record.target.arc} at "
                                  f"{record.target.corner}, whose result is {result_path(record.target, root).name}")
        found.search_path, stat, noted = matching_search(record.target, record.population, record.seed, path, root)
        hsmc.agrees(hsmc.read_csv(search_points_path(record.target, root)), stat, noted)
        requests = hsmc.playback_requests([found.search_path], root)
    except (MonteCarloError, hsmc.HsmcError, points.PointError) as exc:
        found.problems.append(str(exc))
        return found, None
    found.search_ps = noted.value_ps
    try:
        found.estimate = quantile.estimate(record.values)
        found.verdict = quantile.gate(noted.value_ps, found.estimate.low_ps, found.estimate.high_ps)
    except quantile.QuantileError as exc:
        found.problems.append(f"{path}: {exc}")
        return found, None
    return found, (record, requests)


def simulate_one(found, record, requests, jobs=1, root=ROOT, progress=None):
    """The replays of a result's points and the playback of its search's record."""
    try:
        found.replays = replay(record, replay_indices(record.values), jobs, root, progress)
        found.playback = hsmc.playback([found.search_path], jobs, root, requests=requests)
    except (hsmc.HsmcError, points.PointError) as exc:
        found.problems.append(str(exc))


# the report

def covering_edges(values, marks=()):
    """Edges at the step that the reports choose for the values, widened to hold every value and mark."""
    chosen = reporting.choose_edges(values)
    step = chosen[1] - chosen[0]
    every = [*values, *marks]
    first = math.floor(min(every) / step)
    last = math.floor(max(every) / step) + 1
    digits = max(0, 2 - math.floor(math.log10(step)))
    return tuple(round(number * step, digits) + 0.0 for number in range(first, last + 1))


def plot(path, target, edges, panels, interval_label=quantile.label()):
    """Histograms on one axis, one panel each: (title, values, [(label, value, style)], interval or None)."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(panels), 1, figsize=(9, 3.2 * len(panels)), sharex=True)
    for axis, (title, values, marks, interval) in zip(np.atleast_1d(axes), panels):
        counts, _ = np.histogram(values, bins=edges)
        axis.bar(edges[:-1], counts, width=np.diff(edges), align="edge", color="tab:blue", edgecolor="white",
                 zorder=2)
        if interval is not None:
            axis.axvspan(*interval, color="tab:orange", alpha=0.3, zorder=1, label=interval_label)
        for label, value, style in marks:
            axis.axvline(value, linestyle=style, color="black" if style == ":" else "tab:red", zorder=3,
                         label=label)
        axis.set_ylabel("points")
        axis.set_title(f"{title}, {len(values)} points")
        if marks or interval is not None:
            axis.legend(fontsize=8, loc="upper left")
    axes = np.atleast_1d(axes)
    axes[-1].set_xlabel(f"{target.test} of {target.pin} {target.edge} (ps)")
    figure.suptitle(f"{target.short} at {target.corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def markdown(found, estimate, command, root, folder, search_values=None, search_csv=None, gate=None):
    """The short report of a Monte Carlo run, with its histogram drawn beside it.

    gate is (search record path, the record's notes, verdict), or a line
    saying why there is no verdict.
    """
    target = found.target
    unit = target.test
    name = f"{stem(target)}_N{found.population}_seed{found.seed}"
    method = estimate.method if estimate else quantile.METHOD
    interval = estimate.label if estimate else quantile.label(method)
    source = found.source
    if source:
        shown = Path(source.path).resolve()
        shown = shown.relative_to(Path(root).resolve()) if shown.is_relative_to(Path(root).resolve()) else shown
        origin = (f"The values were read from `{shown}`, written by the run of commit {source.commit} on "
                  f"{source.date} (UTC), so nothing was simulated for this report. ")
    else:
        origin = ""
    lines = [f"# Plain Monte Carlo: {target.short} {target.arc} at {target.corner}", "",
             f"The {unit} of {target.pin} {'rising' if target.level else 'falling'} "
             f"{'was' if source else 'is'} bisected at points 0 to "
             f"{found.count - 1} of the population of the ordered search, in population order (clock slew "
             f"{target.clock_slew:g} ns, data slew {target.data_slew:g} ns, load {found.load_pf * 1e3:g} fF), each "
             f"point one bisection seeded at the nominal value, through the workers and the cache. {origin}The "
             "3-sigma value is the Phi(3) quantile, mean plus w sd, by the Cornish-Fisher expansion "
             f"w = {quantile.TRUNCATIONS[quantile.TRUNCATION]} at z = 3 with the sample's skewness g. Its interval "
             f"is the {interval}, {quantile.detail(method)}. The second truncation adds the g^2 and kurtosis "
             "terms (Method, Plain Monte Carlo).", "",
             *reporting.run_table(root, command), "",
             "| Setting | Value |", "| --- | --- |",
             f"| population | points 0 to {found.count - 1} of {found.population:,} points of D standard normals, "
             f"PCG64 seed {found.seed} |",
             f"| bootstrap | {quantile.RESAMPLES:,} resamples drawn with PCG64 seed {quantile.BOOTSTRAP_SEED}, "
             f"{interval} |", "",
             "| Result | Value |", "| --- | --- |",
             f"| outcome | {'finished' if found.passed else 'failed: ' + found.failure_line()} |",
             f"| nominal {unit} (kit values, no point) | {found.nominal_ps:.2f} ps |",
             f"| points with a value | {len(found.values)} of {found.count} |"]
    if estimate:
        lines += [f"| mean, standard deviation | {estimate.mean_ps:.2f} ps, {estimate.sd_ps:.2f} ps |",
                  f"| skewness (G1), excess kurtosis (G2) | {estimate.skew:.4f}, {estimate.kurtosis:.4f} |",
                  f"| smallest, largest | {min(found.values.values()):.2f} ps, {max(found.values.values()):.2f} ps |",
                  f"| Cornish-Fisher Phi(3) quantile | {estimate.quantile_ps:.2f} ps (mean + "
                  f"{(estimate.quantile_ps - estimate.mean_ps) / estimate.sd_ps:.3f} sd) |",
                  f"| second truncation, with the kurtosis term | {estimate.second_ps:.2f} ps (mean + "
                  f"{(estimate.second_ps - estimate.mean_ps) / estimate.sd_ps:.3f} sd) |",
                  f"| {estimate.label} | {estimate.low_ps:.2f} to {estimate.high_ps:.2f} ps |",
                  f"| interval width | {estimate.width_ps:.2f} ps, {estimate.width_sigma:.3f} sd |",
                  f"| mean + 3 sd | {estimate.plain_ps:.2f} ps |"]
    if source:
        lines.append(f"| values | read from the result of commit {source.commit} ({source.date}), no simulation |")
    else:
        lines += [f"| transients, cached runs | {found.transients}, {found.hits} |",
                  f"| worker seconds, wall seconds | {found.worker_seconds:.0f}, {found.wall_seconds:.0f} |"]
    if estimate:
        lines += ["", "## Fit of the expansion", "",
                  "The expansion at the 90th and 95th percentiles against the sample's own, interpolated linearly "
                  "between order statistics.", "",
                  "| Percentile | Sample (ps) | Expansion (ps) | Expansion less sample (ps) | In sd |",
                  "| ---: | ---: | ---: | ---: | ---: |"]
        lines += [f"| {fit.percent:g} | {fit.sample_ps:.2f} | {fit.expansion_ps:.2f} | {fit.error_ps:+.2f} | "
                  f"{fit.error_ps / estimate.sd_ps:+.3f} |" for fit in estimate.fits]
    lines += ["", "## Gate", ""]
    marks = []
    search_value = None
    if isinstance(gate, str) or gate is None:
        lines.append(gate or "No search record was read, so there is no verdict.")
    else:
        path, noted, verdict = gate
        search_value = noted.value_ps
        shown = Path(path).resolve()
        shown = shown.relative_to(Path(root).resolve()) if shown.is_relative_to(Path(root).resolve()) else shown
        lines += [f"The ordered search's {search.ordinal(noted.rank)} worst {unit} of {noted.population:,}, from its "
                  f"record `{shown}`, against the interval above.", "",
                  "| Figure | Value |", "| --- | --- |",
                  f"| search, {search.ordinal(noted.rank)} worst | {noted.value_ps:.2f} ps (its rank interval "
                  f"{noted.interval_ps[0]:.2f} to {noted.interval_ps[1]:.2f} ps) |",
                  f"| Monte Carlo {interval} | {verdict.low_ps:.2f} to {verdict.high_ps:.2f} ps |",
                  f"| verdict | {'PASS' if verdict.passed else 'FAIL'}: {verdict.line} |"]
    values = [found.values[index] for index in sorted(found.values)]
    if values:
        if estimate:
            marks = [("Cornish-Fisher", estimate.quantile_ps, "-"), ("mean + 3 sd", estimate.plain_ps, "--")]
        if search_value is not None:
            marks.append(("search", search_value, ":"))
        shown = [*values, *(search_values or [])]
        edges = covering_edges(shown, [value for _, value, _ in marks] +
                               ([estimate.low_ps, estimate.high_ps] if estimate else []))
        picture = Path(folder) / f"{name}.png"
        panels = [(f"Monte Carlo {unit}s", values, marks, (estimate.low_ps, estimate.high_ps) if estimate else None)]
        if search_values:
            panels.append((f"ordered search's simulated {unit}s", search_values,
                           [mark for mark in marks if mark[0] == "search"], None))
        plot(picture, target, edges, panels, interval)
        ours = reporting.bin_counts(values, edges)[1:-1]
        theirs = reporting.bin_counts(search_values, edges)[1:-1] if search_values else None
        lines += ["", f"## {unit.capitalize()}s", "",
                  f"Both histograms share bins {edges[1] - edges[0]:g} ps wide that hold every value "
                  f"(`build/reports/{name}.png`), the Monte Carlo's with the two 3-sigma values and the interval "
                  "marked."]
        if search_values:
            lines.append(f"The search's are all its simulated points, start and audit included, so its tail is "
                         f"overrepresented (`{Path(search_csv).name}`).")
        else:
            lines.append(f"No points of the search were read{f' ({search_csv} is missing)' if search_csv else ''}.")
        lines += ["", f"| {unit} (ps) | Monte Carlo | Search |", "| --- | ---: | ---: |"]
        for position, label in enumerate(reporting.bin_labels(edges)[1:-1]):
            lines.append(f"| {label} | {ours[position]} | {'-' if theirs is None else theirs[position]} |")
        lines.append(f"| total | {sum(ours)} | {'-' if theirs is None else sum(theirs)} |")
    if found.failed:
        lines += ["", "## Failures", "", f"- {found.failure_line()}"]
    lines += ["", f"The values are in the CSV beside this report, one row a point in population order, with the run's "
              "header in its comment lines.", ""]
    return "\n".join(lines)


def command_montecarlo(args, root):
    target = hsmc.Target(cells_module.full_names([args.cell])[0], args.corner, args.arc, args.pin, args.edge,
                         args.clock_slew, args.data_slew)
    if args.from_csv and args.csv:
        raise ValueError("--from-csv reads the values that --csv would write, so give one of them")
    print(f"{target.short} {target.arc} at {target.corner}, clock slew {target.clock_slew:g} ns, data slew "
          f"{target.data_slew:g} ns")
    done = []

    def progress(outcome):
        done.append(outcome)
        if len(done) % 20 == 0 or len(done) == args.count:
            print(f"  {len(done):4d} of {args.count} points, {sum(item.transients for item in done)} transients",
                  flush=True)

    if args.from_csv:
        found = from_result(read_result(args.from_csv), target, args.population, args.seed, args.count)
        print(f"  points 0 to {args.count - 1} of {args.population:,} (PCG64 seed {args.seed}) read from "
              f"{args.from_csv}, simulated on commit {found.source.commit} ({found.source.date}); no simulation")
    else:
        print(f"  points 0 to {args.count - 1} of {args.population:,} (PCG64 seed {args.seed}) on {args.jobs} workers")
        found = run(target, args.population, args.seed, args.count, args.jobs, root, progress)
    print(f"nominal {target.test} {found.nominal_ps:.2f} ps")
    estimate = None
    if found.passed:
        estimate = quantile.estimate([found.values[index] for index in range(found.count)])
        print(f"mean {estimate.mean_ps:.2f} ps, sd {estimate.sd_ps:.2f} ps, skewness {estimate.skew:.4f}, excess "
              f"kurtosis {estimate.kurtosis:.4f}")
        print(f"Cornish-Fisher Phi(3) quantile {estimate.quantile_ps:.2f} ps (with the kurtosis term "
              f"{estimate.second_ps:.2f} ps), {estimate.label} {estimate.low_ps:.2f} to "
              f"{estimate.high_ps:.2f} ps ({estimate.width_ps:.2f} ps, {estimate.width_sigma:.3f} sd wide); "
              f"mean + 3 sd {estimate.plain_ps:.2f} ps")
        for fit in estimate.fits:
            print(f"  {fit.percent:g}th percentile: sample {fit.sample_ps:.2f} ps, expansion {fit.expansion_ps:.2f} ps")
    gate = None
    try:
        path, _, noted = matching_search(target, args.population, args.seed, "this run", root)
        if estimate:
            verdict = quantile.gate(noted.value_ps, estimate.low_ps, estimate.high_ps)
            gate = (path, noted, verdict)
            print(f"gate: {'PASS' if verdict.passed else 'FAIL'}, {verdict.line}")
        else:
            gate = f"The run did not finish, so it is not compared with its search record `{path.name}`."
    except (MonteCarloError, hsmc.HsmcError) as exc:
        gate = f"No verdict: {exc}."
        print(f"gate: no verdict: {exc}")
    command = ["vicorner", "montecarlo", args.cell, "--arc", args.arc, "--pin", args.pin, "--edge", args.edge,
               "--corner", args.corner.name, "--clock-slew", f"{args.clock_slew:g}", "--data-slew",
               f"{args.data_slew:g}", "--population", str(args.population), "--seed", str(args.seed), "--count",
               str(args.count), "--jobs", str(args.jobs)] + (["--markdown", args.markdown] if args.markdown else []) + \
        (["--csv", args.csv] if args.csv else []) + (["--search-csv", args.search_csv] if args.search_csv else []) + \
        (["--from-csv", args.from_csv] if args.from_csv else [])
    folder = root / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    search_csv = Path(args.search_csv) if args.search_csv else search_points_path(target, root)
    search_values = read_search_points(search_csv)
    base = f"{stem(target)}_N{args.population}_seed{args.seed}"
    text = markdown(found, estimate, shlex.join(command), root, folder, search_values, search_csv, gate)
    # values read from a result keep its header, which names the commit that simulated them, so no copy is written
    written = [] if found.source else [write_result(found, folder / f"{base}.csv", root)]
    written.append(folder / f"{base}.md")
    written[-1].write_text(text)
    if args.csv:
        written.append(write_result(found, args.csv, root))
    if args.markdown:
        Path(args.markdown).write_text(text)
        written.append(Path(args.markdown))
    for path in written:
        path = Path(path).resolve()
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    if not found.passed:
        print(found.failure_line())
        print(f"montecarlo: FAIL after {found.count} points in {found.wall_seconds:.0f} s")
        return 1
    if found.source:
        print(f"montecarlo: FINISHED {found.count} points read from {args.from_csv}")
        return 0
    print(f"montecarlo: FINISHED {found.count} points in {found.wall_seconds:.0f} s, {found.transients} transients")
    return 0
