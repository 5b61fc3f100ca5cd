"""The vicorner command."""

import argparse
import os
import resource
import shlex
import sys
import time
import traceback
from pathlib import Path

from .statistics import sigma

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CORNER = "tt_025C_1v80"


def usable_cores():
    # the cores this process may run on, which a pinned run or a container can hold below the machine's count
    return len(os.sched_getaffinity(0))


def command_kit(args):
    from . import kit
    return kit.command_kit(args, ROOT)


def command_corners(args):
    from .checks import corner_report
    return corner_report.command_corners(args, ROOT)


def command_netlist(args):
    from . import netlist
    return netlist.command_netlist(args)


def command_mismatch(args):
    from .statistics import points
    return points.command_mismatch(args, ROOT)


def command_characterise(args):
    from . import characterise
    return characterise.command_characterise(args, ROOT)


def command_refine(args):
    from . import refine
    return refine.command_refine(args, ROOT)


def command_liberty(args):
    from . import library
    return library.command_liberty(args, ROOT)


def command_grid(args):
    from . import refine
    return refine.command_grid(args)


def command_manifest(args):
    from .checks import manifest
    return manifest.command_manifest(args, ROOT)


def command_resolution(args):
    from . import resolution
    return resolution.command_resolution(args, ROOT)


def command_bench(args):
    from .checks import benchmark
    return benchmark.command_bench(args, ROOT)


def command_check(args):
    from .checks import check
    return check.command_check(args, ROOT)


def command_hsmc(args):
    from .statistics import hsmc
    return hsmc.command_hsmc(args, ROOT)


def command_expand(args):
    from .statistics import points
    return points.command_expand(args, ROOT)


def command_montecarlo(args):
    from .statistics import montecarlo
    return montecarlo.command_montecarlo(args, ROOT)


def command_quantile_coverage(args):
    from .statistics import quantile
    return quantile.command_quantile_coverage(args, ROOT)


def command_check_statistics(args):
    from .checks import check
    return check.command_check_statistics(args, ROOT)


def command_check_manifest(args):
    from .checks import manifest
    return manifest.command_check_manifest(args, ROOT)


def command_paths(args):
    from .checks import paths
    return paths.command_paths(args, ROOT)


def command_pending(args):
    from . import pending
    return pending.command_pending(args)


def command_sigma(args):
    return sigma.command_sigma(args)


def command_contours(args):
    from . import contour
    return contour.command_contours(args, ROOT)


def command_ci_steps(args):
    from .checks import benchmark
    return benchmark.command_ci_steps(args)


def command_report(args):
    from .checks import report
    return report.command_report(args, ROOT)


def command_change(args):
    from .checks import change
    return change.command_change(args, ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vicorner")
    parser.add_argument("--debug", action="store_true", help="show the traceback of an error")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--debug", action="store_true", default=argparse.SUPPRESS,
                        help="show the traceback of an error")
    # the one constraint of one cell, at one pair of slews, over a population of process points
    arc = argparse.ArgumentParser(add_help=False)
    arc.add_argument("cell")
    arc.add_argument("--arc", choices=("setup", "hold"), default="setup")
    arc.add_argument("--pin", required=True, help="the constrained data pin")
    arc.add_argument("--edge", choices=("rise", "fall"), required=True, help="the data pin's edge")
    arc.add_argument("--corner", default=DEFAULT_CORNER)
    arc.add_argument("--clock-slew", type=float, default=0.5, help="ns")
    arc.add_argument("--data-slew", type=float, default=0.5, help="ns")
    arc.add_argument("--population", type=int, default=sigma.POPULATION, help="points of the population")
    arc.add_argument("--seed", type=int, default=1, help="PCG64 seed of the population")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("kit", parents=[common], help="print the kit's header figures and shipped corners")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.set_defaults(func=command_kit)

    sub = commands.add_parser("corners", parents=[common],
                              help="the kit's shipped corners beside the project's, and the worst corner of each arc")
    sub.add_argument("corners", nargs="*", help="more corners to list, as pp_TTTC_VvVV")
    sub.add_argument("--liberty", default="liberty", help="folder of the committed libraries")
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_corners)

    sub = commands.add_parser("netlist", parents=[common], help="write build/netlists/VIEW/CELL.spice")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    sub.set_defaults(func=command_netlist)

    sub = commands.add_parser("mismatch", parents=[common],
                              help="per-instance sigma of every mismatch term of the kit, as a table and CSV")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--markdown", help="also write a short report of the run here")
    sub.add_argument("--seed", type=int, help="seed of the process points, or the first ngspice seed of --kit-draws")
    sub.add_argument("--point", type=int, help="write point N of --seed as corners/stat/CELL__CORNER__seedS_pointN.spice")
    sub.add_argument("--kit-draws", type=int, help="draw every term N times from the kit's own mismatch section "
                                                   "and hold mean and spread to the computed ones")
    sub.add_argument("--copies", type=int, help="copies of the cell in one load of --kit-draws (default 40)")
    sub.add_argument("--jobs", type=int, default=1, help="processes that load at once for --kit-draws")
    sub.set_defaults(func=command_mismatch)

    sub = commands.add_parser("expand", parents=[common],
                              help="write the corner file of a statistical corner's record from the kit")
    sub.add_argument("records", nargs="+", help="records (.point) under corners/stat")
    sub.add_argument("--out", help="the corner file to write, for one record (default build/stat/NAME.spice)")
    sub.set_defaults(func=command_expand)

    sub = commands.add_parser("characterise", parents=[common], help="simulate every table of a corner")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--contours", choices=("none", "sample", "middle", "kit", "all"), default="none",
                     help="trace no contour, one of the first flop (the CI sample), every arc at its middle grid point, "
                          "every arc at the kit's grid points, or every one")
    sub.add_argument("--grid", help="index values from a refinement run (build/grids/CORNER.json)")
    sub.set_defaults(func=command_characterise)

    sub = commands.add_parser("refine", parents=[common],
                              help="add grid points where interpolation misses (release runs)")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--markdown")
    start = sub.add_mutually_exclusive_group()
    start.add_argument("--start",
                       help="a written library or grid file whose index values the first round starts from")
    start.add_argument("--start-index", metavar="NS,NS,...",
                       help="index values the first round starts from on both axes of every constraint table")
    sub.add_argument("--probes", choices=("ends", "bisect"), default="ends",
                     help="decide each probe by two runs at the ends of its margin, or bisect it")
    sub.set_defaults(func=command_refine)

    sub = commands.add_parser("grid", parents=[common],
                              help="write the constraint index values of a corner's last characterisation as a grid file")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--root", type=Path, default=ROOT, help="the project whose build/results to read")
    sub.add_argument("--out", type=Path, required=True)
    sub.add_argument("--note", default="", help="where the index values come from")
    sub.set_defaults(func=command_grid)

    sub = commands.add_parser("liberty", parents=[common], help="write build/lib/CORNER/vicorner__CORNER.lib")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--view", default="extracted", choices=("extracted", "plain"))
    sub.add_argument("--sample", nargs="+", metavar="CELL",
                     help="write the committed library of the corner with these cells' groups just built (CI)")
    sub.set_defaults(func=command_liberty)

    sub = commands.add_parser("manifest", parents=[common],
                              help="write liberty/vicorner__CORNER.manifest, the committed library's input digests")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.set_defaults(func=command_manifest)

    sub = commands.add_parser("resolution", parents=[common],
                              help="measure the bisection resolution at one grid point")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--clock-slew", type=float, help="ns; default the slowest of the grid")
    sub.add_argument("--data-slew", type=float, help="ns; default the slowest of the grid")
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_resolution)

    sub = commands.add_parser("report", parents=[common], help="write reports under build/reports")
    reports = sub.add_subparsers(dest="report", required=True)
    sub = reports.add_parser("kit", parents=[common], help="compare the built Liberty with the kit's")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--liberty", type=Path,
                     help="the Liberty that signoff judged, where it is not build/lib/CORNER (a committed library)")
    sub.add_argument("--markdown", type=Path, help="write the Markdown here instead of build/reports")
    sub.set_defaults(func=command_report)
    sub = reports.add_parser("plain", parents=[common],
                             help="compare the plain view's delays, slews and constraints with the kit's")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--markdown", type=Path, help="write the Markdown here instead of build/reports")
    sub.set_defaults(func=command_report)

    sub = reports.add_parser("change", parents=[common],
                             help="the change of every value of a library from its previous release, in ps")
    sub.add_argument("--old", type=Path, required=True, help="the library as last released")
    sub.add_argument("--new", type=Path, required=True, help="the library to be released")
    sub.add_argument("--markdown", type=Path, help="write the Markdown here instead of build/reports")
    sub.set_defaults(func=command_change)

    sub = reports.add_parser("contours", parents=[common],
                             help="summarise the contour files: points, knees, monotone fits")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--contours", default="contours")
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_contours)

    sub = reports.add_parser("ci", parents=[common], help="the CI step table of one or more CI runs")
    sub.add_argument("--run", action="append", required=True, metavar="LABEL=BUILD_FOLDER",
                     help="a CI run's build folder (ci_steps.tsv, ci_commands.tsv, signoff's report and logs)")
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_ci_steps)

    sub = commands.add_parser("check", parents=[common], help="project gates")
    checks = sub.add_subparsers(dest="check", required=True)
    sub = checks.add_parser("unseen", parents=[common], help="direct bisections at points no table or fit saw")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--contours", default="build/contours", help="folder of the contour files to check")
    sub.add_argument("--ends", action="store_true",
                     help="decide each point by runs at both ends of its bound instead of a bisection (CI)")
    sub.add_argument("--last-cell", nargs="+", metavar="CELL",
                     help="check these cells at the points of each table's last grid cell only (CI)")
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_check)
    sub = checks.add_parser("playback", parents=[common], help="fixed points of the contour files, simulated directly")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--contours", default="contours", help="folder of the contour files to play back")
    sub.set_defaults(func=command_check)

    sub = checks.add_parser("statistics", parents=[common],
                            help="the ordered search's 3-sigma value against the plain Monte Carlo's interval")
    sub.add_argument("cells", nargs="*", help="cells to check (default: those expected at the corner)")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.set_defaults(func=command_check_statistics)

    sub = checks.add_parser("paths", parents=[common],
                            help="a mapped shift register's paths, OpenSTA against ngspice")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--liberty", help="Liberty to map and time (default: the corner's built library)")
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_paths)

    sub = checks.add_parser("manifest", parents=[common],
                            help="recompute the input digests of the committed libraries against their manifests")
    sub.add_argument("--corner", action="append",
                     help="a corner to check, given once for each (default: every liberty/vicorner__*.lib)")
    sub.set_defaults(func=command_check_manifest)

    sub = commands.add_parser("bench", parents=[common],
                              help="time one worker, a cold and a warm rebuild, and the seeding")
    sub.add_argument("cells", nargs="*")
    sub.add_argument("--corner", default=DEFAULT_CORNER)
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--markdown")
    sub.set_defaults(func=command_bench)

    sub = commands.add_parser("hsmc", parents=[common, arc],
                              help="ordered high-sigma search of one constraint over the cell's process points")
    sub.add_argument("--start", type=int, default=200, help="points of largest norm run first")
    sub.add_argument("--audit", type=int, default=50, help="points of a fixed draw that measure the model's spread")
    sub.add_argument("--batch", type=int, default=50)
    sub.add_argument("--budget", type=int, default=1000, help="points run in predicted order")
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--stat-folder", default="corners/stat", help="where the tail point's corner file is written")
    sub.add_argument("--markdown", help="also write the short report here")
    sub.add_argument("--csv", help="also write the simulated points (index, value in ps, batch) here")
    sub.set_defaults(func=command_hsmc)

    sub = commands.add_parser("montecarlo", parents=[common, arc],
                              help="plain Monte Carlo of one constraint over the first points of the search's "
                                   "population")
    sub.add_argument("--count", type=int, default=200, help="points simulated, from point 0")
    sub.add_argument("--jobs", type=int, default=usable_cores())
    sub.add_argument("--markdown", help="also write the short report here")
    sub.add_argument("--csv", help="also write the values and their header here")
    sub.add_argument("--search-csv",
                     help="the search's simulated points (default: runs/hsmc_CELL_PIN_EDGE_TEST_CORNER.csv)")
    sub.add_argument("--from-csv", metavar="CSV",
                     help="read the values of a committed result instead of bisecting, and write only the report")
    sub.set_defaults(func=command_montecarlo)

    sub = commands.add_parser("quantile-coverage", parents=[common],
                              help="how often each interval of the Monte Carlo quantile, the gate's truncation hull "
                                   "among them, holds the true quantile of known populations")
    sub.add_argument("--samples", type=int, default=1000, help="samples of 200 values a population")
    sub.add_argument("--seed", type=int, default=1, help="the i-th population's samples are drawn by PCG64(seed + i)")
    sub.add_argument("--markdown", help="also write the report here")
    sub.set_defaults(func=command_quantile_coverage)

    sub = commands.add_parser("sigma", parents=[common],
                              help="the one-sided yield at N sigma, its tail fraction and tail rank")
    sub.add_argument("n", type=float, metavar="N", help="sigma, negative for the lower side")
    sub.add_argument("--population", type=int, default=sigma.POPULATION,
                     help=f"points in the population (default {sigma.POPULATION:,})")
    sub.set_defaults(func=command_sigma)

    sub = commands.add_parser("pending", parents=[common],
                              help="print signoff/pending and refuse a waived accuracy gate")
    sub.set_defaults(func=command_pending)

    args = parser.parse_args(argv)
    started = time.monotonic(), cpu_seconds()
    status = run_command(args)
    log = os.environ.get("VICORNER_TIMES")
    if log:
        record_time(Path(log), sys.argv[1:] if argv is None else argv, time.monotonic() - started[0],
                    cpu_seconds() - started[1], status)
    return status


def run_command(args):
    try:
        parse_corners(args)
        return args.func(args)
    except KeyboardInterrupt:
        print("vicorner: interrupted", file=sys.stderr)
        return 130
    except Exception as exc:
        if args.debug:
            traceback.print_exc()
            print(f"vicorner: error: {exc}", file=sys.stderr)
        else:
            print(f"vicorner: error: {one_line(exc)}", file=sys.stderr)
        return 1


def parse_corners(args):
    """Each --corner name parsed once into the corner that every stage takes."""
    given = getattr(args, "corner", None)
    if given is None:
        return
    # the kit's Liberty parser takes most of a second to import, so only a command with a corner imports it
    from . import corners
    if isinstance(given, str):
        args.corner = corners.Corner.named(given)
    else:
        args.corner = [corners.Corner.named(name) for name in given]


def cpu_seconds():
    """CPU time of this process and of its children that have ended."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def record_time(log, argv, wall, cpu, status):
    """One row a command: folder, command, wall and CPU seconds (its workers included), exit status.

    The CI report reads these to split signoff's fault runs, which share one
    process tree, by the copy each ran in. CPU time is counted from the
    command's start, because a shell that runs 'a && b' may exec b in its
    own process, which has already reaped a.
    """
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as handle:
        handle.write(f"{os.getcwd()}\t{shlex.join(argv)}\t{wall:.1f}\t{cpu:.1f}\t{status}\n")


def one_line(exc):
    """The cause in one line; a worker's traceback, if any, stays for --debug."""
    text = str(exc).strip() or type(exc).__name__
    first = text.splitlines()[0]
    if isinstance(exc, (OSError, KeyError, ValueError, TypeError, AttributeError, IndexError)):
        first = f"{type(exc).__name__}: {first}"
    return first


if __name__ == "__main__":
    sys.exit(main())
