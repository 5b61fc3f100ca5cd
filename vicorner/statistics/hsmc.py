"""The ordered search of one constraint of a cell over its process points, run through the workers and cache."""

import dataclasses
import functools
import math
import os
import shlex
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cache as cache_module
from .. import cells as cells_module
from .. import characterise, constraint, contour, corners, kit, measure, netlist, reporting, spice, workers
from . import headers, mismatch, points, search

ROOT = Path(__file__).resolve().parents[2]
LEVELS = {"rise": 1, "fall": 0}
TESTS = ("setup", "hold")
# a nominal bisection has no prediction to start from, so it starts here and widens its bracket
NOMINAL_SEED_PS = 0.0
NOTE_KEYS = ("arc", "clock_slew_ns", "data_slew_ns", "population", "rank", "value_ps", "interval_ps")
# the facts of a Monte Carlo result's header, count being the points simulated
CSV_KEYS = ("cell", "corner", "arc", "clock_slew_ns", "data_slew_ns", "load_pf", "population", "seed", "count",
            "nominal_ps", "commit", "date")


class HsmcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Target:
    """One constraint value of a cell: test of a data pin's edge at a clock and a data slew, at a corner."""
    cell: str
    corner: object                  # a corners.Corner
    test: str
    pin: str
    edge: str
    clock_slew: float
    data_slew: float

    def __post_init__(self):
        if self.test not in TESTS:
            raise HsmcError(f"the test must be setup or hold, not {self.test!r}")
        if self.edge not in LEVELS:
            raise HsmcError(f"the data edge must be rise or fall, not {self.edge!r}")
        for name, slew in (("clock", self.clock_slew), ("data", self.data_slew)):
            if not isinstance(slew, (int, float)) or not math.isfinite(slew) or slew <= 0:
                raise HsmcError(f"the {name} slew must be a positive number of ns, not {slew!r}")

    @property
    def level(self):
        return LEVELS[self.edge]

    @property
    def short(self):
        return self.cell.removeprefix("sky130_fd_sc_hd__")

    @property
    def arc(self):
        return f"{self.pin} {self.edge} {self.test}"

    @property
    def token(self):
        return f"{self.pin}_{self.edge}_{self.test}_{self.clock_slew:g}ns_{self.data_slew:g}ns"


def stat_path(target, sigmas, folder):
    """CELL__ARC__CORNER__Nsigma.point, the record of the tail point, the arc naming its pin, edge, test and slews."""
    return Path(folder) / f"{target.short}__{target.token}__{target.corner.name}__{sigmas:g}sigma{points.RECORD_SUFFIX}"


def report_stem(target, plan):
    return f"hsmc_{target.short}_{target.token}_{target.corner.name}_N{plan.population}_seed{plan.seed}"


@dataclass
class Found:
    target: Target
    plan: search.Plan
    result: search.Result
    nominal_ps: float
    table: object
    z: np.ndarray
    netlist_path: Path
    template: object
    transients: int = 0
    hits: int = 0
    worker_seconds: float = 0.0
    wall_seconds: float = 0.0

    def point(self, index):
        return points.Point(self.target.cell, self.target.corner, self.table.rows, tuple(self.z[index]),
                            self.plan.seed, index)


def prepare(target, root=ROOT):
    """The netlist, the mismatch table and the constraint item of the cell that the target names."""
    path = netlist.build(target.cell, "extracted", root)
    table = mismatch.evaluate([target.cell], target.corner, [path])[0]
    items, _, _ = characterise.plan(target.corner, [target.cell], root)
    templates = [item for item in items if item.kind == "constraint" and item.pin == target.pin]
    if not templates:
        pins = sorted({item.pin for item in items if item.kind == "constraint"})
        raise HsmcError(f"{target.short} has no constraint on {target.pin}; its constrained pins are "
                        f"{', '.join(pins)}")
    return path, table, templates[0]


def probe_item(template, target, seed_ps, point):
    """One bisection of the target, seeded at seed_ps, at a process point or (None) at the kit's own values."""
    return dataclasses.replace(template, kind="probes", test=target.test, level=target.level,
                               slew=target.clock_slew, columns=(target.data_slew,), tables=(),
                               seeds=(seed_ps / 1e3,), point=point)


def value_of(outcome):
    """(setup or hold in ps on the lattice, error) of a probes outcome of one column."""
    value = outcome.values[0] if outcome.values else None
    error = outcome.errors[0] if outcome.errors else "no result"
    if value is None:
        return None, error or "no value"
    return round(value * 1e3, 6), None


def run_search(target, plan, jobs, root=ROOT, progress=None):
    """The nominal bisection, then the ordered search over the plan's population, every point one bisection."""
    root = Path(root)
    began = time.perf_counter()
    path, table, template = prepare(target, root)
    z = points.draw(table.rows, plan.seed, plan.population)
    found = Found(target, plan, None, None, table, z, path, template)
    job = characterise.Job(target.corner, "extracted", str(root.resolve()),
                           str(root.resolve() / "build" / "cache.sqlite"))
    characterise.preflight(job, [target.cell])

    def count(outcome):
        found.transients += outcome.transients
        found.hits += outcome.hits
        found.worker_seconds += outcome.seconds

    with characterise.pool(job, jobs) as workers_kept:
        nominal, error = value_of(characterise.run([probe_item(template, target, NOMINAL_SEED_PS, None)], job,
                                                   progress=count, pool=workers_kept)[0])
        if nominal is None:
            raise HsmcError(f"{target.short} {target.arc} at {target.corner} has no nominal value: {error}")
        found.nominal_ps = nominal

        def simulate(indices, predicted):
            seeds = [nominal] * len(indices) if predicted is None else predicted
            items = [probe_item(template, target, seed, found.point(index)) for index, seed in zip(indices, seeds)]
            return [value_of(outcome) for outcome in characterise.run(items, job, progress=count,
                                                                        pool=workers_kept)]

        found.result = search.search(z, simulate, plan, progress=progress)
    found.wall_seconds = time.perf_counter() - began
    return found


# the statistical corner file of the tail rank's point

def notes(found):
    result, target, plan = found.result, found.target, found.plan
    low, high = result.interval
    return [f"arc: {target.arc}",
            f"clock_slew_ns: {target.clock_slew!r}",
            f"data_slew_ns: {target.data_slew!r}",
            f"population: {plan.population}",
            f"rank: {plan.rank}",
            f"value_ps: {result.tail[1]!r}",
            f"interval_ps: {low!r} {high!r}"]


def write_stat(found, folder, root=ROOT):
    """The tail point's record in folder (committed) and its corner file under build/stat (not committed)."""
    index, _ = found.result.tail
    record = points.write_record(found.point(index), stat_path(found.target, found.plan.sigmas, folder),
                                 notes(found))
    points.write_corner(found.point(index), found.netlist_path, points.expanded_path(record, root),
                        notes=notes(found))
    return record


@dataclass(frozen=True)
class Search:
    """What a statistical corner file says of the search that wrote it."""
    pin: str
    edge: str
    test: str
    clock_slew: float
    data_slew: float
    population: int
    rank: int
    value_ps: float
    interval_ps: tuple


def read_search(path):
    """The search notes of a statistical corner file; raises naming the file and the key missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise points.PointError(f"{path}: no such corner file")
    lines = headers.whole_lines(path, points.PointError)
    stat = points.read_corner(path, lines)
    found, _ = headers.fields(path, lines, "*", NOTE_KEYS, HsmcError, ", so no search wrote it")
    try:
        pin, edge, test = found["arc"].split()
        clock, data, value = (float(found[key]) for key in ("clock_slew_ns", "data_slew_ns", "value_ps"))
        population, rank = int(found["population"]), int(found["rank"])
        interval = tuple(float(word) for word in found["interval_ps"].split())
    except ValueError as exc:
        raise HsmcError(f"{path}: a search note cannot be read ({exc})") from None
    if len(interval) != 2 or not all(math.isfinite(number) for number in (clock, data, value, *interval)):
        raise HsmcError(f"{path}: the search notes hold a value that is not a finite number")
    Target(stat.cell, stat.corner, test, pin, edge, clock, data)
    return stat, Search(pin, edge, test, clock, data, population, rank, value, interval)


def stat_files(cell_names, corner, root=ROOT, folder=points.STAT_FOLDER):
    """The records of the searches of the cells at the corner, by name."""
    found = []
    for name in cell_names:
        short = name.removeprefix("sky130_fd_sc_hd__")
        found += sorted((Path(root) / folder).glob(f"{short}__*__{corner.name}__*sigma{points.RECORD_SUFFIX}"))
    return found


# playback: a fresh bisection on the corner file, in a deck of its own

_playback = {}


def start_playback(root, cache_path, number):
    folder = Path(root) / "build" / "runs" / f"p{number:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    _playback.update(root=root, cache=cache_path)


def play_one(request):
    path, load_pf, fraction = request
    _, noted = read_search(path)
    reader = cache_module.Cache(_playback["cache"], writable=False)
    try:
        bench, cell, _ = points.corner_bench(path, load_pf, reader, _playback["root"])
    except points.PointError as exc:
        raise workers.Fatal(str(exc)) from exc
    arc = next((arc for arc in cell.constraints if arc.pin == noted.pin), None)
    if arc is None:
        raise workers.Fatal(f"{path}: {cell.short} has no constraint on {noted.pin}")
    setting = constraint.Setting(characterise.MAX_STEP_NS, fraction)
    answer = {"value_ps": None, "error": None, "runs": 0}
    try:
        result, _ = constraint.independent(bench, cell, arc, noted.test, LEVELS[noted.edge], noted.clock_slew,
                                           noted.data_slew, setting)
        answer.update(value_ps=result.value_ps, runs=result.runs)
    except spice.Unrecoverable as exc:
        raise workers.Fatal(f"{path}: {exc}") from exc
    except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
        answer["error"] = str(exc)
    answer.update(written=bench.written, transients=bench.transients, hits=bench.hits)
    return answer


def playback_requests(paths, root=ROOT, lines=None):
    """Each record checked against its cell's draw and expanded from the kit into its corner file, unsimulated.

    lines are the kit's statements the expansion reads (default: the kit's
    combined models at the record's corner).
    """
    root = Path(root).resolve()
    requests = []
    for path in paths:
        stat, noted = read_search(path)
        netlist_path, table, template = prepare(Target(stat.cell, stat.corner, noted.test, noted.pin, noted.edge,
                                                       noted.clock_slew, noted.data_slew), root)
        if stat.seed is None or stat.index is None or tuple(points.draw(table.rows, stat.seed, 1, stat.index)[0]) \
                != stat.z:
            raise HsmcError(f"{path}: z is not point {stat.index} of seed {stat.seed} of its cell")
        expanded = points.expand(path, table, netlist_path, points.expanded_path(path, root), lines)
        requests.append((str(expanded), template.load_pf, template.fraction))
    return requests


def playback(paths, jobs=1, root=ROOT, lines=None, requests=None):
    """Each record's corner file bisected afresh from the unseeded bracket.

    It passes within B of the setup its search reported. requests are those
    of playback_requests where the caller has made them already.
    """
    root = Path(root).resolve()
    if requests is None:
        requests = playback_requests(paths, root, lines)
    if not requests:
        return []
    store = cache_module.Cache(root / "build" / "cache.sqlite", writable=True)

    def keep(answer):
        store.put_many(answer.pop("written"))

    try:
        answers = workers.run(requests, functools.partial(start_playback, str(root), str(store.path)), play_one,
                              min(jobs, len(requests)), keep, name=lambda request: request[0])
    finally:
        store.close()
    results = []
    for path, answer in zip(paths, answers):
        _, noted = read_search(path)
        value = answer["value_ps"]
        error = None if value is None else value - noted.value_ps
        passed = error is not None and abs(error) <= contour.BOUND_PS + search.TOLERANCE_PS
        reason = answer["error"] or ("" if passed else f"{error:+.2f} ps from the reported {noted.value_ps:.2f} ps")
        results.append({"path": Path(path), "reported_ps": noted.value_ps, "value_ps": value, "error_ps": error,
                        "passed": passed, "reason": reason, "transients": answer["transients"],
                        "hits": answer["hits"]})
    return results


# reports

def shift_rows(found, index):
    """(dimension, instance, term, parameter, sigma, unit, z, shift) of every row of a point."""
    point = found.point(index)
    position = {key: number for number, key in enumerate(points.dimensions(point.rows))}
    return [(position[(row.instance, row.term)] + 1, row.instance, row.term, row.parameter, row.sigma, row.unit,
             point.z[position[(row.instance, row.term)]], shift) for row, shift in zip(point.rows, point.shifts())]


def write_csv(found, path, root=ROOT):
    """The simulated points in the order of the runs, with the search's facts in '# key: value' lines."""
    target, plan = found.target, found.plan
    header = headers.facts(target, found.template.load_pf, plan.population, plan.seed, len(found.result.order),
                           found.nominal_ps, root)
    rows = [f"{index},{headers.value_text(found.result.values.get(index))},{batch}"
            for index, batch in found.result.order]
    return headers.write(path, "Written by vicorner hsmc (vicorner/hsmc.py), the simulated points of an ordered "
                         "search in the order of their runs, count being their number.", header, CSV_KEYS,
                         f"index,{target.test}_ps,batch", rows)


@dataclass(frozen=True)
class Simulated:
    """The CSV of a search's simulated points."""
    path: Path
    target: Target
    load_pf: float
    population: int
    seed: int
    nominal_ps: float
    commit: str
    date: str
    rows: tuple                                     # (index, value in ps or None where it failed, batch)

    @property
    def values(self):
        return {index: value for index, value, _ in self.rows if value is not None}


def read_csv(path):
    """The header and rows of a search's CSV; raises naming the file, and the line where one is at fault."""
    path = Path(path)
    if not path.is_file():
        raise HsmcError(f"{path}: no such search CSV")
    lines = headers.whole_lines(path, HsmcError)
    found, body = headers.fields(path, lines, "#", CSV_KEYS, HsmcError)
    clock, data, load, nominal = (headers.number(path, found, key, float, HsmcError)
                                  for key in ("clock_slew_ns", "data_slew_ns", "load_pf", "nominal_ps"))
    population, seed, count = (headers.number(path, found, key, int, HsmcError)
                               for key in ("population", "seed", "count"))
    try:
        pin, edge, test = found["arc"].split()
    except ValueError:
        raise HsmcError(f"{path}: arc '{found['arc']}' is not 'PIN EDGE TEST'") from None
    try:
        target = Target(found["cell"], corners.Corner.named(found["corner"]), test, pin, edge, clock, data)
    except (HsmcError, corners.CornerError, kit.KitError) as exc:
        raise HsmcError(f"{path}: {exc}") from None

    # the rows: each point once, with its value where it has one and its batch
    column = f"index,{test}_ps,batch"
    if body >= len(lines) or lines[body] != column:
        raise HsmcError(f"{path}:{body + 1}: the column row is '{lines[body] if body < len(lines) else 'missing'}', "
                        f"not '{column}'")
    rows, seen = [], set()
    for number, line in enumerate(lines[body + 1:], body + 2):
        words = line.split(",")
        if len(words) != 3:
            raise HsmcError(f"{path}:{number}: '{line}' is not 'index,value,batch'")
        index, value, batch = words
        if not headers.WHOLE.match(index) or int(index) >= population:
            raise HsmcError(f"{path}:{number}: index '{index}' is not a point of the population of {population:,}")
        if int(index) in seen:
            raise HsmcError(f"{path}:{number}: point {index} is given twice")
        if value and not headers.fixed(value, headers.DECIMALS):
            raise HsmcError(f"{path}:{number}: the {test} of point {index}, '{value}', is not written with "
                            f"{headers.DECIMALS} decimals, so the line was cut or edited")
        if not headers.WHOLE.match(batch):
            raise HsmcError(f"{path}:{number}: batch '{batch}' is not a whole number")
        seen.add(int(index))
        rows.append((int(index), float(value) if value else None, int(batch)))
    if len(rows) != count:
        raise HsmcError(f"{path}: {len(rows)} of the {count} points the header gives, so the file is cut short")
    return Simulated(path, target, load, population, seed, nominal, found["commit"], found["date"], tuple(rows))


def agrees(simulated, stat, noted):
    """Raise unless a search's CSV is of the record's search: its target, population, seed and tail value."""
    target = Target(stat.cell, stat.corner, noted.test, noted.pin, noted.edge, noted.clock_slew, noted.data_slew)
    differences = [f"{name} {theirs} against {ours}" for name, theirs, ours in (
        ("target", f"{simulated.target.short} {simulated.target.arc} at {simulated.target.clock_slew:g} ns, "
                   f"{simulated.target.data_slew:g} ns and {simulated.target.corner}",
         f"{target.short} {target.arc} at {target.clock_slew:g} ns, {target.data_slew:g} ns and {target.corner}"),
        ("population", simulated.population, noted.population), ("seed", simulated.seed, stat.seed))
        if theirs != ours]
    if differences:
        raise HsmcError(f"{simulated.path} is not of the search of {stat.path}: {', '.join(differences)}")
    # the record keeps every digit of the value and the CSV rounds it to its decimals
    tail = search.worst(simulated.values, noted.rank)
    if tail is None or abs(tail[1] - noted.value_ps) > 0.5 * 10 ** -headers.DECIMALS:
        shown = "no value" if tail is None else f"{tail[1]:.{headers.DECIMALS}f} ps"
        raise HsmcError(f"{simulated.path}: its {search.ordinal(noted.rank)} worst {noted.test} is {shown}, where "
                        f"{stat.path} gives {noted.value_ps:.{headers.DECIMALS}f} ps")


def histogram(values, path, title, corner, label):
    """Bin counts of values as table lines, and the plot; none where there is nothing to bin."""
    if not values:
        return ["No values to bin."]
    drawn = reporting.histogram_of(values)
    reporting.plot_histogram(path, title, corner, drawn.counts, drawn.edges, label)
    return [f"| {label} | points |", "| --- | ---: |"] + \
        [f"| {name} | {count} |" for name, count in zip(drawn.labels, drawn.counts)]


def fmt(value, form=".2f"):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else format(value, form)


def markdown(found, command, root, folder, stat=None):
    """The short report of a search, with its histograms drawn beside it."""
    result, plan, target = found.result, found.plan, found.target
    stem = report_stem(target, plan)
    unit = target.test
    tail = result.tail
    low, high = result.interval
    last = result.steps[-1]
    outcome = "converged" if result.passed else ", ".join(kind for kind, _ in result.failures)
    lines = [f"# Ordered search: {target.short} {target.arc} at {target.corner}", "",
             f"The {unit} of {target.pin} {'rising' if target.level else 'falling'} is bisected at process points "
             f"of {target.short} (clock slew {target.clock_slew:g} ns, data slew {target.data_slew:g} ns, load "
             f"{found.template.load_pf * 1e3:g} fF), each point one bisection through the workers and the cache. "
             "The population is drawn and never simulated whole. The points of largest norm and a fixed audit "
             "draw run first, and then the points that a model of the value on z predicts worst, in batches, "
             "until the stopping rule below is met or the budget is spent (Method, Ordered search).", "",
             *reporting.run_table(root, command), "",
             "| Setting | Value |", "| --- | --- |",
             f"| population | {plan.population:,} points of D = {found.z.shape[1]} standard normals, PCG64 seed "
             f"{plan.seed} |",
             f"| tail rank | {plan.rank} at {plan.sigmas:g} sigma, 95% interval ranks {plan.low} to {plan.high} "
             f"({'normal approximation' if plan.interval_method == 'normal' else 'exact binomial'}) |",
             f"| start | {plan.start} points of largest norm |",
             f"| audit | {plan.audit} points drawn with PCG64 seed {plan.audit_seed} from the rest |",
             f"| batch | {plan.batch} |",
             f"| budget | {plan.budget} points in predicted order |",
             "| model | automatic relevance determination on z and z squared (scikit-learn ARDRegression), "
             "refitted after each batch on every point with a value but the audit's |",
             f"| rule | the {plan.high} worst simulated, no open point predicted above the {ordinal(plan.high)} worst "
             f"within {search.SPREADS:g} audit spreads, and the {ordinal(plan.rank)} worst settled within B = "
             f"{plan.bound_ps:g} ps over the last two batches |", "",
             "| Result | Value |", "| --- | --- |",
             f"| outcome | {outcome} |",
             f"| nominal {unit} (kit values, no point) | {found.nominal_ps:.2f} ps |",
             f"| points simulated | {result.simulated}: {len(result.start)} start, {len(result.audit)} audit, "
             f"{result.ordered} in predicted order |",
             f"| points without a value | {len(result.failed)} |"]
    if tail:
        lines += [f"| {ordinal(plan.rank)} worst {unit} | {tail[1]:.2f} ps, point {tail[0]} (norm of z "
                  f"{np.linalg.norm(found.z[tail[0]]):.2f}) |",
                  f"| 95% interval (ranks {plan.high} and {plan.low}) | {fmt(low)} to {fmt(high)} ps |"]
    lines += [f"| audit rank correlation (Spearman) | {fmt(last.correlation, '.4f')} |",
              f"| audit residual spread (root mean square) | {fmt(last.spread_ps)} ps |",
              f"| transients, cached runs | {found.transients}, {found.hits} |",
              f"| worker seconds, wall seconds | {found.worker_seconds:.0f}, {found.wall_seconds:.0f} |"]
    if stat:
        lines.append(f"| statistical corner file | `{Path(stat).relative_to(root)}` |")
    lines += ["", "## Batches", "",
              f"Batch 0 is the start and batch 1 the audit. After each, the model is refitted, and the open point "
              f"of largest prediction plus {search.SPREADS:g} spreads is compared with the {ordinal(plan.high)} worst "
              "simulated value. Moved is the range of the tail rank's value over the last three states.", "",
              f"| Batch | Points | Simulated | {ordinal(plan.rank)} worst (ps) | {ordinal(plan.high)} worst (ps) | "
              "Open top + 3 spreads (ps) | Open points above | Spread (ps) | Rank correlation | Moved (ps) | "
              "Rule met |", "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for step in result.steps:
        lines.append(f"| {step.batch} | {step.points} | {step.simulated} | {fmt(step.tail_ps)} | "
                     f"{fmt(step.upper_ps)} | {fmt(step.top_ps)} | {fmt(step.above, 'd')} | {fmt(step.spread_ps)} | "
                     f"{fmt(step.correlation, '.4f')} | {fmt(step.moved_ps)} | {'yes' if step.met else 'no'} |")
    if tail:
        lines += ["", f"## Shifts of the {ordinal(plan.rank)} worst point", "",
                  "| Dimension | Instance | Term | Parameter | Sigma | z | Shift |",
                  "| ---: | --- | --- | --- | ---: | ---: | ---: |"]
        for dimension, instance, term, parameter, sigma_value, row_unit, z_value, shift in shift_rows(found, tail[0]):
            lines.append(f"| {dimension} | {instance} | {term} | {parameter} | {sigma_value:.4e} {row_unit} | "
                         f"{z_value:+.3f} | {shift:+.4e} {row_unit} |")
    values = list(result.values.values())
    residuals = [residual for _, residual in result.residuals]
    lines += ["", f"## Simulated {unit}s", "",
              f"All {len(values)} simulated values, start and audit included, so the tail is overrepresented "
              f"(`build/reports/{stem}_values.png`).", "",
              *histogram(values, Path(folder) / f"{stem}_values.png", f"simulated {unit}s", target.corner,
                         f"{unit} (ps)"),
              "", "## Audit residuals", "",
              f"Simulated less predicted at the {len(residuals)} audit points with a value, by the last model "
              f"(`build/reports/{stem}_residuals.png`).", "",
              *histogram(residuals, Path(folder) / f"{stem}_residuals.png", "audit residuals", target.corner,
                         "simulated less predicted (ps)")]
    if result.failures:
        lines += ["", "## Failures", ""] + [f"- {line}" for _, line in result.failures]
    lines += ["", "The order of the runs is the row order of the CSV of the simulated points (index, value in ps, "
              "batch).", ""]
    return "\n".join(lines)


def ordinal(number):
    return search.ordinal(number)


def command_hsmc(args, root):
    began = time.monotonic()
    target = Target(cells_module.full_names([args.cell])[0], args.corner, args.arc, args.pin, args.edge,
                    args.clock_slew, args.data_slew)
    plan = search.Plan(population=args.population, seed=args.seed, start=args.start, audit=args.audit,
                       batch=args.batch, budget=args.budget)
    method = "normal approximation" if plan.interval_method == "normal" else "exact binomial"
    print(f"{target.short} {target.arc} at {target.corner}, clock slew {target.clock_slew:g} ns, data slew "
          f"{target.data_slew:g} ns")
    print(f"  population {plan.population:,} (PCG64 seed {plan.seed}), tail rank {plan.rank}, interval ranks "
          f"{plan.low} to {plan.high} ({method})")
    print(f"  start {plan.start}, audit {plan.audit} (seed {plan.audit_seed}), batches of {plan.batch}, budget "
          f"{plan.budget}, on {args.jobs} workers")

    def progress(step):
        print(f"  batch {step.batch:3d}: {step.points:4d} points, {step.simulated:5d} simulated, "
              f"{search.ordinal(plan.rank)} worst {fmt(step.tail_ps)} ps, "
              f"{search.ordinal(plan.high)} worst {fmt(step.upper_ps)} ps, open top + 3 spreads "
              f"{fmt(step.top_ps)} ps, spread {fmt(step.spread_ps)} ps, moved {fmt(step.moved_ps)} ps",
              flush=True)

    found = run_search(target, plan, args.jobs, root, progress)
    result = found.result
    print(f"nominal {target.test} {found.nominal_ps:.2f} ps")
    print(f"simulated {result.simulated} points: {len(result.start)} start, {len(result.audit)} audit, "
          f"{result.ordered} in predicted order (budget {plan.budget}), {len(result.failed)} without a value")
    if result.tail:
        low, high = result.interval
        print(f"{search.ordinal(plan.rank)} worst {target.test} of {plan.population:,}: {result.tail[1]:.2f} ps at "
              f"point {result.tail[0]}, 95% {method} interval {fmt(low)} to {fmt(high)} ps (ranks "
              f"{plan.high} and {plan.low})")
    last = result.steps[-1]
    print(f"audit: rank correlation {fmt(last.correlation, '.4f')}, residual spread "
          f"{fmt(last.spread_ps)} ps on {len(result.residuals)} points")
    stat = None
    if result.passed:
        stat = write_stat(found, root / args.stat_folder, root)
    command = ["vicorner", "hsmc", args.cell, "--arc", args.arc, "--pin", args.pin, "--edge", args.edge,
               "--corner", args.corner.name, "--clock-slew", f"{args.clock_slew:g}", "--data-slew",
               f"{args.data_slew:g}", "--population", str(args.population), "--seed", str(args.seed), "--start",
               str(args.start), "--audit", str(args.audit), "--batch", str(args.batch), "--budget", str(args.budget),
               "--jobs", str(args.jobs), "--stat-folder", args.stat_folder] + \
        (["--markdown", args.markdown] if args.markdown else []) + (["--csv", args.csv] if args.csv else [])
    folder = root / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    stem = report_stem(target, plan)
    found.wall_seconds = time.monotonic() - began
    text = markdown(found, shlex.join(command), root, folder, stat)
    written = [write_csv(found, folder / f"{stem}.csv", root), folder / f"{stem}.md"]
    written[1].write_text(text)
    if args.csv:
        written.append(write_csv(found, args.csv, root))
    if args.markdown:
        Path(args.markdown).write_text(text)
        written.append(Path(args.markdown))
    for path in [*written] + ([stat] if stat else []):
        path = Path(path).resolve()
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    for _, line in result.failures:
        print(line)
    if result.passed:
        print(f"hsmc: CONVERGED after {result.simulated} simulated points in {found.wall_seconds:.0f} s")
        return 0
    print(f"hsmc: FAIL ({', '.join(kind for kind, _ in result.failures)}) after {result.simulated} simulated points")
    return 1
