"""Whole register-to-register paths: OpenSTA on the written Liberty against ngspice on the same transistors."""

import functools
import hashlib
import os
import shlex
import string
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import testbench
from .. import cache as cache_module
from .. import cells as cells_module
from .. import liberty as liberty_module
from .. import bisection, characterise, corners, kit, measure, netlist, reporting, spice, workers
from . import flow
from ..stimulus import Waveform, full_ramp

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "sta" / "paths.toml"
LIMIT = 0.10                # whole-path figures against ngspice
MAX_STEP_NS = 0.05
STEP_NS = 0.01
SETTLE_NS = 0.5
SETTLE_PERIOD_NS = 2.0      # clock period of the edges that set the chain's state
REFERENCE_PERIOD_NS = 4.0   # data settled about 3 ns before the capturing edge
RUN_AFTER_NS = 3.0
WINDOW_D_REF = 4
TAIL_NS = 0.05
LATTICE_PS = 1.0
SEED_WINDOW_PS = 32.0       # either side of OpenSTA's period
STA_PERIOD_NS = 10.0
VERSION = hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16] + measure.VERSION


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    design: str
    cell: str               # short name
    clock_slew_ns: float
    net_load_pf: float

    @property
    def cell_name(self):
        return f"sky130_fd_sc_hd__{self.cell}"

    @property
    def name(self):
        return f"{self.cell} clock {self.clock_slew_ns:g} ns, net {self.net_load_pf:g} pF"


def read_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"no path list {path}")
    try:
        data = tomllib.loads(path.read_text())
        net = data["net"]
        cases = [Case(entry["design"], entry["cell"], float(entry["clock_slew_ns"]), float(entry["net_load_pf"]))
                 for entry in data["path"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise PathError(f"{path.name}: {type(exc).__name__}: {exc}") from exc
    if not cases:
        raise PathError(f"{path.name} lists no path")
    for case in cases:
        if case.clock_slew_ns <= 0 or case.net_load_pf < 0:
            raise PathError(f"{path.name}: {case.name} needs a positive clock slew and a load of at least 0")
    return net, cases


# the ngspice side

def ties(cell):
    """Levels of the inputs other than clock and D at which Q follows D and the clear is inactive."""
    others = [pin for pin in cell.inputs if pin not in (cell.clock, "D")]
    clock_to_q = next(arc for arc in cell.delays if arc.related_pin == cell.clock)
    for driver, side in cell.delay_states(clock_to_q):
        if driver == "D" and [pin for pin, _ in side] == others:
            return dict(side)
    raise PathError(f"{cell.name}: no levels of {others} make Q follow D")


def render(cell, corner, view, netlist_path, root=ROOT):
    """Three stages of one cell in a chain: launch, capture, and the stage whose D loads the captured Q."""
    ports = netlist.ports(Path(netlist_path).read_text(), cell.name, str(netlist_path))
    levels = ties(cell)
    power = next(pin for pin, kind in cell.supplies.items() if kind == "primary_power").lower()
    ground = next(pin for pin, kind in cell.supplies.items() if kind == "primary_ground").lower()

    def connect(data, output):
        nodes = []
        for port in ports:
            if port in cell.supplies:
                nodes.append(port.lower())
            elif port == cell.clock:
                nodes.append("clk")
            elif port == "D":
                nodes.append(data)
            elif port == cell.output:
                nodes.append(output)
            elif port in levels:
                nodes.append(power if levels[port] else ground)
            else:
                raise PathError(f"{cell.name}: port {port} has no connection in the path bench")
        return " ".join(nodes)

    template = string.Template((Path(root) / "decks" / "path.sp").read_text())
    return template.substitute(
        cell=cell.name, view=view, corner=corner.name, models=str(kit.models_path()), process=corner.process,
        netlist=str(Path(netlist_path).resolve()), temp=f"{corner.temp:g}", supplies=testbench.supply_sources(cell, corner),
        launch=connect("d", "n1"), capture=connect("n1", "n2"), next=connect("n2", "n3"))


@dataclass(frozen=True)
class Edges:
    """Rising clock edges (ns): two set the chain's state, then launch and capture one period apart."""
    clock_slew: float
    period: float
    slew_fraction: float = 0.6

    @property
    def ramp(self):
        return full_ramp(self.clock_slew, self.slew_fraction)

    @property
    def first(self):
        return SETTLE_NS + self.ramp

    @property
    def launch(self):
        return self.first + 2 * SETTLE_PERIOD_NS

    @property
    def capture(self):
        return self.launch + self.period

    def clock(self):
        wave = Waveform(0)
        for edge in (self.first, self.first + SETTLE_PERIOD_NS):
            wave.add(edge, 1, self.clock_slew, self.slew_fraction)
            wave.add(edge + SETTLE_PERIOD_NS / 2, 0, self.clock_slew, self.slew_fraction)
        wave.add(self.launch, 1, self.clock_slew, self.slew_fraction)
        wave.add(self.launch + self.period / 2, 0, self.clock_slew, self.slew_fraction)
        wave.add(self.capture, 1, self.clock_slew, self.slew_fraction)
        return wave

    def data(self, level):
        """The first stage's D: the old value through both state edges, the new one before launch."""
        wave = Waveform(1 - level)
        wave.add(self.first + SETTLE_PERIOD_NS * 1.25, level, self.clock_slew, self.slew_fraction)
        return wave


def shortest_period(ramp_ns):
    """The least period (ps, on the lattice) whose clock still has a whole rise, fall and rise."""
    least = 2 * ramp_ns * 1e3 + LATTICE_PS
    return LATTICE_PS * -(-least // LATTICE_PS)


def alters(edges, level, net_load_pf, vdd):
    load = f"{net_load_pf * 1e-12:.6e}"
    return [f"alter cnet1 = {load}", f"alter cnet2 = {load}", f"alter cnet3 = {load}",
            edges.clock().alter("vclk", vdd, "clock"), edges.data(level).alter("vd", vdd, "data")]


def start_at(time, volts, at, level, vdd, name):
    value = measure.value_at(time, volts, at)
    if abs(value - level * vdd) > measure.RAIL_WINDOW * vdd:
        raise measure.MeasureError(f"{name} is at {value:.3f} V before its edge, not at the {level} rail")


def reference(made, item, vdd, thresholds):
    """Arrival and slew at the capturing D, and the capturing stage's own clock to Q, data settled."""
    edges = Edges(item.clock_slew_ns, REFERENCE_PERIOD_NS, item.slew_fraction)
    direction = 1 if item.level else -1

    def evaluate(data):
        time, clock, net, captured = data["time"], data["v(clk)"], data["v(n1)"], data["v(n2)"]
        start_at(time, net, (edges.launch - edges.ramp / 2) * 1e-9, 1 - item.level, vdd, "the launching Q")
        start_at(time, captured, (edges.capture - edges.ramp / 2) * 1e-9, 1 - item.level, vdd, "the captured Q")
        arrival, slew = measure.delay_and_slew(time, clock, net, vdd, 1, direction,
                                               (edges.launch - edges.ramp / 2) * 1e-9, thresholds)
        d_ref, _ = measure.delay_and_slew(time, clock, captured, vdd, 1, direction,
                                          (edges.capture - edges.ramp / 2) * 1e-9, thresholds)
        return {"arrival_ns": arrival * 1e9, "data_slew_ns": slew * 1e9, "d_ref_ns": d_ref * 1e9}

    run = made.run(alters(edges, item.level, item.net_load_pf, vdd), STEP_NS, edges.capture + RUN_AFTER_NS,
                   MAX_STEP_NS, ("time", "v(clk)", "v(n1)", "v(n2)"),
                   {"kind": "path reference", "version": VERSION, "fraction": item.fraction}, evaluate)
    if not run.ok:
        raise measure.MeasureError(f"reference run: {run.reason}")
    return run.value


def passes(made, item, period_ns, d_ref_ns, vdd):
    """One run of the capture at this period, judged as a constraint run is."""
    edges = Edges(item.clock_slew_ns, period_ns, item.slew_fraction)
    window_end = edges.capture + WINDOW_D_REF * d_ref_ns

    def evaluate(data):
        verdict = measure.judge(data["time"], data["v(n2)"], vdd, item.level, True, edges.capture * 1e-9,
                                (edges.capture - edges.ramp / 2) * 1e-9, d_ref_ns * 1e-9, item.fraction,
                                window_end * 1e-9)
        return verdict.as_dict()

    run = made.run(alters(edges, item.level, item.net_load_pf, vdd), STEP_NS, window_end + TAIL_NS, MAX_STEP_NS,
                   ("time", "v(n2)"),
                   {"kind": "path capture", "version": VERSION, "fraction": item.fraction,
                    "d_ref_ns": round(d_ref_ns, 9)}, evaluate)
    if not run.ok:
        raise measure.MeasureError(f"period {period_ns * 1e3:.1f} ps: {run.reason}")
    return run.value["passed"]


def bisect_period(made, item, d_ref_ns, vdd):
    """The shortest passing period (ps) between the least period the clock allows and the reference period.

    The search starts around OpenSTA's period. That chooses which transients
    run, not the value, wherever passing is monotone in the period.
    """
    low = shortest_period(full_ramp(item.clock_slew_ns, item.slew_fraction))
    high = REFERENCE_PERIOD_NS * 1e3
    if (high - low) % (2 * LATTICE_PS):
        low += LATTICE_PS
    return bisection.bisect(lambda value_ps, _: passes(made, item, value_ps / 1e3, d_ref_ns, vdd), LATTICE_PS,
                            (high - low) / 2, doublings=0, offset_ps=(high + low) / 2,
                            seed_ps=item.seed_ns * 1e3 if item.seed_ns else None, window_ps=SEED_WINDOW_PS)


@dataclass(frozen=True)
class Item:
    case: int
    cell: str               # full name
    corner: str
    view: str
    clock_slew_ns: float
    net_load_pf: float
    level: int              # the value the capture stores
    fraction: float
    slew_fraction: float
    thresholds: tuple
    seed_ns: float = None   # OpenSTA's shortest period of the same edge

    @property
    def name(self):
        return (f"{self.cell.split('__')[-1]}/clock {self.clock_slew_ns:g}/net {self.net_load_pf:g}/"
                f"{'rise' if self.level else 'fall'}")


@dataclass
class Outcome:
    item: Item
    figures: dict = field(default_factory=dict)
    error: str = None
    written: list = field(default_factory=list)
    transients: int = 0
    hits: int = 0
    seconds: float = 0.0
    worker: int = 0


_state = {}


def start_worker(root, cache_path, number):
    folder = Path(root) / "build" / "runs" / f"w{number:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    _state.clear()
    _state.update(root=Path(root), cache=cache_path, worker=number)


def worker_bench(item):
    if "bench" in _state:
        if _state["cell"] != item.cell:
            raise workers.Fatal(f"worker w{_state['worker']:02d} holds the path deck of {_state['cell']} "
                                f"and was given {item.name}")
        return _state["bench"]
    root = _state["root"]
    try:
        cell = cells_module.load(item.cell, root / "cells")
        path = netlist.path_of(item.cell, item.view, root)
        netlist.check(path, item.cell)
        corner = testbench.Corner.named(item.corner)
        deck = render(cell, corner, item.view, path, root)
        made = testbench.Bench(deck, testbench.included_files(deck, root), corner.vdd, 0.0,
                                  cache_module.Cache(_state["cache"], writable=False), root=root)
    except (spice.SpiceError, spice.Unrecoverable, netlist.NetlistError, testbench.BenchError,
            cache_module.CacheError, cells_module.CellError, PathError) as exc:
        raise workers.Fatal(f"{item.cell} path deck: {exc}") from exc
    _state.update(bench=made, cell=item.cell)
    return made


def run_item(item):
    began = time.perf_counter()
    outcome = Outcome(item, worker=_state.get("worker", 0))
    try:
        made = worker_bench(item)
    except spice.Unrecoverable as exc:
        raise workers.Fatal(f"{item.cell} path deck: {exc}") from exc
    made.written = []
    before = made.transients, made.hits
    thresholds = dict(item.thresholds)
    try:
        figures = reference(made, item, made.vdd, thresholds)
        result = bisect_period(made, item, figures["d_ref_ns"], made.vdd)
        figures.update(period_ns=result.value_ps / 1e3, fail_ns=result.fail_ps / 1e3, runs=result.runs)
        outcome.figures = figures
    except bisection.NotBracketed as exc:
        outcome.error = f"bisection not bracketed: {[(round(value), ok) for value, _, ok in exc.trials]}"
    except (measure.MeasureError, spice.SpiceError, RuntimeError) as exc:
        outcome.error = str(exc)
    outcome.written = made.written
    outcome.transients = made.transients - before[0]
    outcome.hits = made.hits - before[1]
    outcome.seconds = time.perf_counter() - began
    return outcome


def simulate(items, jobs, root=ROOT, progress=None):
    cache_path = str(Path(root) / "build" / "cache.sqlite")
    return characterise.pooled(items, cache_path, functools.partial(start_worker, str(root), cache_path), run_item,
                               jobs, progress, group=lambda item: item.cell)


# comparison

def error(own, reference_value):
    """Signed error of an OpenSTA figure against ngspice, as a fraction of ngspice's."""
    if reference_value is None or own is None:
        raise PathError("a figure is missing")
    if reference_value <= 0:
        raise PathError(f"ngspice figure {reference_value} is not positive")
    return (own - reference_value) / reference_value


def within(error_fraction, limit=LIMIT):
    return abs(error_fraction) <= limit


@dataclass
class Figure:
    case: Case
    edge: str               # rise, fall, or worst
    kind: str               # arrival or period
    sta_ns: float
    spice_ns: float = None
    reason: str = None      # why the ngspice figure is missing

    @property
    def error(self):
        return None if self.spice_ns is None else error(self.sta_ns, self.spice_ns)

    @property
    def passed(self):
        return self.spice_ns is not None and within(self.error)


def setup_path(sta_paths, capture, edge, name=""):
    """OpenSTA's one setup path whose data reaches the capturing pin with this edge."""
    chosen = [path for path in sta_paths if path.path_type == "max" and path.data_row(capture).edge == edge]
    if len(chosen) != 1:
        raise PathError(f"{name or capture}: OpenSTA gave {len(chosen)} setup paths with data {edge}")
    return chosen[0]


def worst_edge(periods):
    """The data edge with the longest shortest period; the earlier one where two tie."""
    if not periods:
        raise PathError("no period to choose from")
    return max(periods, key=lambda pair: pair[1])[0]


def compare(case, capture, sta_paths, outcomes):
    """Arrival and shortest period per data edge, and the worst edge's period, with ngspice's figures."""
    figures = []
    by_edge = {("rise" if outcome.item.level else "fall"): outcome for outcome in outcomes}
    sta_periods = []
    spice_periods = []
    for edge in ("rise", "fall"):
        path = setup_path(sta_paths, capture, edge, case.name)
        outcome = by_edge.get(edge)
        missing = outcome.error if outcome is not None and outcome.error else \
            None if outcome is not None else "not simulated"
        for kind, sta_value in (("arrival", path.arrival), ("period", path.period)):
            spice_value = None if missing else outcome.figures[f"{kind}_ns"]
            figures.append(Figure(case, edge, kind, sta_value, spice_value, missing))
        sta_periods.append((edge, path.period))
        if not missing:
            spice_periods.append((edge, outcome.figures["period_ns"]))
    sta_worst = worst_edge(sta_periods)
    worst = Figure(case, f"worst ({sta_worst})", "period", dict(sta_periods)[sta_worst])
    if len(spice_periods) == 2:
        spice_worst = worst_edge(spice_periods)
        worst.spice_ns = dict(spice_periods)[spice_worst]
        worst.edge = f"worst ({sta_worst}; ngspice {spice_worst})"
    else:
        worst.reason = "an edge was not simulated"
    figures.append(worst)
    return figures


def check(corner, jobs, root=ROOT, view="extracted", liberty=None, progress=None, cases_path=CASES):
    """Map, time and simulate every listed path; returns the figures and what each tool reported."""
    root = Path(root)
    net, cases = read_cases(cases_path)
    liberty = Path(liberty) if liberty else liberty_module.output_path(corner, root, view)
    folder = root / "build" / "paths" / corner
    folder.mkdir(parents=True, exist_ok=True)

    mappings = {}
    for case in cases:
        if case.design not in mappings:
            mapping = flow.synthesise(case.design, liberty, folder)
            problems = flow.mapping_problems(mapping.cells, case.cell_name)
            if problems:
                raise PathError(f"{case.design}: " + "; ".join(problems))
            mappings[case.design] = mapping

    timed = []
    for number, case in enumerate(cases):
        log = folder / f"sta_{number}_{case.cell}.log"
        launch, capture, sta_paths = flow.time_register_path(liberty, mappings[case.design].netlist, case.design,
                                                             net, case.clock_slew_ns, case.net_load_pf,
                                                             STA_PERIOD_NS, log)
        timed.append((launch, capture, sta_paths))

    header = corners.header(corner)
    thresholds = tuple(sorted(header.thresholds.items()))
    items = []
    fractions = {name: kit.degrade_fraction(kit.read_cell(corners.kit_liberty(corner), name))
                 for name in {case.cell_name for case in cases}}
    for number, case in enumerate(cases):
        fraction = fractions[case.cell_name]
        _, capture, sta_paths = timed[number]
        for level in (1, 0):
            seed = setup_path(sta_paths, capture, "rise" if level else "fall").period
            items.append(Item(number, case.cell_name, corner, view, case.clock_slew_ns, case.net_load_pf, level,
                              fraction, header.slew_fraction("rise"), thresholds, seed))
    outcomes = simulate(items, jobs, root, progress)

    figures = []
    for number, case in enumerate(cases):
        chosen = [outcome for outcome in outcomes if outcome.item.case == number]
        figures += compare(case, timed[number][1], timed[number][2], chosen)
    return figures, timed, outcomes


def error_histogram(figures):
    """Markdown lines of the histogram of OpenSTA's percent errors, and the histogram, or None without errors."""
    errors = [figure.error * 100 for figure in figures if figure.spice_ns is not None]
    if not errors:
        return ["No figure has an ngspice value, so there is no histogram."], None
    histogram = reporting.histogram_of(errors)
    lines = [f"{len(errors)} figures, OpenSTA's error against ngspice in percent. The bins are chosen so that "
             "the two outer bins hold at most 5% of the figures.", "", "| Bin (%) | Figures |", "| --- | ---: |"]
    lines += [f"| {label} | {count} |" for label, count in zip(histogram.labels, histogram.counts)]
    return lines, histogram


def markdown(corner, figures, timed, outcomes, command, root=ROOT):
    passed = sum(figure.passed for figure in figures)
    lines = [f"# Timed paths at {corner}", "",
             "Stage 3 of an eight-stage shift register launches and stage 4 captures. Yosys maps the register "
             "onto the written Liberty with dfflibmap, and OpenSTA reports the setup and hold check of the path "
             "for each data edge. ngspice simulates the same path on the extracted netlists, as a chain of three "
             "stages with the same clock slew and the same wire capacitance on both stage outputs. Data arrival "
             "runs from the launching clock's 50% point to the capturing D's 50% point. The shortest period is "
             "bisected on the clock period, and a period passes when the capturing stage meets the constraint "
             "criterion. OpenSTA's shortest period is its period less its setup slack. Each figure of OpenSTA "
             f"must lie within {LIMIT:.0%} of ngspice's.", "",
             "## Run", "", *reporting.run_table(root, command), "",
             "## Paths", "",
             "| Cell | Clock slew (ns) | Net load (pF) | Data edge | Figure | OpenSTA (ns) | ngspice (ns) "
             "| Error (%) | Verdict |",
             "| --- | ---: | ---: | --- | --- | ---: | ---: | ---: | --- |"]
    for figure in figures:
        spice_text = f"{figure.spice_ns:.4f}" if figure.spice_ns is not None else figure.reason
        error_text = f"{figure.error * 100:+.2f}" if figure.spice_ns is not None else ""
        lines.append(f"| {figure.case.cell} | {figure.case.clock_slew_ns:g} | {figure.case.net_load_pf:g} | "
                     f"{figure.edge} | {figure.kind} | {figure.sta_ns:.4f} | {spice_text} | {error_text} | "
                     f"{'pass' if figure.passed else 'MISS'} |")
    histogram_text, histogram = error_histogram(figures)
    lines += ["", "## Error histogram", "", *histogram_text]
    lines += ["", "## Simulation", "",
              "Setup at the path is ngspice's shortest period less its data arrival, beside the library setup "
              "that OpenSTA used for the same edge.", "",
              "| Path | Data slew at D (ns) | Capturing clock to Q (ns) | Setup at the path (ns) | Library setup (ns) "
              "| Bracket (ps) | Runs | Transients | Cached |",
              "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for outcome in outcomes:
        found = outcome.figures
        if outcome.error:
            lines.append(f"| {outcome.item.name} | {outcome.error} | | | | | | {outcome.transients} | "
                         f"{outcome.hits} |")
            continue
        _, capture, sta_paths = timed[outcome.item.case]
        library = -setup_path(sta_paths, capture, "rise" if outcome.item.level else "fall").check
        lines.append(f"| {outcome.item.name} | {found['data_slew_ns']:.4f} | {found['d_ref_ns']:.4f} | "
                     f"{found['period_ns'] - found['arrival_ns']:.4f} | {library:.4f} | "
                     f"{(found['period_ns'] - found['fail_ns']) * 1e3:.2f} | {found['runs']} | "
                     f"{outcome.transients} | {outcome.hits} |")
    lines += ["", f"Verdict: {'PASS' if passed == len(figures) else 'FAIL'}, {passed} of {len(figures)} "
              "figures within the limit.", ""]
    return "\n".join(lines), histogram


def command_paths(args, root):
    def progress(outcome):
        print(f"  w{outcome.worker:02d} {outcome.item.name:40s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached" + (f"  FAILED: {outcome.error}" if outcome.error else ""), flush=True)

    command = ["vicorner", "check", "paths", "--corner", args.corner.name] + \
        (["--liberty", args.liberty] if args.liberty else []) + (["--markdown", args.markdown] if args.markdown else [])
    try:
        figures, timed, outcomes = check(args.corner.name, args.jobs, liberty=args.liberty, progress=progress)
    except (flow.FlowError, PathError) as exc:
        print(f"paths: FAIL, the check could not run: {exc}")
        return 1
    text, histogram = markdown(args.corner.name, figures, timed, outcomes, shlex.join(command), root)
    written = [root / "build" / "reports" / f"paths_{args.corner.name}.md"]
    if histogram is not None:
        plot = root / "build" / "reports" / f"paths_{args.corner.name}.png"
        plot.parent.mkdir(parents=True, exist_ok=True)
        reporting.plot_histogram(plot, "timed paths", args.corner, histogram.counts, histogram.edges,
                                 "OpenSTA against ngspice (%)")
        print(f"wrote {plot.relative_to(root)}")
    if args.markdown:
        written.append(Path(args.markdown))
    for path in written:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for figure in figures:
        spice_text = f"{figure.spice_ns:.4f} ns" if figure.spice_ns is not None else f"none ({figure.reason})"
        error_text = f"{figure.error * 100:+6.2f} %" if figure.spice_ns is not None else ""
        print(f"  {'pass' if figure.passed else 'MISS'} {figure.case.name:32s} {figure.edge:24s} {figure.kind:8s} "
              f"OpenSTA {figure.sta_ns:.4f} ns, ngspice {spice_text} {error_text}")
    for path in written:
        path = path.resolve()
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    misses = [figure for figure in figures if not figure.passed]
    print(f"paths: {'FAIL' if misses else 'PASS'}, {len(misses)} of {len(figures)} figures outside "
          f"{LIMIT:.0%} of ngspice")
    return 1 if misses else 0
