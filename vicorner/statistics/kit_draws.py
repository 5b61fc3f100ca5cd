"""The kit's own mismatch draws against the computed sigmas: a second simulation of every term."""

import concurrent.futures
import math
import multiprocessing
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from .. import kit, netlist
from . import mismatch

ROOT = Path(__file__).resolve().parents[2]
FAMILY_LEVEL = 0.01         # chance that any interval of a run misses by sampling alone
COPIES = 40                 # copies of the cell in one load, each drawn afresh by the kit
PREFIX = re.compile(r"^(@(?:[a-z]\.)?)xdut([.:])")


class DrawError(RuntimeError):
    """A draw that could not be made or read."""


def mm_section(corner):
    """The kit's section of the corner's process with mismatch switched on."""
    return f"{corner.process}_mm"


def moved(target, prefix):
    """A target of the bench's xdut under another instance name."""
    found, count = PREFIX.subn(lambda match: f"{match.group(1)}{prefix}{match.group(2)}", target)
    if count != 1:
        raise DrawError(f"cannot place {target} under {prefix}")
    return found


def probe_deck(cell, netlist_path, section, copies, seed):
    """A deck of copies of the cell at the kit's mismatch section, with nothing to simulate."""
    ports = netlist.ports(Path(netlist_path).read_text(), cell, str(netlist_path))
    lines = [f"* vicorner kit draws: {cell} at {section}, ngspice seed {seed}",
             f'.lib "{kit.models_path()}" {section}', f'.include "{Path(netlist_path).resolve()}"']
    for copy in range(copies):
        nodes = " ".join(f"n{copy}_{port.lower()}" for port in ports)
        lines.append(f"xdut{copy} {nodes} {cell}")
    return "\n".join(lines) + "\n"


def load_draws(cell, netlist_path, section, copies, seed, targets):
    """Values of every target in each copy after one load with an ngspice seed, as a copies by targets list.

    Runs in a process of its own, because every further deck loaded into one
    libngspice loads more slowly.
    """
    from .. import spice
    session = spice.Session.get()
    session.command(f"setseed {seed}")
    session.load(probe_deck(cell, netlist_path, section, copies, seed))
    found = []
    for copy in range(copies):
        found.append([])
        for target in targets:
            placed = moved(target, f"xdut{copy}")
            session.take_output()
            session.command(f"let probe = {placed}")
            problems = spice.errors_in(session.take_output())
            if problems:
                raise DrawError(f"{placed}: {' | '.join(problems)}")
            found[-1].append(float(session.vector("probe")[0]))
    return found


@dataclass
class Sample:
    """Values of a cell's targets drawn by the kit, draws by rows."""
    table: mismatch.Table
    section: str
    seeds: list
    copies: int
    values: np.ndarray


def draw(table, netlist_path, count, seed, copies=COPIES, jobs=1):
    """count draws of every row of a table, from loads of up to copies cells with ngspice seeds seed, seed + 1, ..."""
    if count < 2 or copies < 1:
        raise DrawError(f"{count} draws in loads of {copies} copies give no spread")
    section = mm_section(table.corner)
    list(mismatch.deck_lines(section))
    sizes = [min(copies, count - start) for start in range(0, count, copies)]
    seeds = [seed + number for number in range(len(sizes))]
    targets = [row.target for row in table.rows]
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(jobs, mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(load_draws, table.cell, str(netlist_path), section, size, number, targets)
                   for size, number in zip(sizes, seeds)]
        loads = [future.result() for future in futures]
    return Sample(table, section, seeds, copies, combined(table, loads, count))


def combined(table, loads, count):
    """The draws of every load as one draws by rows array; raises at a missing, extra or repeated value."""
    width = len(table.rows)
    if any(len(row) != width for found in loads for row in found):
        raise DrawError(f"{table.cell}: a copy gives a number of values other than its {width} terms")
    values = np.array([row for found in loads for row in found], dtype=float).reshape(-1, width)
    if values.shape[0] != count or not np.all(np.isfinite(values)):
        raise DrawError(f"{table.cell}: the loads give {values.shape[0]} draws of {count}, or a value that is "
                        "not finite")

    # a seed that ngspice did not take would repeat the load before
    firsts = [tuple(found[0]) for found in loads]
    if len(set(firsts)) != len(firsts):
        raise DrawError(f"{table.cell}: two loads with different ngspice seeds drew the same values")
    return values


# agreement

@dataclass
class Group:
    """One sample of draws over sigma: a device kind's term pooled over its instances, or one instance's term."""
    cell: str
    model: str
    parameter: str
    term: str
    instance: str                   # None for a device kind
    ratios: np.ndarray              # (value - base) / sigma

    @property
    def count(self):
        return len(self.ratios)

    @property
    def mean(self):
        return float(np.mean(self.ratios))

    @property
    def spread(self):
        return float(np.std(self.ratios, ddof=1))


def groups(sample):
    """Device kinds first (model, parameter), then every instance's term, in table order."""
    table = sample.table
    ratios = {}
    for column, row in enumerate(table.rows):
        if row.sigma <= 0 or not math.isfinite(row.sigma):
            raise DrawError(f"{table.cell} {row.instance} {row.term}: sigma {row.sigma} cannot scale a draw")
        ratios[column] = (sample.values[:, column] - row.base) / row.sigma
    kinds = {}
    for column, row in enumerate(table.rows):
        kinds.setdefault((row.model, row.parameter, row.term), []).append(ratios[column])
    found = [Group(table.cell, model, parameter, term, None, np.concatenate(parts))
             for (model, parameter, term), parts in kinds.items()]
    found += [Group(table.cell, row.model, row.parameter, row.term, row.instance, ratios[column])
              for column, row in enumerate(table.rows)]
    return found


@dataclass
class Verdict:
    group: Group
    mean_half: float                # the mean's interval is 0 +- this (sigma units)
    spread_low: float               # the spread's interval over sigma
    spread_high: float

    @property
    def mean_agrees(self):
        return abs(self.group.mean) <= self.mean_half

    @property
    def spread_agrees(self):
        return self.spread_low <= self.group.spread <= self.spread_high

    @property
    def agrees(self):
        return self.mean_agrees and self.spread_agrees

    @property
    def resolves_factor_2(self):
        """True when every spread inside the interval would leave it if doubled or halved."""
        return self.spread_high < 2 * self.spread_low


def interval(count, level):
    """(mean half width, spread low, spread high) over sigma for count normal draws, each missed with chance level."""
    if count < 2:
        raise DrawError(f"{count} draws give no spread")
    half = stats.norm.ppf(1 - level / 2) / math.sqrt(count)
    freedom = count - 1
    low = math.sqrt(stats.chi2.ppf(level / 2, freedom) / freedom)
    high = math.sqrt(stats.chi2.ppf(1 - level / 2, freedom) / freedom)
    return half, low, high


def verdicts(found, family_level=FAMILY_LEVEL):
    """Each group's intervals, two a group, at a level that keeps the whole family within family_level.

    The mean is held to the computed base and the spread to the computed
    sigma, each interval at family_level over the number of intervals
    (Bonferroni), so a run passes by sampling alone with at least
    1 - family_level.
    """
    if not found:
        raise DrawError("no group to judge")
    for group in found:
        if not np.all(np.isfinite(group.ratios)):
            raise DrawError(f"{group.cell} {group.instance or group.model} {group.term}: a draw is not finite")
    level = family_level / (2 * len(found))
    return [Verdict(group, *interval(group.count, level)) for group in found]


# report

def ratio_histogram(found):
    """Histogram of the spread over sigma of every instance's term."""
    from .. import reporting
    return reporting.histogram_of([verdict.group.spread for verdict in found if verdict.group.instance is not None])


def plot(found, corner, path):
    from .. import reporting
    histogram = ratio_histogram(found)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    reporting.plot_histogram(path, "spread over sigma of each device's term", corner, histogram.counts,
                          histogram.edges, "spread of the kit's draws over the computed sigma")
    return path


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def markdown(samples, found, command, root, picture=None, family_level=FAMILY_LEVEL):
    from .. import reporting
    corner = samples[0].table.corner
    section = samples[0].section
    kinds = [verdict for verdict in found if verdict.group.instance is None]
    devices = [verdict for verdict in found if verdict.group.instance is not None]
    missed = [verdict for verdict in found if not verdict.agrees]
    out = [f"# The kit's mismatch draws against the computed sigmas at {corner}", "",
           f"The kit's own section `{section}` is loaded again and again, each load with its own ngspice seed "
           "(`setseed`) and many copies of the cell, and every term's drawn value is read from the loaded deck "
           "(`let probe = @...[...]`, full precision). The value less the computed base, over the computed "
           "sigma (`vicorner mismatch`), should be a standard normal. Its mean is held to 0 and its spread to 1, "
           "for each device kind over all its instances and for each instance alone, each within its sampling "
           f"interval. Every interval is taken at {family_level:g} over the number of intervals of the run "
           f"(Bonferroni), so the whole run misses by sampling alone with a chance of at most {family_level:g}. "
           "The mean's interval is the normal one with the computed sigma and the spread's the chi-square one. "
           "File written by `vicorner mismatch --kit-draws`.", "",
           *reporting.run_table(root, command), "",
           "| Cell | Draws | Loads | Copies a load | ngspice seeds | Terms | Intervals | Outside |",
           "| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |"]
    for sample in samples:
        cell = sample.table.cell
        mine = [verdict for verdict in found if verdict.group.cell == cell]
        outside = sum(not verdict.mean_agrees for verdict in mine) + sum(not verdict.spread_agrees for verdict in mine)
        seeds = f"{sample.seeds[0]} to {sample.seeds[-1]}" if len(sample.seeds) > 1 else f"{sample.seeds[0]}"
        out.append(f"| {cell} | {sample.values.shape[0]} | {len(sample.seeds)} | {sample.copies} | {seeds} | "
                   f"{len(sample.table.rows)} | {2 * len(mine)} | {outside} |")
    out += ["", "Verdict: " + ("every mean and spread lies inside its interval." if not missed else
                               f"{len(missed)} groups lie outside an interval: " +
                               "; ".join(label(verdict) for verdict in missed) + "."), "",
            "## Device kinds", "",
            "A kind's sample is every draw of every instance of the model, each over its own sigma. A spread "
            "interval narrower than a factor of 2 (its upper end below twice its lower end) catches a sigma "
            "that is twice or half the kit's.", "",
            "| Cell | Model | Parameter | Samples | Mean / sigma | Mean interval | Spread / sigma | Spread interval "
            "| Factor 2 caught | Agrees |",
            "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |"]
    for verdict in kinds:
        group = verdict.group
        out.append(f"| {group.cell.removeprefix('sky130_fd_sc_hd__')} | {short(group.model)} | {group.parameter} | "
                   f"{group.count} | {group.mean:+.3f} | +-{verdict.mean_half:.3f} | {group.spread:.3f} | "
                   f"{verdict.spread_low:.3f} to {verdict.spread_high:.3f} | "
                   f"{'yes' if verdict.resolves_factor_2 else 'no'} | {'yes' if verdict.agrees else 'no'} |")
    histogram = ratio_histogram(found)
    out += ["", "## Devices", "",
            f"Each of the {len(devices)} terms of an instance has its own sample of the cell's draws. The spread of "
            "each over its computed sigma is binned below.", "",
            "| Spread / sigma | Terms |", "| --- | ---: |"]
    out += [f"| {name} | {count} |" for name, count in zip(histogram.labels, histogram.counts)]
    out.append(f"| total | {histogram.total} |")
    low = min(devices, key=lambda verdict: verdict.group.spread)
    high = max(devices, key=lambda verdict: verdict.group.spread)
    far = max(devices, key=lambda verdict: abs(verdict.group.mean) / verdict.mean_half)
    out += ["", "| Extreme | Term | Value | Interval |", "| --- | --- | ---: | ---: |",
            f"| smallest spread / sigma | {label(low)} | {low.group.spread:.3f} | "
            f"{low.spread_low:.3f} to {low.spread_high:.3f} |",
            f"| largest spread / sigma | {label(high)} | {high.group.spread:.3f} | "
            f"{high.spread_low:.3f} to {high.spread_high:.3f} |",
            f"| mean / sigma farthest from 0 | {label(far)} | {far.group.mean:+.3f} | +-{far.mean_half:.3f} |"]
    if picture is not None:
        out += ["", f"The histogram is drawn in `{Path(picture).relative_to(root)}`."]
    return "\n".join(out) + "\n"


def label(verdict):
    group = verdict.group
    where = group.instance if group.instance is not None else short(group.model)
    return f"{group.cell.removeprefix('sky130_fd_sc_hd__')} {where} {group.parameter}"


def report_path(corner, root=ROOT):
    return Path(root) / "build" / "reports" / f"mismatch_{corner}_kit_draws.png"


def command_kit_draws(args, tables, paths, root):
    """The kit's own draws of every term against the computed sigmas; fails when an interval misses."""
    args.copies = args.copies or COPIES
    samples = [draw(table, path, args.kit_draws, args.seed, args.copies, args.jobs)
               for table, path in zip(tables, paths)]
    found = verdicts([group for sample in samples for group in groups(sample)])
    for verdict in found:
        group = verdict.group
        if group.instance is None or not verdict.agrees:
            print(f"  {label(verdict):40s} n {group.count:5d}  mean {group.mean:+.3f} "
                  f"(+-{verdict.mean_half:.3f})  spread {group.spread:.3f} "
                  f"({verdict.spread_low:.3f} to {verdict.spread_high:.3f})  {'agrees' if verdict.agrees else 'MISSES'}")
    picture = plot(found, args.corner, report_path(args.corner.name, root))
    print(f"wrote {picture.relative_to(root)}")
    if args.markdown:
        command = ["vicorner", "mismatch", *args.cells, "--corner", args.corner.name, "--kit-draws",
                   str(args.kit_draws), "--seed", str(args.seed), "--copies", str(args.copies), "--jobs",
                   str(args.jobs), "--markdown", args.markdown]
        Path(args.markdown).write_text(markdown(samples, found, shlex.join(command), root, picture))
        print(f"wrote {args.markdown}")
    missed = [verdict for verdict in found if not verdict.agrees]
    print(f"kit draws: {'FAIL' if missed else 'PASS'}, {len(missed)} of {len(found)} groups outside an interval")
    return 1 if missed else 0
