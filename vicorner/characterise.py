"""Work items of a corner, run by one worker process per core."""

import dataclasses
import functools
import json
import os
import resource
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import testbench
from . import cache as cache_module
from . import cells as cells_module
from . import bisection, constraint, contour, delay, grids, kit, measure, netlist, pending, results, spice
from . import workers

ROOT = Path(__file__).resolve().parent.parent
MAX_STEP_NS = 0.05          # fixed from the measured resolution (doc/method.rst)
LEVELS = (1, 0)
KINDS = ("setup", "hold")


@dataclass(frozen=True)
class Job:
    """What every item of a run shares."""
    corner: object                  # a corners.Corner
    view: str
    root: str
    cache: str
    max_step_ns: float = MAX_STEP_NS


@dataclass(frozen=True)
class Item:
    kind: str                       # constraint, delay or capacitance
    cell: str
    load_pf: float
    fraction: float
    thresholds: tuple
    pin: str = ""
    related_pin: str = ""
    edge: str = ""
    timing_type: str = ""
    timing_sense: str = ""
    level: int = 0
    slew: float = 0.0               # input slew of a delay row, clock slew of probes and contours
    columns: tuple = ()             # loads of a delay row, data slews of probes, in order
    tables: tuple = ()              # constraint: (test, clock slews, data slews) per table, in order
    test: str = ""                  # probes: setup or hold
    seeds: tuple = ()               # probes: the value (ns) a table predicts at each column;
                                    # constraint: (test, the committed sample's (clock, data, ns) points)
    fixed: tuple = ()               # contour: independent (setup, hold); checks: their runs
    side: tuple = ()                # contours and their checks: the side state they are traced at
    point: object = None            # a process point (vicorner.points.Point); None runs the kit's own values

    @property
    def deck(self):
        return self.cell, self.load_pf

    @property
    def name(self):
        if self.point is not None:
            return f"{self.nominal_name} at {self.point.label}"
        return self.nominal_name

    @property
    def nominal_name(self):
        if self.kind == "constraint":
            return f"{self.cell}/{self.pin}-{self.related_pin}/{self.level}"
        if self.kind == "delay":
            return f"{self.cell}/{self.related_pin}-{self.pin}/{self.timing_type}/{self.slew:g}"
        if self.kind in ("probes", "ends"):
            return f"{self.cell}/{self.pin}-{self.related_pin}/{self.test}/{self.level}/{self.slew:g}"
        if self.kind in ("contour", "contour-check", "playback"):
            return (f"{self.cell}/{self.pin}-{self.related_pin}/{self.kind}/{self.level}/"
                    f"{self.slew:g}/{self.columns[0]:g}")
        if self.kind in ("resolution", "lead", "frame"):
            return f"{self.cell}/{self.pin}-{self.related_pin}/{self.kind}/{self.slew:g}/{self.columns[0]:g}"
        return f"{self.cell}/{self.pin}/capacitance"


@dataclass
class Outcome:
    item: Item
    values: list = field(default_factory=list)      # one entry per column, None where it failed
    tables: dict = field(default_factory=dict)      # constraint: test -> index_1, index_2, values, extra
    errors: list = field(default_factory=list)
    written: list = field(default_factory=list)
    transients: int = 0
    hits: int = 0
    loads: int = 0
    load_seconds: float = 0.0
    seconds: float = 0.0
    worker: int = 0


def plan(corner, cell_names, root=ROOT, grid_source=None, override=None):
    """Items of one corner in a fixed order, and the grids they use."""
    header = corner.header()
    cells = [cells_module.load(name, Path(root) / "cells") for name in cell_names]
    grid = grids.Grids(corner, cells, root, grid_source, override)
    thresholds = tuple(sorted(header.thresholds.items()))
    items = []
    for cell in cells:
        load_pf = grid.load_pf(cell)
        fraction = kit.degrade_fraction(grid.kit_cells[cell.name])
        # setup and hold of one captured value share their d_ref runs, so they are one item
        for arc in cell.constraints:
            for level in LEVELS:
                tables = tuple((test, *map(tuple, grid.constraint(cell, arc, test, level))) for test in KINDS)
                seeds = tuple((test, tuple(sorted((*point, value) for point, value in
                                                  grid.sample_values(cell, arc, test, level).items())))
                              for test in KINDS)
                items.append(Item("constraint", cell.name, load_pf, fraction, thresholds, arc.pin,
                                  arc.related_pin, arc.edge, level=level, tables=tables, seeds=seeds))
        for arc in cell.delays:
            slews, loads = grid.delay(cell, arc)
            for slew in slews:
                items.append(Item("delay", cell.name, load_pf, fraction, thresholds, arc.pin, arc.related_pin,
                                  timing_type=arc.timing_type, timing_sense=arc.timing_sense, slew=slew,
                                  columns=tuple(loads)))
        for pin in cell.inputs:
            items.append(Item("capacitance", cell.name, load_pf, fraction, thresholds, pin))
    return items, grid, header


# worker side: one process, one libngspice, one run folder

_state = {}


def start_worker(job, number):
    folder = Path(job.root) / "build" / "runs" / f"w{number:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    _state.clear()
    _state["job"] = job
    _state["worker"] = number
    _state["cells"] = {}


def deck_of(job, cell, load_pf):
    """The rendered deck and its included files; raises naming the file that is wrong."""
    root = Path(job.root)
    path = netlist.path_of(cell.name, job.view, root)
    netlist.check(path, cell.name)
    deck = testbench.render(cell, job.corner, job.view, path, load_pf, root)
    return deck, testbench.included_files(deck, root), job.corner, path


def worker_bench(job, item):
    key = item.deck
    current = _state.get("bench")
    if current is not None:
        if _state["bench_key"] != key:
            # libngspice slows with every further deck in one process, so the pool never asks for one
            raise workers.Fatal(f"worker w{_state['worker']:02d} holds the deck of {_state['bench_key'][0]} "
                                f"and was given {item.name}")
        return current, _state["cells"][item.cell]
    cell = cells_module.load(item.cell, Path(job.root) / "cells")
    _state["netlist"] = netlist.path_of(item.cell, job.view, Path(job.root))
    try:
        deck, files, corner, _ = deck_of(job, cell, item.load_pf)
        reader = cache_module.Cache(job.cache, writable=False)
        made = testbench.Bench(deck, files, corner.vdd, item.load_pf, reader, root=Path(job.root))
    except (spice.SpiceError, spice.Unrecoverable, netlist.NetlistError, testbench.BenchError,
            cache_module.CacheError) as exc:
        raise workers.Fatal(f"{item.cell} deck ({_state['netlist']}): {exc}") from exc
    _state["bench"], _state["bench_key"] = made, key
    _state["cells"][item.cell] = cell
    return made, cell


def run_item(item):
    try:
        return measure_item(item)
    except spice.Unrecoverable as exc:
        raise workers.Fatal(f"{item.cell} deck ({_state.get('netlist', 'not loaded')}): {exc}") from exc


def measure_item(item):
    job = _state["job"]
    began = time.perf_counter()
    outcome = Outcome(item, worker=_state.get("worker", 0))
    made, cell = worker_bench(job, item)
    made.point = item.point
    made.written = []
    before_transients, before_hits = made.transients, made.hits
    before_loads, before_load_seconds = made.loads, made.load_seconds
    thresholds = dict(item.thresholds)
    setting = constraint.Setting(job.max_step_ns, item.fraction)
    if item.kind == "constraint":
        measure_tables(made, cell, item, setting, outcome)
    elif item.kind == "delay":
        arc = cells_module.DelayArc(item.cell, item.pin, item.related_pin, item.timing_type, item.timing_sense)
        for load in item.columns:
            try:
                outcome.values.append(delay.delay_point(made, cell, arc, item.slew, load, thresholds,
                                                        job.max_step_ns, setting.slew_fraction))
                outcome.errors.append(None)
            except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
                outcome.values.append(None)
                outcome.errors.append(str(exc))
    elif item.kind == "probes":
        measure_probes(made, cell, item, setting, outcome)
    elif item.kind == "ends":
        measure_ends(made, cell, item, setting, outcome)
    elif item.kind == "contour":
        arc = arc_of(cell, item)
        setup_ns, hold_ns = item.fixed
        try:
            # a side state that was not the worst of a table gets its own value first
            if setup_ns is None or hold_ns is None:
                test = "setup" if setup_ns is None else "hold"
                result, _ = constraint.independent(made, cell, arc, test, item.level, item.slew, item.columns[0],
                                                   setting, side=item.side)
                setup_ns, hold_ns = (result.value_ps / 1e3, hold_ns) if test == "setup" else \
                    (setup_ns, result.value_ps / 1e3)
            points, missing = contour.trace(made, cell, arc, item.level, item.slew, item.columns[0], setting,
                                            setup_ns, hold_ns, item.side)
            outcome.values.append([asdict(point) for point in points])
            outcome.errors.append("; ".join(f"{bisected} at {fixed:g} ns: {reason}"
                                            for bisected, fixed, reason in missing) or None)
        except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
            outcome.values.append(None)
            outcome.errors.append(str(exc))
    elif item.kind == "contour-check":
        arc = arc_of(cell, item)
        for kind, fixed, predicted in item.fixed:
            try:
                result, _ = constraint.independent(made, cell, arc, kind, item.level, item.slew, item.columns[0],
                                                   setting, side=item.side, fixed_ns=fixed, seed_ps=predicted * 1e3,
                                                   window_ps=bisection.NARROW_WINDOW_PS)
                outcome.values.append(result.value_ps / 1e3)
                outcome.errors.append(None)
            except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
                outcome.values.append(None)
                outcome.errors.append(str(exc))
    elif item.kind == "playback":
        arc = arc_of(cell, item)
        try:
            d_ref = constraint.reference(made, cell, arc, item.level, item.slew, item.columns[0], setting,
                                         item.side)
        except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
            d_ref = None
            reason = str(exc)
        # each point: its edges in falling value and the positions that run first
        for kind, fixed, edges, first in item.fixed:
            verdicts = [None] * len(edges)
            spent = {"transients": [0] * len(edges), "hits": [0] * len(edges), "seconds": [0.0] * len(edges)}
            outcome.values.append({"verdicts": verdicts, **spent})
            if d_ref is None:
                outcome.errors.append(reason)
                continue

            def passes_at(position):
                return spend(made, spent, position, lambda: constraint.passes(
                    made, cell, arc, kind, item.level, item.slew, item.columns[0], edges[position],
                    constraint.frame_ns(setting.half_width_ps), d_ref, setting, item.side, fixed))

            try:
                bisection.among(passes_at, len(edges), first, verdicts)
                outcome.errors.append(None)
            except (measure.MeasureError, spice.SpiceError, RuntimeError, ValueError) as exc:
                outcome.errors.append(str(exc))
    elif item.kind == "resolution":
        outcome.values.append(resolution_runs(made, cell, item, job))
        outcome.errors.append(None)
    elif item.kind == "lead":
        outcome.values.append(lead_runs(made, cell, item, job))
        outcome.errors.append(None)
    elif item.kind == "frame":
        outcome.values.append(frame_runs(made, cell, item, job))
        outcome.errors.append(None)
    else:
        try:
            outcome.values.append(delay.capacitance(made, cell, item.pin, job.max_step_ns,
                                                    setting.slew_fraction, item.load_pf))
            outcome.errors.append(None)
        except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
            outcome.values.append(None)
            outcome.errors.append(str(exc))
    outcome.written = made.written
    outcome.transients = made.transients - before_transients
    outcome.hits = made.hits - before_hits
    outcome.loads = made.loads - before_loads
    outcome.load_seconds = made.load_seconds - before_load_seconds
    outcome.seconds = time.perf_counter() - began
    return outcome


def arc_of(cell, item):
    """The cell's constraint arc that an item names, with its when and side states."""
    for arc in cell.constraints:
        if (arc.pin, arc.related_pin) == (item.pin, item.related_pin):
            return arc if arc.edge == item.edge else dataclasses.replace(arc, edge=item.edge)
    raise measure.MeasureError(f"{cell.short} has no constraint arc {item.related_pin} -> {item.pin}")


def measure_tables(made, cell, item, setting, outcome):
    """Every value of the item's tables, in index order, each seeded from the values found before it."""
    arc = arc_of(cell, item)
    states = cell.side_states(arc)
    for test, clock_slews, data_slews in item.tables:
        committed = {(clock, data): value for clock, data, value in dict(item.seeds).get(test, ())}
        found = [[None] * len(data_slews) for _ in clock_slews]
        drift_ps = None
        leader = states[0]
        rows, extra = [], []
        for row, clock_slew in enumerate(clock_slews):
            rows.append([])
            extra.append([])
            for column, data_slew in enumerate(data_slews):
                seed_ps, window_ps = bisection.seed_for(found, row, column)
                sample_ns = committed.get((round(clock_slew, 7), round(data_slew, 7)))
                if rebuild_seed(sample_ns, drift_ps):
                    seed_ps, window_ps = sample_ns * 1e3, bisection.SAMPLE_WINDOW_PS
                    leader = rebuild_leader(made, cell, arc, test, item.level, clock_slew, data_slew, setting,
                                            states, leader, seed_ps)
                worst = worst_over_states(made, cell, arc, test, item.level, clock_slew, data_slew, setting, states,
                                          leader, seed_ps, window_ps)
                found[row][column] = worst.value_ps
                if sample_ns is not None and worst.value_ps is not None:
                    drift_ps = abs(worst.value_ps - sample_ns * 1e3)
                rows[-1].append(None if worst.value_ps is None else worst.value_ps / 1e3)
                extra[-1].append(worst.entry)
                if worst.side is not None:
                    leader = worst.side
                if worst.problems:
                    outcome.errors.append(f"{test} at clock {clock_slew:g} ns, data {data_slew:g} ns: "
                                          + "; ".join(worst.problems))
        outcome.tables[test] = {"index_1": list(clock_slews), "index_2": list(data_slews), "values": rows,
                                "extra": extra}


def rebuild_seed(sample_ns, drift_ps):
    """True where the committed value should seed the bracket instead of the table's own prediction.

    drift_ps is how far the value found before lay from its own committed
    value, None for the first of a table. A rebuild starts from the committed
    value while the values before matched theirs. Where one did not, the cell
    has changed, and the prediction from its new neighbours is the closer start.
    """
    if sample_ns is None:
        return False
    return drift_ps is None or drift_ps <= bisection.SAMPLE_WINDOW_PS


def rebuild_leader(made, cell, arc, test, level, clock_slew, data_slew, setting, states, leader, seed_ps):
    """The side state to bisect first from a committed value: the first that fails a lattice step below it.

    Such a state holds the committed worst, so the others need one run each.
    The run below is the low end of the seeded bracket, which the bisection
    then reads from the bench. A state that cannot be run is left to the
    bisection, which reports it.
    """
    if len(states) < 2:
        return leader
    below = (seed_ps - setting.lattice_ps) / 1e3
    for side in [leader] + [side for side in states if side != leader]:
        try:
            d_ref = constraint.reference(made, cell, arc, level, clock_slew, data_slew, setting, side)
            if not constraint.passes(made, cell, arc, test, level, clock_slew, data_slew, below,
                                     constraint.frame_ns(setting.half_width_ps), d_ref, setting, side):
                return side
        except (measure.MeasureError, spice.SpiceError, RuntimeError):
            return leader
    return leader


@dataclass
class Worst:
    value_ps: float = None
    side: tuple = None
    entry: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


def worst_over_states(made, cell, arc, test, level, clock_slew, data_slew, setting, states, leader, seed_ps,
                      window_ps):
    """The largest value over the side states, with the state it came from.

    The leader is bisected first. Every other state is run once at the value
    found so far, and a state that passes there has a value no larger, so it
    is bisected only when it fails. A state without a value leaves the point
    without one.
    """
    order = [leader] + [side for side in states if side != leader]
    worst = Worst()
    checked = []
    given = window_ps
    for side in order:
        label = dict(side) or "no side pins"
        try:
            if worst.side is not None:
                d_ref = constraint.reference(made, cell, arc, level, clock_slew, data_slew, setting, side)
                if constraint.passes(made, cell, arc, test, level, clock_slew, data_slew, worst.value_ps / 1e3,
                                     constraint.frame_ns(setting.half_width_ps), d_ref, setting, side):
                    checked.append(contour.side_label(side))
                    continue
                seed_ps, window_ps = worst.value_ps, bisection.ROW_WINDOW_PS
            result, d_ref = constraint.independent(made, cell, arc, test, level, clock_slew, data_slew, setting,
                                                   side=side, seed_ps=seed_ps,
                                                   window_ps=window_ps or bisection.SEED_WINDOW_PS)
        except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
            worst.problems.append(f"{label}: {exc}")
            continue
        if worst.side is None or result.value_ps > worst.value_ps:
            worst.value_ps, worst.side = result.value_ps, side
            worst.entry = {"d_ref_ns": d_ref, "runs": result.runs, "steps": result.steps,
                           "bracket_ps": result.bracket_ps, "half_width_ps": result.half_width_ps,
                           "seed_window_ps": given if side == leader else window_ps, "side_state": dict(side)}
    if worst.problems:
        return Worst(problems=worst.problems)
    if len(states) > 1:
        # states that passed at the worst value were run once there, not bisected
        worst.entry["passed_at_worst"] = checked
    return worst


def measure_probes(made, cell, item, setting, outcome):
    """Direct bisections at the item's points, each from a narrow bracket around what a table predicts."""
    arc = arc_of(cell, item)
    states = cell.side_states(arc)
    leader = states[0]
    for column, data_slew in enumerate(item.columns):
        worst = worst_over_states(made, cell, arc, item.test, item.level, item.slew, data_slew, setting, states,
                                  leader, item.seeds[column] * 1e3, bisection.NARROW_WINDOW_PS)
        if worst.side is not None:
            leader = worst.side
        outcome.values.append(None if worst.value_ps is None else worst.value_ps / 1e3)
        outcome.errors.append("; ".join(worst.problems) if worst.problems else None)


def spend(made, spent, position, run):
    """run(), its new transients, cached runs and seconds added to spent at position.

    The deck loads at the first run the cache cannot answer, which may be
    any edge's, so its load time is left out.
    """
    began, transients, hits, loading = time.perf_counter(), made.transients, made.hits, made.load_seconds
    try:
        return run()
    finally:
        spent["transients"][position] += made.transients - transients
        spent["hits"][position] += made.hits - hits
        spent["seconds"][position] += time.perf_counter() - began - (made.load_seconds - loading)


def measure_ends(made, cell, item, setting, outcome):
    """Runs that place each point's boundary among five edge values, in place of a bisection.

    The edges fall in value: the upper end of the allowed interval, the
    values where the error is minus a half, zero and plus a half of the
    bound, and a lattice step below the lower end. The two ends run first and
    alone decide the point, which passes when every side state passes at the
    upper end and one fails below the lower end. A point inside then runs at
    the middle and at one quarter, which only bin its error. A contour point
    carries its own side state, a table point passes where every state of its
    arc passes. A point's value is its verdict at each edge (None where not
    run) with what each edge cost.
    """
    arc = arc_of(cell, item)
    states = [item.side] if item.side else cell.side_states(arc)
    half = constraint.frame_ns(setting.half_width_ps)
    for kind, fixed, data_slew, edges, *_ in item.fixed:
        d_refs, passed_at, failed_at = {}, {}, {}
        spent = {"transients": [0] * len(edges), "hits": [0] * len(edges), "seconds": [0.0] * len(edges)}

        def passes(side, value):
            # a state that passed at a value passes above it, and one that failed fails below it
            if side in passed_at and value >= passed_at[side]:
                return True
            if side in failed_at and value <= failed_at[side]:
                return False
            if side not in d_refs:
                d_refs[side] = constraint.reference(made, cell, arc, item.level, item.slew, data_slew, setting, side)
            verdict = constraint.passes(made, cell, arc, kind, item.level, item.slew, data_slew, value, half,
                                        d_refs[side], setting, side, fixed)
            if verdict:
                passed_at[side] = min(passed_at.get(side, value), value)
            else:
                failed_at[side] = max(failed_at.get(side, value), value)
            return verdict

        def passes_at(position):
            # a state seen to fail is the likelier worst, so it runs first
            order = sorted(states, key=lambda side: side not in failed_at)
            return spend(made, spent, position, lambda: all(passes(side, edges[position]) for side in order))

        verdicts = [None] * len(edges)
        try:
            bisection.among(passes_at, len(edges), (0, len(edges) - 1), verdicts)
            outcome.errors.append(None)
        except (measure.MeasureError, spice.SpiceError, RuntimeError, ValueError) as exc:
            outcome.errors.append(str(exc))
        outcome.values.append({"verdicts": verdicts, **spent})


RESOLUTION_VARIANTS = (
    ("base", 0.0, 1.0),
    ("lattice shifted r/4", 0.25, 1.0),
    ("lattice shifted r/2", 0.5, 1.0),
    ("step halved", 0.0, 0.5),
)


def resolution_runs(made, cell, item, job):
    """One value bisected with the lattice shifted and the step halved, per test and level."""
    arc = arc_of(cell, item)
    side = cell.side_states(arc)[0]
    data_slew = item.columns[0]
    found = []
    for test in KINDS:
        for level in LEVELS:
            entry = {"test": test, "level": level, "values_ps": {}, "errors": {}}
            for name, shift, step in RESOLUTION_VARIANTS:
                setting = constraint.Setting(job.max_step_ns * step, item.fraction)
                try:
                    result, _ = constraint.independent(made, cell, arc, test, level, item.slew, data_slew,
                                                       setting, side, offset_ps=shift * setting.lattice_ps)
                    entry["values_ps"][name] = result.value_ps
                except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
                    entry["errors"][name] = str(exc)
            values = list(entry["values_ps"].values())
            entry["spread_ps"] = max(values) - min(values) if len(values) == len(RESOLUTION_VARIANTS) else None
            found.append(entry)
    return found


def lead_runs(made, cell, item, job):
    """d_ref with the data settled its lead ahead and twice that, per captured value and side state."""
    arc = arc_of(cell, item)
    setting = constraint.Setting(job.max_step_ns, item.fraction)
    lead = constraint.reference_lead(item.slew, item.columns[0], setting.slew_fraction)
    found = []
    for level in LEVELS:
        for side in cell.side_states(arc):
            entry = {"level": level, "side_state": dict(side), "lead_ns": lead, "d_ref_ns": {}, "errors": {}}
            for factor in LEAD_FACTORS:
                try:
                    entry["d_ref_ns"][repr(factor)] = constraint.reference(made, cell, arc, level, item.slew,
                                                                           item.columns[0], setting, side,
                                                                           factor * lead)
                except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
                    entry["errors"][repr(factor)] = str(exc)
            values = list(entry["d_ref_ns"].values())
            entry["change_ps"] = abs(values[1] - values[0]) * 1e3 if len(values) == len(LEAD_FACTORS) else None
            found.append(entry)
    return found


LEAD_FACTORS = (1, 2)
FRAMES_NS = (constraint.FRAME_NS, 2 * constraint.FRAME_NS)
DATA_LEADS_NS = (constraint.DATA_LEAD_NS, 2 * constraint.DATA_LEAD_NS)
# each variant of the stimulus check: (name, frame floor ns, data lead ns)
STIMULUS_VARIANTS = (
    ("base", FRAMES_NS[0], DATA_LEADS_NS[0]),
    ("frame doubled", FRAMES_NS[1], DATA_LEADS_NS[0]),
    ("data lead doubled", FRAMES_NS[0], DATA_LEADS_NS[1]),
)


def frame_runs(made, cell, item, job):
    """Every setup and hold bisected as built, with the frame doubled and with the data lead doubled.

    One entry a test, captured value and side state. All three bisections
    start from the same unseeded bracket on the same lattice and share one
    d_ref, so only the stimulus timing differs between them.
    """
    arc = arc_of(cell, item)
    setting = constraint.Setting(job.max_step_ns, item.fraction)
    found = []
    for test in KINDS:
        for level in LEVELS:
            for side in cell.side_states(arc):
                entry = {"test": test, "level": level, "side_state": dict(side), "values_ps": {}, "errors": {}}
                d_ref = None
                for name, frame, lead in STIMULUS_VARIANTS:
                    try:
                        result, d_ref = constraint.independent(made, cell, arc, test, level, item.slew,
                                                               item.columns[0], setting, side, d_ref=d_ref,
                                                               frame_floor_ns=frame, lead_ns=lead)
                        entry["values_ps"][name] = result.value_ps
                    except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
                        entry["errors"][name] = str(exc)
                values = entry["values_ps"]
                for name, key in (("frame doubled", "change_ps"), ("data lead doubled", "lead_change_ps")):
                    entry[key] = abs(values[name] - values["base"]) if name in values and "base" in values \
                        else None
                found.append(entry)
    return found


def resolution_items(corner, cell_names, clock_slew=None, data_slew=None, root=ROOT):
    """Resolution, d_ref lead and stimulus items per arc at the slowest slews of the corner's grid.

    clock_slew and data_slew, where given, move the resolution items alone.
    """
    header = corner.header()
    cells = [cells_module.load(name, Path(root) / "cells") for name in cell_names]
    grid = grids.Grids(corner, cells, root)
    thresholds = tuple(sorted(header.thresholds.items()))
    items = []
    for cell in cells:
        fraction = kit.degrade_fraction(grid.kit_cells[cell.name])
        for arc in cell.constraints:
            tables = [grid.constraint(cell, arc, test, level) for test in KINDS for level in LEVELS]
            slowest_clock = max(max(clock) for clock, _ in tables)
            slowest_data = max(max(data) for _, data in tables)
            items.append(Item("resolution", cell.name, grid.load_pf(cell), fraction, thresholds, arc.pin,
                              arc.related_pin, arc.edge, slew=slowest_clock if clock_slew is None else clock_slew,
                              columns=(slowest_data if data_slew is None else data_slew,)))
            for kind in ("lead", "frame"):
                items.append(Item(kind, cell.name, grid.load_pf(cell), fraction, thresholds, arc.pin,
                                  arc.related_pin, arc.edge, slew=slowest_clock, columns=(slowest_data,)))
    return items


def moved(change_ps, resolution_ps, lattice_ps=bisection.LATTICE_PS):
    """True when a doubled lead or frame moved a value: by more than one lattice step plus the resolution.

    Values lie on the lattice, so one step of change occurs with no cause; a
    missing, negative or unreadable resolution or change raises.
    """
    for name, value in (("change", change_ps), ("resolution", resolution_ps), ("lattice", lattice_ps)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value or value < 0:
            raise ValueError(f"the {name} must be a number of ps at least 0, not {value!r}")
    return change_ps > lattice_ps + resolution_ps + 1e-9


def lead_verdicts(outcomes, resolution_ps, kind="lead", key="change_ps"):
    """(cell, largest change in ps or None, passed) per cell; a change passes unless it moved the value.

    kind picks the d_ref lead items or the stimulus items, and key the
    change of the frame ("change_ps") or of the data lead ("lead_change_ps").
    """
    changes = {}
    for outcome in outcomes:
        if outcome.item.kind != kind:
            continue
        entries = outcome.values[0] if outcome.values else []
        found = [entry.get(key) for entry in entries]
        known = bool(found) and all(change is not None for change in found)
        previous = changes.get(outcome.item.cell, 0.0)
        changes[outcome.item.cell] = max(previous, max(found)) if known and previous is not None else None
    verdicts = []
    for cell, change in changes.items():
        limit = resolution_ps.get(cell)
        try:
            passed = change is not None and not moved(change, limit)
        except ValueError:
            passed = False
        verdicts.append((cell, change, passed))
    return verdicts


def worst_spread(entries):
    """The largest spread over tests and edges; a value that failed makes it unknown."""
    spreads = [entry["spread_ps"] for entry in entries]
    if not spreads or any(spread is None for spread in spreads):
        return None
    return max(spreads)


def run(items, job, jobs=1, progress=None, pool=None):
    """Run items on `jobs` worker processes, or on a pool kept between runs; the parent alone writes the cache."""
    return pooled(items, job.cache, functools.partial(start_worker, job), run_item, jobs, progress,
                  group=lambda item: item.deck, pool=pool)


def pool(job, jobs):
    """Workers that keep their decks loaded from one run of items to the next (workers.Pool)."""
    return workers.Pool(functools.partial(start_worker, job), run_item, jobs, name=lambda item: item.name,
                        group=lambda item: item.deck)


def pooled(items, cache_path, start, work, jobs, progress, group, pool=None):
    """Outcomes of work(item) on worker processes, each outcome's runs stored in the cache as it ends."""
    store = cache_module.Cache(cache_path, writable=True)

    def keep(outcome):
        store.put_many(outcome.written)
        outcome.written = []
        if progress:
            progress(outcome)

    try:
        if pool is not None:
            return pool.run(items, keep)
        return workers.run(items, start, work, jobs, keep, name=lambda item: item.name, group=group)
    finally:
        store.close()


def preflight(job, cell_names):
    """Every deck of the run renders and every file it reads is there, before a worker starts."""
    for name in cell_names:
        cell = cells_module.load(name, Path(job.root) / "cells")
        deck_of(job, cell, 0.0)


def assemble(outcomes):
    """Tables keyed as the Liberty writer reads them, with failures kept by name."""
    tables = {}
    failures = []
    stats = {"transients": 0, "hits": 0, "seconds": 0.0, "bisections": 0, "runs": 0, "steps": 0,
             "constraint_transients": 0, "values": 0, "deck_loads": 0, "load_seconds": 0.0}
    for outcome in outcomes:
        item = outcome.item
        stats["transients"] += outcome.transients
        stats["hits"] += outcome.hits
        stats["seconds"] += outcome.seconds
        stats["deck_loads"] += outcome.loads
        stats["load_seconds"] += outcome.load_seconds
        cell = tables.setdefault(item.cell, {"constraints": {}, "delays": {}, "capacitance": {}})
        for error in outcome.errors:
            if error:
                failures.append({"item": item.name, "reason": error})
        if item.kind == "constraint":
            for test, found in outcome.tables.items():
                key = f"{item.pin}|{item.related_pin}|{item.edge}|{test}|{item.level}"
                table = cell["constraints"].setdefault(key, {"rows": {}, "extra": {}})
                for clock_slew, values, extras in zip(found["index_1"], found["values"], found["extra"]):
                    table["rows"][repr(clock_slew)] = {"index_2": found["index_2"], "values": values}
                    table["extra"][repr(clock_slew)] = extras
                    for extra in extras:
                        if extra:
                            stats["bisections"] += 1
                            stats["runs"] += extra["runs"]
                            stats["steps"] += extra["steps"]
            stats["constraint_transients"] += outcome.transients
            stats["values"] += sum(len(found["index_1"]) * len(found["index_2"]) for found in outcome.tables.values())
        elif item.kind == "delay":
            key = f"{item.pin}|{item.related_pin}|{item.timing_type}|{item.timing_sense}"
            table = cell["delays"].setdefault(key, {"rows": {}})
            table["rows"][repr(item.slew)] = {"index_2": list(item.columns), "values": outcome.values}
        else:
            cell["capacitance"][item.pin] = outcome.values[0] if outcome.values else None
    return tables, failures, stats


def contour_items(items, tables, cell_names, selection, root=ROOT, corner=None):
    """One item per traced contour, from the independent values of the tables.

    selection is "all" (every arc and grid point), "kit" (every arc at the
    grid points of the kit's own index values), "middle" (every arc at its
    middle grid point) or "sample" (the first arc of the first flop, data
    rising, at its middle grid point). A contour is traced at the worst side
    state of the setup and, where it differs, of the hold, each with that
    state's own independent values.
    """
    chosen = []
    for name in cell_names:
        cell = cells_module.load(name, Path(root) / "cells")
        if selection == "sample" and (cell.group != "ff" or chosen):
            continue
        for arc in cell.constraints[:1] if selection == "sample" else cell.constraints:
            for level in (1,) if selection == "sample" else LEVELS:
                setup = grid_values(tables, name, arc, "setup", level)
                hold = grid_values(tables, name, arc, "hold", level)
                points = sorted(set(setup) & set(hold))
                if selection in ("sample", "middle"):
                    clocks = sorted({clock for clock, _ in points})
                    datas = sorted({data for _, data in points})
                    points = [(clocks[len(clocks) // 2], datas[len(datas) // 2])]
                elif selection == "kit":
                    kit_grid = grids.Grids(corner, [cell], root, "kit")
                    kit_points = set()
                    for test in KINDS:
                        clocks, datas = kit_grid.constraint(cell, arc, test, level)
                        kit_points |= {(clock, data) for clock in clocks for data in datas}
                    points = [point for point in points if point in kit_points]
                template = next(item for item in items if item.kind == "constraint" and item.cell == name)
                for clock, data in points:
                    if setup.get((clock, data)) is None or hold.get((clock, data)) is None:
                        continue
                    for side, fixed in contour_states(setup[(clock, data)], hold[(clock, data)]):
                        chosen.append(Item("contour", name, template.load_pf, template.fraction,
                                           template.thresholds, arc.pin, arc.related_pin, arc.edge, level=level,
                                           slew=clock, columns=(data,), fixed=fixed, side=side))
    return chosen


def contour_states(setup, hold):
    """(side state, (setup ns, hold ns)) of each contour at one grid point, from two (value, extra) pairs.

    The worst setup and the worst hold may come from different side states.
    Each is traced, and a value of its own state that the table does not
    hold is None, for the contour item to bisect.
    """
    (setup_ns, setup_extra), (hold_ns, hold_extra) = setup, hold
    setup_side = tuple(setup_extra.get("side_state", {}).items())
    hold_side = tuple(hold_extra.get("side_state", {}).items())
    if setup_side == hold_side:
        return [(setup_side, (setup_ns, hold_ns))]
    return [(setup_side, (setup_ns, None)), (hold_side, (None, hold_ns))]


def grid_values(tables, cell, arc, test, level):
    """{(clock, data): (value ns, extra)} of one assembled table; the value is None where it failed."""
    key = f"{arc.pin}|{arc.related_pin}|{arc.edge}|{test}|{level}"
    table = tables.get(cell, {}).get("constraints", {}).get(key)
    found = {}
    if table is None:
        return found
    for clock, row in table["rows"].items():
        extras = table.get("extra", {}).get(clock, [{}] * len(row["values"]))
        for data, value, extra in zip(row["index_2"], row["values"], extras):
            found[(float(clock), float(data))] = None if value is None else (value, extra or {})
    return found


def contour_files(corner, outcomes, root=ROOT, folder="build/contours"):
    """Write one file per arc and return {path: points}."""
    grouped = {}
    for outcome in outcomes:
        item = outcome.item
        if item.kind != "contour" or not outcome.values or outcome.values[0] is None:
            continue
        arc = cells_module.ConstraintArc(item.cell, item.pin, item.related_pin, item.edge)
        path = contour.contour_path(corner.name, item.cell, arc, item.level, Path(root) / folder)
        grouped.setdefault(path, []).extend(contour.Point(**point) for point in outcome.values[0])
    return {contour.write(path, points): points for path, points in grouped.items()}


def characterise(corner, cell_names, view="extracted", jobs=1, root=ROOT, progress=None, grid_source=None,
                 contours="none", override=None):
    """Run every item of the cells at one corner and fold their results into the corner's results file.

    Returns this run's results, with the names of the cells whose earlier
    results were kept under "kept", and the path of the file.
    """
    previous = results.read_results(corner.name, view, root)
    for name in cell_names:
        netlist.build(name, view, root)
    items, grid, header = plan(corner, cell_names, root, grid_source, override)
    job = Job(corner, view, str(Path(root).resolve()), str(Path(root).resolve() / "build" / "cache.sqlite"))
    preflight(job, cell_names)
    began = time.perf_counter()
    outcomes = run(items, job, jobs, progress)
    tables, failures, stats = assemble(outcomes)
    traced = {}
    if contours != "none":
        contour_outcomes = run(contour_items(items, tables, cell_names, contours, root, corner), job, jobs,
                               progress)
        for outcome in contour_outcomes:
            stats["transients"] += outcome.transients
            stats["hits"] += outcome.hits
            for error in outcome.errors:
                if error:
                    failures.append({"item": outcome.item.name, "reason": error})
        traced = {str(Path(path).relative_to(root)): len(points)
                  for path, points in contour_files(corner, contour_outcomes, root).items()}
    stats["wall_seconds"] = time.perf_counter() - began
    stats["jobs"] = jobs
    stats["peak_rss_mb"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    data = {
        "corner": corner.name,
        "view": view,
        "cells": cell_names,
        "grid_source": "refinement" if override else grid.source,
        "max_step_ns": job.max_step_ns,
        "tables": tables,
        "failures": failures,
        "contours": traced,
        "stats": stats,
    }
    written = results.merged(previous, data)
    path = results.results_path(corner.name, view, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(written, indent=1))
    partial.replace(path)
    data["kept"] = [name for name in written["cells"] if name not in data["cells"]]
    return data, path


def command_characterise(args, root):
    def progress(outcome):
        failed = sum(1 for error in outcome.errors if error)
        print(f"  w{outcome.worker:02d} {outcome.item.name:60s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached {outcome.seconds:6.1f} s" + (f"  {failed} FAILED" if failed else ""),
              flush=True)

    if args.corner.note:
        print(f"{args.corner}: {args.corner.note}")
    override = None
    if args.grid:
        override = grids.read_override(args.grid)
    data, path = characterise(args.corner, cells_module.full_names(args.cells), args.view, args.jobs,
                              progress=progress, contours=args.contours, override=override)
    stats = data["stats"]
    print(f"wrote {path.relative_to(root)}: {stats['transients']} transients, {stats['hits']} cached, "
          f"{stats['wall_seconds']:.0f} s on {args.jobs} workers")
    kept = data.get("kept", [])
    if kept:
        print(f"  kept the results of {', '.join(name.split('__')[-1] for name in kept)} from earlier runs")
    for contour_file, count in data["contours"].items():
        print(f"  wrote {contour_file}: {count} points")
    rows = pending.read()
    unlisted = 0
    for failure in data["failures"]:
        row = pending.covering(rows, failure["item"], args.corner.name)
        listed = f" (listed: {row[0]})" if row else ""
        unlisted += row is None
        print(f"  failed {failure['item']}: {failure['reason']}{listed}")
    if unlisted:
        print(f"error: {unlisted} of {len(data['failures'])} failed items are not on signoff/pending",
              file=sys.stderr)
        return 1
    return 0
