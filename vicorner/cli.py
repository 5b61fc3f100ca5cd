"""The vicorner command."""

import argparse
import json
import os
import resource
import shlex
import sys
import time
import traceback
from pathlib import Path

from . import pending
from .statistics import sigma
from .cells import DEFAULT_CELLS

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CORNER = "tt_025C_1v80"


def usable_cores():
    # the cores this process may run on, which a pinned run or a container can hold below the machine's count
    return len(os.sched_getaffinity(0))


def cell_names(values):
    names = []
    for value in values or DEFAULT_CELLS:
        names.append(value if value.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{value}")
    return names


def command_kit(args):
    from . import kit
    header = kit.read_header(kit.liberty_path(args.corner.name))
    corners = kit.shipped_corners()
    data = {
        "liberty": header.path,
        "units": header.units,
        "thresholds": header.thresholds,
        "templates": header.templates,
        "operating_conditions": header.operating,
        "voltage_map": header.voltage_map,
        "shipped_corners": corners,
    }
    out = ROOT / "build" / "kit.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    print(f"kit Liberty  {Path(header.path).name}")
    for name, value in header.units.items():
        print(f"  {name:26s} {value}")
    for name, value in header.thresholds.items():
        print(f"  {name:32s} {value:g}")
    for name, value in header.templates.items():
        print(f"  template {name:20s} {' x '.join(map(str, value['sizes']))}  ({', '.join(value['variables'])})")
    print("shipped corners")
    for corner in corners:
        print(f"  {corner['name']:16s} {corner['process']}  {corner['vdd']:.2f} V  {corner['temp']:g} C")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


def command_corners(args):
    from . import corners, kit, libread
    from .checks import corner_report
    project = corners.project_corners(ROOT)
    requested = [corners.Corner.named(name) for name in args.corners]
    rows = corner_report.listing(project, kit.shipped_corners(), requested)
    libraries = {}
    for row in rows:
        if row["project"] or row["name"] in args.corners:
            path = ROOT / args.liberty / f"{libread.library_name(row['name'])}.lib"
            row["library"] = "committed" if path.is_file() else "not built"
            if path.is_file():
                libraries[row["name"]] = libread.read_tables(path)
    print(f"  {'corner':16s} {'process':7s} {'VDD':>6s} {'temp':>6s}  {'standing':12s} {'spec':4s}  library")
    for row in rows:
        print(f"  {row['name']:16s} {row['process']:7s} {row['vdd']:6.2f} {row['temp']:6g}  {row['standing']:12s} "
              f"{'yes' if row['project'] else 'no':4s}  {row.get('library', '')}"
              + (f"  (kit grid from {row['grid_from']})" if row.get("grid_from") else ""))
        note = corners.extrapolation_note(row["temp"])
        if note:
            print(f"    {note}")
    worst = corner_report.worst_arcs(libraries) if len(libraries) >= 2 else {}
    if worst:
        lines, missing = corner_report.worst_lines(worst)
        print(f"worst corner of each arc over {', '.join(libraries)}")
        for line in lines[2:]:
            print("  " + line.strip("| ").replace(" | ", "  "))
        for corner, label in missing:
            print(f"  {corner} lacks {label}")
    else:
        print("worst corner: fewer than two committed libraries, nothing to compare")
    if args.markdown:
        command = ["vicorner", "corners", *args.corners, "--liberty", args.liberty, "--markdown", args.markdown]
        Path(args.markdown).write_text(corner_report.markdown(rows, worst, shlex.join(command), ROOT))
        print(f"wrote {args.markdown}")
    return 0


def command_netlist(args):
    from . import netlist
    for name in cell_names(args.cells):
        print(netlist.build(name, args.view))
    return 0


def command_mismatch(args):
    from . import netlist
    from .statistics import mismatch
    names = cell_names(args.cells)
    paths = [netlist.build(name, "extracted") for name in names]
    tables = mismatch.evaluate(names, args.corner, paths)
    if (args.kit_draws is not None or args.point is not None) and args.seed is None:
        raise ValueError("--kit-draws and --point need --seed")
    for table in tables:
        print("\n".join(mismatch.lines_of(table)))
        path = mismatch.write_csv(table, mismatch.report_path(table.cell, args.corner.name, ROOT))
        print(f"wrote {path.relative_to(ROOT)}")
    if args.point is not None:
        from .statistics import points
        for table, path in zip(tables, paths):
            point = points.points(table, args.seed, 1, args.point)[0]
            written = points.write_corner(point, path, points.corner_path(
                table.cell, args.corner, f"seed{args.seed}_point{args.point}", ROOT))
            print(f"wrote {written.relative_to(ROOT)}")
    if args.kit_draws is not None:
        return kit_draws_run(args, tables, paths)
    if args.markdown:
        command = ["vicorner", "mismatch", *args.cells, "--corner", args.corner.name, "--markdown", args.markdown]
        Path(args.markdown).write_text(mismatch.markdown(tables, shlex.join(command), ROOT))
        print(f"wrote {args.markdown}")
    rows = pending.read()
    unlisted = [row for table in tables for row in table.pending
                if not pending.covering(rows, f"{table.cell}/{row.instance}/{row.term}", args.corner.name)]
    for row in unlisted:
        print(f"not on signoff/pending: {row.instance} {row.term} sigma {row.sigma:.4e} {row.unit} ({row.reason})")
    return 1 if unlisted else 0


def kit_draws_run(args, tables, paths):
    """The kit's own draws of every term against the computed sigmas; fails when an interval misses."""
    from .statistics import kit_draws
    args.copies = args.copies or kit_draws.COPIES
    samples = [kit_draws.draw(table, path, args.kit_draws, args.seed, args.copies, args.jobs)
               for table, path in zip(tables, paths)]
    found = kit_draws.verdicts([group for sample in samples for group in kit_draws.groups(sample)])
    for verdict in found:
        group = verdict.group
        if group.instance is None or not verdict.agrees:
            print(f"  {kit_draws.label(verdict):40s} n {group.count:5d}  mean {group.mean:+.3f} "
                  f"(+-{verdict.mean_half:.3f})  spread {group.spread:.3f} "
                  f"({verdict.spread_low:.3f} to {verdict.spread_high:.3f})  {'agrees' if verdict.agrees else 'MISSES'}")
    picture = kit_draws.plot(found, args.corner, kit_draws.report_path(args.corner.name, ROOT))
    print(f"wrote {picture.relative_to(ROOT)}")
    if args.markdown:
        command = ["vicorner", "mismatch", *args.cells, "--corner", args.corner.name, "--kit-draws",
                   str(args.kit_draws), "--seed", str(args.seed), "--copies", str(args.copies), "--jobs",
                   str(args.jobs), "--markdown", args.markdown]
        Path(args.markdown).write_text(kit_draws.markdown(samples, found, shlex.join(command), ROOT, picture))
        print(f"wrote {args.markdown}")
    missed = [verdict for verdict in found if not verdict.agrees]
    print(f"kit draws: {'FAIL' if missed else 'PASS'}, {len(missed)} of {len(found)} groups outside an interval")
    return 1 if missed else 0


def command_characterise(args):
    from . import characterise

    def progress(outcome):
        failed = sum(1 for error in outcome.errors if error)
        print(f"  w{outcome.worker:02d} {outcome.item.name:60s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached {outcome.seconds:6.1f} s" + (f"  {failed} FAILED" if failed else ""),
              flush=True)

    if args.corner.note:
        print(f"{args.corner}: {args.corner.note}")
    override = None
    if args.grid:
        from . import grids
        override = grids.read_override(args.grid)
    data, path = characterise.characterise(args.corner, cell_names(args.cells), args.view, args.jobs,
                                           progress=progress, contours=args.contours, override=override)
    stats = data["stats"]
    print(f"wrote {path.relative_to(ROOT)}: {stats['transients']} transients, {stats['hits']} cached, "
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


def command_refine(args):
    from . import refine
    data, override, history, path = refine.refine(args.corner, cell_names(args.cells), args.jobs,
                                                  start=args.start,
                                                  start_index=refine.parse_index(args.start_index)
                                                  if args.start_index else None, probes=args.probes)
    for entry in history:
        if "note" in entry:
            print(entry["note"])
            continue
        print(f"round {entry['round']}: {entry['missed']} of {entry['checked']} midpoints missed")
        for table, (first, second) in entry["added"].items():
            print(f"  {table}: index_1 + {first}, index_2 + {second}")
    for key, (index_1, index_2) in sorted(override.items()):
        print(f"{'/'.join(key)}: {len(index_1)} x {len(index_2)}")
    print(f"wrote {path.relative_to(ROOT)}")
    if args.markdown:
        command = ["vicorner", "refine", *args.cells, "--corner", args.corner.name] + \
            (["--start", args.start] if args.start else []) + \
            (["--start-index", args.start_index] if args.start_index else []) + \
            ["--probes", args.probes, "--markdown", args.markdown]
        grids = {key: (index_1, index_2)
                 for key, (index_1, index_2, _, _) in refine.table_grids(data["tables"]).items()}
        refine.write_markdown(args.markdown, args.corner, history, grids, shlex.join(command))
    missing = refine.still_missing(history)
    for table, error in sorted(missing.items()):
        print(f"  still missing {table}: at least {error:.2f} ps at {refine.MAX_INDEX_VALUES} index values or the "
              "last round",
              file=sys.stderr)
    return 1 if missing else 0


def command_liberty(args):
    from . import grids, liberty
    if args.sample is None:
        path, written, left_out = liberty.write_corner(args.corner, args.view)
        print(f"wrote {path.relative_to(ROOT)} with {len(written)} cells: "
              + (", ".join(name.split("__")[-1] for name in written) or "none"))
    else:
        if args.view != "extracted":
            raise liberty.LibertyError(f"--sample rebuilds cells of the committed library, which holds the "
                                       f"extracted view, not the {args.view} one")
        from . import library
        rebuilt = cell_names(args.sample)
        library.check_kept(args.corner.name, rebuilt, ROOT)
        path, kept, left_out = liberty.write_sample_corner(args.corner, rebuilt)
        committed = grids.sample_path(args.corner.name).relative_to(ROOT)
        print(f"wrote {path.relative_to(ROOT)} as {committed} with the sample cells rebuilt")
        print(f"  rebuilt {', '.join(name.split('__')[-1] for name in rebuilt)}")
        print(f"  kept from {committed}: {', '.join(name.split('__')[-1] for name in kept) or 'none'}")
    for name, reason, (key, _) in left_out:
        print(f"  left out {name}: {reason} (listed: {key})")
    return 0


def command_grid(args):
    from . import refine
    grids = refine.write_grid(args.corner, args.out, args.root, args.note)
    print(f"wrote {args.out}: {len(grids)} tables, "
          f"{sum(len(index_1) * len(index_2) for index_1, index_2 in grids.values())} values")
    return 0


def command_manifest(args):
    from .checks import manifest
    path, names = manifest.write(args.corner, ROOT)
    print(f"wrote {path.relative_to(ROOT)} with {len(names)} cells: "
          + ", ".join(name.split("__")[-1] for name in names))
    return 0


def command_resolution(args):
    from . import characterise, netlist, reporting
    names = cell_names(args.cells)
    for name in names:
        netlist.build(name, "extracted")
    items = characterise.resolution_items(args.corner, names, args.clock_slew, args.data_slew)
    job = characterise.Job(args.corner, "extracted", str(ROOT), str(ROOT / "build" / "cache.sqlite"))
    outcomes = characterise.run(items, job, min(args.jobs, len(items)))
    rows = []
    worst = {}
    for outcome in outcomes:
        if outcome.item.kind != "resolution":
            continue
        entries = outcome.values[0] if outcome.values else None
        if not entries:
            raise RuntimeError(f"{outcome.item.name}: {outcome.errors}")
        spread = characterise.worst_spread(entries)
        known = worst.get(outcome.item.cell, 0.0)
        worst[outcome.item.cell] = None if spread is None or known is None else max(known, spread)
        for entry in entries:
            rows.append((outcome.item.cell, outcome.item.pin, entry["test"], entry["level"], entry["values_ps"],
                         entry["spread_ps"], entry["errors"]))
    leads = [outcome for outcome in outcomes if outcome.item.kind == "lead"]
    verdicts = characterise.lead_verdicts(leads, worst)
    frames = [outcome for outcome in outcomes if outcome.item.kind == "frame"]
    frame_verdicts = characterise.lead_verdicts(frames, worst, kind="frame")
    data_lead_verdicts = characterise.lead_verdicts(frames, worst, kind="frame", key="lead_change_ps")

    names_of = [name for name, _, _ in characterise.RESOLUTION_VARIANTS]
    table = [f"| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | {' | '.join(names_of)} | Spread (ps) |",
             "| --- | --- | ---: | ---: | --- | --- |" + " ---: |" * len(names_of) + " ---: |"]
    slews = {(outcome.item.cell, outcome.item.pin): (outcome.item.slew, outcome.item.columns[0])
             for outcome in outcomes if outcome.item.kind == "resolution"}
    for cell, pin, test, level, values, spread, errors in rows:
        cells = [f"{values[name]:.2f}" if name in values else "failed" for name in names_of]
        shown = f"{spread:.2f}" if spread is not None else "unknown"
        clock_slew, data_slew = slews[cell, pin]
        table.append(f"| {cell.split('__')[-1]} | {pin} | {clock_slew:g} | {data_slew:g} | {test} | {level} | "
                     f"{' | '.join(cells)} | {shown} |")
    lead_table = ["| Cell | Pin | Clock slew (ns) | Data slew (ns) | v | Side state | Lead (ns) | d_ref (ps) | "
                  "d_ref, lead doubled (ps) | Change (ps) |",
                  "| --- | --- | ---: | ---: | --- | --- | ---: | ---: | ---: | ---: |"]
    lead_rows = []
    for outcome in leads:
        for entry in outcome.values[0]:
            found = [entry["d_ref_ns"].get(repr(factor)) for factor in characterise.LEAD_FACTORS]
            shown = [f"{value * 1e3:.3f}" if value is not None else "failed" for value in found]
            change = entry["change_ps"]
            side = ", ".join(f"{pin}={value}" for pin, value in entry["side_state"].items()) or "none"
            lead_table.append(f"| {outcome.item.cell.split('__')[-1]} | {outcome.item.pin} | {outcome.item.slew:g} | "
                              f"{outcome.item.columns[0]:g} | {entry['level']} | {side} | {entry['lead_ns']:g} | "
                              f"{' | '.join(shown)} | "
                              f"{'unknown' if change is None else f'{change:.3f}'} |")
            lead_rows.append({"cell": outcome.item.cell, "pin": outcome.item.pin, "clock_slew_ns": outcome.item.slew,
                              "data_slew_ns": outcome.item.columns[0], **entry})
    frames_ns = characterise.FRAMES_NS
    leads_ns = characterise.DATA_LEADS_NS
    variants = [name for name, _, _ in characterise.STIMULUS_VARIANTS]
    frame_table = [f"| Cell | Pin | Clock slew (ns) | Data slew (ns) | Test | v | Side state | As built (ps) | "
                   f"Frame {frames_ns[1]:g} ns (ps) | Data lead {leads_ns[1]:g} ns (ps) | Frame change (ps) | "
                   "Data lead change (ps) |",
                   "| --- | --- | ---: | ---: | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    frame_rows = []
    for outcome in frames:
        for entry in outcome.values[0]:
            found = [entry["values_ps"].get(name) for name in variants]
            shown = [f"{value:.2f}" if value is not None else "failed" for value in found]
            changes = [entry["change_ps"], entry["lead_change_ps"]]
            side = ", ".join(f"{pin}={value}" for pin, value in entry["side_state"].items()) or "none"
            frame_table.append(f"| {outcome.item.cell.split('__')[-1]} | {outcome.item.pin} | {outcome.item.slew:g} | "
                               f"{outcome.item.columns[0]:g} | {entry['test']} | {entry['level']} | {side} | "
                               f"{' | '.join(shown)} | "
                               f"{' | '.join('unknown' if change is None else f'{change:.2f}' for change in changes)} |")
            frame_rows.append({"cell": outcome.item.cell, "pin": outcome.item.pin, "clock_slew_ns": outcome.item.slew,
                               "data_slew_ns": outcome.item.columns[0], **entry})
    print("\n".join(table))
    print("\n".join(lead_table))
    print("\n".join(frame_table))
    out = ROOT / "build" / "reports" / f"resolution_{args.corner.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"corner": args.corner.name, "clock_slew_ns": args.clock_slew,
                               "data_slew_ns": args.data_slew, "max_step_ns": job.max_step_ns,
                               "rows": rows, "worst_ps": worst, "lead": lead_rows,
                               "lead_verdicts": verdicts, "frame": frame_rows,
                               "frame_verdicts": frame_verdicts, "data_lead_verdicts": data_lead_verdicts},
                              indent=1))
    for cell, spread in worst.items():
        print(f"{cell}: resolution {'unknown' if spread is None else f'{spread:.2f} ps'}")
    for cell, change, passed in verdicts:
        shown = "unknown" if change is None else f"{change:.3f} ps"
        print(f"{cell}: d_ref moves {shown} when the lead doubles: {'PASS' if passed else 'FAIL'}")
    for cell, change, passed in frame_verdicts:
        shown = "unknown" if change is None else f"{change:.2f} ps"
        print(f"{cell}: a setup or hold moves {shown} when the frame doubles: {'PASS' if passed else 'FAIL'}")
    for cell, change, passed in data_lead_verdicts:
        shown = "unknown" if change is None else f"{change:.2f} ps"
        print(f"{cell}: a setup or hold moves {shown} when the data lead doubles: {'PASS' if passed else 'FAIL'}")
    if args.markdown:
        command = ["vicorner", "resolution", *args.cells, "--corner", args.corner.name]
        for flag, value in (("--clock-slew", args.clock_slew), ("--data-slew", args.data_slew)):
            if value is not None:
                command += [flag, f"{value:g}"]
        command += ["--markdown", args.markdown]
        step = characterise.constraint.bisection.LATTICE_PS

        def verdict_table(found, digits):
            lines = ["| Cell | Largest change (ps) | Resolution (ps) | Moved past (ps) | Verdict |",
                     "| --- | ---: | ---: | ---: | --- |"]
            for cell, change, passed in found:
                limit = worst.get(cell)
                lines.append(f"| {cell.split('__')[-1]} | {'unknown' if change is None else f'{change:.{digits}f}'} | "
                             f"{'unknown' if limit is None else f'{limit:.2f}'} | "
                             f"{'unknown' if limit is None else f'{step + limit:.2f}'} | "
                             f"{'pass' if passed else 'FAIL'} |")
            return lines

        text = [f"# Bisection resolution and stimulus convergence at {args.corner}", "",
                "Each arc is bisected four times for every test and captured value at the slowest slews of "
                "the corner's grid (or the slews given): as built "
                f"(lattice {step:g} ps, maximum step {job.max_step_ns:g} ns), "
                "with the lattice shifted by a quarter and by half of its step, and with the maximum "
                "transient step halved. The spread is the largest value less the smallest, and a cell's "
                "resolution is its largest spread.", "",
                "Values lie on the lattice, so one step of change occurs with no cause. A doubled lead or "
                f"frame counts as moved when a value changes by more than one lattice step ({step:g} ps) plus "
                "the cell's resolution, and a moved value means that lead or frame must grow.", "",
                *reporting.run_table(ROOT, shlex.join(command)), "", *table, "",
                "| Cell | Resolution (ps) |", "| --- | ---: |"]
        text += [f"| {cell.split('__')[-1]} | {'unknown' if spread is None else f'{spread:.2f}'} |"
                 for cell, spread in worst.items()]
        text += ["", "## Reference lead", "",
                 f"d_ref is taken with the data settled {characterise.constraint.REFERENCE_NS:g} ns before the "
                 "edge, or longer where the data ramp would otherwise still run when the clock ramp begins "
                 f"(it ends {characterise.constraint.LEAD_GAP_NS:g} ns before). At the slowest slews "
                 "of the grid it is taken again with the lead doubled, for every captured value and side "
                 "state.", "", *lead_table, "", *verdict_table(verdicts, 3)]
        text += ["", "## Stimulus frame and data lead", "",
                 f"A bisection's stimulus is timed for a bracket of at least {frames_ns[0]:g} ns either side of "
                 f"the edge (the frame), and a hold run's data sits at v for {leads_ns[0]:g} ns before the "
                 "bracket's earliest leave (the data lead). A flop's clock returns to idle at a fixed time after "
                 "the state-setting phase, before the data first moves. At the slowest slews of the grid every "
                 f"setup and hold is bisected as built, with the frame doubled to {frames_ns[1]:g} ns and with "
                 f"the data lead doubled to {leads_ns[1]:g} ns, for every captured value and side state, from "
                 "the same bracket and lattice.", "", *frame_table, "",
                 "Frame doubled:", "", *verdict_table(frame_verdicts, 2), "",
                 "Data lead doubled:", "", *verdict_table(data_lead_verdicts, 2)]
        Path(args.markdown).write_text("\n".join(text) + "\n")
    resolved = all(spread is not None for spread in worst.values())
    checked = verdicts + frame_verdicts + data_lead_verdicts
    return 0 if resolved and verdicts and frame_verdicts and data_lead_verdicts and \
        all(passed for _, _, passed in checked) else 1


def command_bench(args):
    from . import reporting
    from .checks import benchmark
    figures = benchmark.measure()
    print(f"{figures['cell']} at {figures['corner']}, {figures['ngspice']}, max step {figures['max_step_ns']} ns")
    print(f"  session load          {figures['load_seconds']:.1f} s")
    print(f"  transients per second {figures['transients_per_second']:.2f}")
    print(f"  peak memory           {figures['peak_rss_mb']:.0f} MB")
    for row in figures["rows"]:
        print(f"  setup at CLK {row['clock_slew_ns']} ns, D {row['data_slew_ns']} ns: {row['setup_ps']:.2f} ps, "
              f"{row['runs']} transients ({row['bracket_runs']} bracket ends, {row['steps']} steps), "
              f"{row['seconds_per_transient']:.3f} s each")
    names = cell_names(args.cells)
    runs = benchmark.rebuilds(args.corner, names, args.jobs)
    figures["rebuilds"] = runs
    rebuild_rows = [("wall time (s)", "wall_seconds", ".1f"), ("worker CPU time (s)", "cpu_seconds", ".0f"),
                    ("worker processes", "workers", "d"), ("deck loads", "deck_loads", "d"),
                    ("seconds in deck loads", "load_seconds", ".1f"), ("transients", "transients", "d"),
                    ("figures read from the cache", "hits", "d"), ("setup and hold values", "values", "d"),
                    ("constraint transients a value (bisection and d_ref)", "transients_per_value", ".2f"),
                    ("bisection runs", "bisection_runs", "d"),
                    ("worker seconds a value", "seconds_per_value", ".2f")]
    for label, key, form in rebuild_rows:
        print(f"  {label:52s} cold {runs['cold'][key]:{form}}  warm {runs['warm'][key]:{form}}")
    for row in runs["replay"]:
        print(f"  replay, {row['seeding']}: {row['runs_per_value']:.2f} runs, "
              f"{row['transients_per_value']:.2f} transients and {row['seconds_per_value']:.2f} s a value")
    estimate = runs["cold"]["cpu_seconds"] / 2
    print(f"  the cold rebuild on 2 cores: about {estimate / 60:.1f} min of CI")
    out = ROOT / "build" / "reports" / "bench.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1))
    if args.markdown:
        command = ["vicorner", "bench", *args.cells, "--corner", args.corner.name, "--jobs", str(args.jobs),
                   "--markdown", args.markdown]
        short = ", ".join(name.split("__")[-1] for name in names)
        text = [f"# Speed at {figures['corner']}", "",
                f"One worker process loads the {figures['cell']} deck and bisects the setup of D rising "
                "at three grid points from an unseeded bracket, with nothing cached.", "",
                *reporting.run_table(ROOT, shlex.join(command)), "",
                "| Figure | Value |", "| --- | ---: |",
                f"| ngspice | {figures['ngspice']} |",
                f"| maximum transient step (ns) | {figures['max_step_ns']:g} |",
                f"| session load (s) | {figures['load_seconds']:.1f} |",
                f"| transients per second | {figures['transients_per_second']:.2f} |",
                f"| peak memory (MB) | {figures['peak_rss_mb']:.0f} |", "",
                "| Clock slew (ns) | Data slew (ns) | Setup (ps) | Transients | Bracket ends | Steps | "
                "Seconds a transient |", "| ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
        for row in figures["rows"]:
            text.append(f"| {row['clock_slew_ns']:g} | {row['data_slew_ns']:g} | {row['setup_ps']:.2f} | "
                        f"{row['runs']} | {row['bracket_runs']} | {row['steps']} | "
                        f"{row['seconds_per_transient']:.3f} |")
        text += ["", "## Rebuilds", "",
                 f"The CI sample ({short} at {args.corner}, on the index values of the committed Liberty) is "
                 f"characterised on {args.jobs} workers into an empty cache, then again from that cache. "
                 "A worker holds one deck for its life and loads it at the first run that the cache "
                 "cannot answer.", "",
                 "| Figure | Cold | Warm |", "| --- | ---: | ---: |"]
        for label, key, form in rebuild_rows:
            text.append(f"| {label} | {runs['cold'][key]:{form}} | {runs['warm'][key]:{form}} |")
        text += ["", f"On 2 cores the cold rebuild would take about {estimate / 60:.1f} min, its worker CPU time "
                 "shared by two workers.", "",
                 "## Seeding", "",
                 "The bisection is replayed on the values that the cold rebuild found, each standing in for "
                 "a cell whose pass boundary lies exactly there, under each seeding. A value's transients "
                 f"add the cold rebuild's {runs['cold']['d_ref_per_value']:.2f} d_ref runs a value to the "
                 "replayed runs, and its seconds take the cold rebuild's "
                 f"{runs['cold']['seconds_per_transient']:.3f} worker seconds a constraint transient, because "
                 "both seedings time the stimulus alike.", "",
                 "| Seeding | Values | Bisection runs | Runs a value | Transients a value | Seconds a value |",
                 "| --- | ---: | ---: | ---: | ---: | ---: |"]
        for row in runs["replay"]:
            text.append(f"| {row['seeding']} | {row['values']} | {row['runs']} | {row['runs_per_value']:.2f} | "
                        f"{row['transients_per_value']:.2f} | {row['seconds_per_value']:.2f} |")
        Path(args.markdown).write_text("\n".join(text) + "\n")
    return 0


def command_check(args):
    from .checks import check

    def progress(outcome):
        failed = sum(1 for error in outcome.errors if error)
        print(f"  w{outcome.worker:02d} {outcome.item.name:64s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached" + (f"  {failed} FAILED" if failed else ""), flush=True)

    names = cell_names(args.cells)
    if args.check == "unseen":
        results = check.unseen(args.corner, names, args.jobs, ROOT / args.contours, progress=progress,
                               ends=args.ends, last_cell=cell_names(args.last_cell) if args.last_cell else ())
        command = ["vicorner", "check", "unseen", *args.cells, "--corner", args.corner.name, "--contours",
                   args.contours] + (["--ends"] if args.ends else []) + \
            (["--last-cell", *args.last_cell] if args.last_cell else []) + \
            (["--markdown", args.markdown] if args.markdown else [])
        written = check.write_unseen(args.corner, results, args.markdown, command=shlex.join(command))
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
        quarters = check.unseen_bins(results)
        print(f"  {check.BIN_AXIS:28s} {'table':>6s} {'contour':>8s}")
        for label, table, contour in zip(check.UNSEEN_BINS, quarters["table"], quarters["contour"]):
            print(f"  {label:28s} {table:6d} {contour:8d}")
        if args.ends:
            print(check.cost_sentence(check.cost([result.runs for result in results], check.UNSEEN_ADDED),
                                      "at the middle and the quarter", "deck loads"))
        for miss in misses:
            detail = (f"{miss.error_ns * 1e3:+.2f} ps against {miss.limit_ns * 1e3:.2f} ps"
                      if miss.error_ns is not None else miss.reason if miss.decided is not None
                      else f"no value: {miss.reason}")
            print(f"  MISS {miss.name} at {miss.clock_slew_ns:g}, {miss.data_slew_ns:g} ns: {detail}")
        for path in written:
            path = Path(path).resolve()
            print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        print(f"unseen: {'FAIL' if misses else 'PASS'}, {len(misses)} of {len(results)} points missed")
        return 1 if misses else 0
    from .statistics import hsmc
    results = check.playback(args.corner, names, args.jobs, ROOT / args.contours, progress=progress)
    stat_files = hsmc.stat_files(names, args.corner, ROOT)
    stat = hsmc.playback(stat_files, args.jobs, ROOT)
    command = ["vicorner", "check", "playback", *args.cells, "--corner", args.corner.name, "--contours", args.contours]
    written = check.write_playback(args.corner, results, command=shlex.join(command), stat=stat)
    counts = check.count_bins(result["bin"] for result in results)
    print(f"  {check.BIN_AXIS + ' (B)':28s} {'points':>6s}")
    for label, count in zip(check.PLAYBACK_BINS, counts):
        print(f"  {label:28s} {count:6d}")
    print(check.cost_sentence(check.cost([result["runs"] for result in results], check.PLAYBACK_ADDED),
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
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    print(f"playback: {'FAIL' if misses or stat_misses else 'PASS'}, {len(misses)} of {len(results)} points off the "
          f"pass boundary of their contour files, {len(stat_misses)} of {len(stat)} statistical corners more than "
          f"B from their search")
    return 1 if misses or stat_misses else 0


def command_hsmc(args):
    from .statistics import hsmc, search
    began = time.monotonic()
    target = hsmc.Target(cell_names([args.cell])[0], args.corner, args.arc, args.pin, args.edge, args.clock_slew,
                         args.data_slew)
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
              f"{search.ordinal(plan.rank)} worst {hsmc.fmt(step.tail_ps)} ps, "
              f"{search.ordinal(plan.high)} worst {hsmc.fmt(step.upper_ps)} ps, open top + 3 spreads "
              f"{hsmc.fmt(step.top_ps)} ps, spread {hsmc.fmt(step.spread_ps)} ps, moved {hsmc.fmt(step.moved_ps)} ps",
              flush=True)

    found = hsmc.run_search(target, plan, args.jobs, ROOT, progress)
    result = found.result
    print(f"nominal {target.test} {found.nominal_ps:.2f} ps")
    print(f"simulated {result.simulated} points: {len(result.start)} start, {len(result.audit)} audit, "
          f"{result.ordered} in predicted order (budget {plan.budget}), {len(result.failed)} without a value")
    if result.tail:
        low, high = result.interval
        print(f"{search.ordinal(plan.rank)} worst {target.test} of {plan.population:,}: {result.tail[1]:.2f} ps at "
              f"point {result.tail[0]}, 95% {method} interval {hsmc.fmt(low)} to {hsmc.fmt(high)} ps (ranks "
              f"{plan.high} and {plan.low})")
    last = result.steps[-1]
    print(f"audit: rank correlation {hsmc.fmt(last.correlation, '.4f')}, residual spread "
          f"{hsmc.fmt(last.spread_ps)} ps on {len(result.residuals)} points")
    stat = None
    if result.passed:
        stat = hsmc.write_stat(found, ROOT / args.stat_folder, ROOT)
    command = ["vicorner", "hsmc", args.cell, "--arc", args.arc, "--pin", args.pin, "--edge", args.edge,
               "--corner", args.corner.name, "--clock-slew", f"{args.clock_slew:g}", "--data-slew",
               f"{args.data_slew:g}", "--population", str(args.population), "--seed", str(args.seed), "--start",
               str(args.start), "--audit", str(args.audit), "--batch", str(args.batch), "--budget", str(args.budget),
               "--jobs", str(args.jobs), "--stat-folder", args.stat_folder] + \
        (["--markdown", args.markdown] if args.markdown else []) + (["--csv", args.csv] if args.csv else [])
    folder = ROOT / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    stem = hsmc.report_stem(target, plan)
    found.wall_seconds = time.monotonic() - began
    text = hsmc.markdown(found, shlex.join(command), ROOT, folder, stat)
    written = [hsmc.write_csv(found, folder / f"{stem}.csv", ROOT), folder / f"{stem}.md"]
    written[1].write_text(text)
    if args.csv:
        written.append(hsmc.write_csv(found, args.csv, ROOT))
    if args.markdown:
        Path(args.markdown).write_text(text)
        written.append(Path(args.markdown))
    for path in [*written] + ([stat] if stat else []):
        path = Path(path).resolve()
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    for _, line in result.failures:
        print(line)
    if result.passed:
        print(f"hsmc: CONVERGED after {result.simulated} simulated points in {found.wall_seconds:.0f} s")
        return 0
    print(f"hsmc: FAIL ({', '.join(kind for kind, _ in result.failures)}) after {result.simulated} simulated points")
    return 1


def command_expand(args):
    from .statistics import points
    if args.out and len(args.records) != 1:
        raise ValueError("--out takes one record")
    for record in args.records:
        written = points.expand_record(Path(record), args.out and Path(args.out), ROOT).resolve()
        print(f"wrote {written.relative_to(ROOT) if written.is_relative_to(ROOT) else written}")
    return 0


def command_montecarlo(args):
    from .statistics import hsmc, montecarlo, quantile, search
    target = hsmc.Target(cell_names([args.cell])[0], args.corner, args.arc, args.pin, args.edge, args.clock_slew,
                         args.data_slew)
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
        found = montecarlo.from_result(montecarlo.read_result(args.from_csv), target, args.population, args.seed,
                                       args.count)
        print(f"  points 0 to {args.count - 1} of {args.population:,} (PCG64 seed {args.seed}) read from "
              f"{args.from_csv}, simulated on commit {found.source.commit} ({found.source.date}); no simulation")
    else:
        print(f"  points 0 to {args.count - 1} of {args.population:,} (PCG64 seed {args.seed}) on {args.jobs} workers")
        found = montecarlo.run(target, args.population, args.seed, args.count, args.jobs, ROOT, progress)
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
        path, _, noted = montecarlo.matching_search(target, args.population, args.seed, "this run", ROOT)
        if estimate:
            verdict = quantile.gate(noted.value_ps, estimate.low_ps, estimate.high_ps)
            gate = (path, noted, verdict)
            print(f"gate: {'PASS' if verdict.passed else 'FAIL'}, {verdict.line}")
        else:
            gate = f"The run did not finish, so it is not compared with its search record `{path.name}`."
    except (montecarlo.MonteCarloError, hsmc.HsmcError) as exc:
        gate = f"No verdict: {exc}."
        print(f"gate: no verdict: {exc}")
    command = ["vicorner", "montecarlo", args.cell, "--arc", args.arc, "--pin", args.pin, "--edge", args.edge,
               "--corner", args.corner.name, "--clock-slew", f"{args.clock_slew:g}", "--data-slew",
               f"{args.data_slew:g}", "--population", str(args.population), "--seed", str(args.seed), "--count",
               str(args.count), "--jobs", str(args.jobs)] + (["--markdown", args.markdown] if args.markdown else []) + \
        (["--csv", args.csv] if args.csv else []) + (["--search-csv", args.search_csv] if args.search_csv else []) + \
        (["--from-csv", args.from_csv] if args.from_csv else [])
    folder = ROOT / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    search_csv = Path(args.search_csv) if args.search_csv else montecarlo.search_points_path(target, ROOT)
    search_values = montecarlo.read_search_points(search_csv)
    stem = f"{montecarlo.stem(target)}_N{args.population}_seed{args.seed}"
    text = montecarlo.markdown(found, estimate, shlex.join(command), ROOT, folder, search_values, search_csv, gate)
    # values read from a result keep its header, which names the commit that simulated them, so no copy is written
    written = [] if found.source else [montecarlo.write_result(found, folder / f"{stem}.csv", ROOT)]
    written.append(folder / f"{stem}.md")
    written[-1].write_text(text)
    if args.csv:
        written.append(montecarlo.write_result(found, args.csv, ROOT))
    if args.markdown:
        Path(args.markdown).write_text(text)
        written.append(Path(args.markdown))
    for path in written:
        path = Path(path).resolve()
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    if not found.passed:
        print(found.failure_line())
        print(f"montecarlo: FAIL after {found.count} points in {found.wall_seconds:.0f} s")
        return 1
    if found.source:
        print(f"montecarlo: FINISHED {found.count} points read from {args.from_csv}")
        return 0
    print(f"montecarlo: FINISHED {found.count} points in {found.wall_seconds:.0f} s, {found.transients} transients")
    return 0


def command_quantile_coverage(args):
    from .statistics import quantile
    started = time.monotonic()
    try:
        rows = quantile.coverage(samples=args.samples, seed=args.seed)
    except quantile.QuantileError as exc:
        print(f"quantile-coverage: FAIL, {exc}")
        return 1
    seconds = time.monotonic() - started
    shown = None
    for row in rows:
        if row.population != shown:
            shown = row.population
            print(f"{row.population}: skewness {row.skew:+.3f}, excess kurtosis {row.kurtosis:+.3f}, quantile mean + "
                  f"{row.true_sigmas:.3f} sd")
        print(f"  {row.truncation} expansion: {row.expansion_sigmas:.3f} at its moments, sample error "
              f"{row.bias_sigma:+.3f} sd mean and {row.rms_sigma:.3f} sd root mean square")
        for method in row.held:
            print(f"    {quantile.METHODS[method]}: held {row.held[method]} of {row.samples} "
                  f"({row.share(method):.1%}), below {row.under[method]}, above {row.over[method]}, width "
                  f"{row.width_sigma[method]:.3f} sd")
    spanned = [row for row in rows if quantile.METHOD in row.held]
    if spanned:
        floor = quantile.coverage_floor(args.samples)
        kept = sum(row.held[quantile.METHOD] >= floor for row in spanned)
        print(f"{quantile.label()}: {kept} of {len(spanned)} populations hold {quantile.LEVEL:.0%}, at least {floor:,} "
              f"of {args.samples:,} samples each")
    if args.markdown:
        command = ["vicorner", "quantile-coverage", "--samples", str(args.samples)] + \
            (["--seed", str(args.seed)] if args.seed != quantile.COVERAGE_SEED else []) + ["--markdown", args.markdown]
        Path(args.markdown).write_text(quantile.coverage_markdown(rows, shlex.join(command), ROOT, seconds, args.seed))
        print(f"wrote {args.markdown}")
    print(f"quantile-coverage: {len({row.population for row in rows})} populations of {args.samples} samples, "
          f"{len({row.truncation for row in rows})} truncations, in {seconds:.0f} s")
    return 0


def command_check_statistics(args):
    from .statistics import montecarlo
    names = cell_names(args.cells) if args.cells else list(montecarlo.expected_cells(args.corner))
    if not names:
        print(f"statistics: FAIL, no cells are expected at {args.corner}, and none were named")
        return 1
    checks = montecarlo.statistics(args.corner, names, args.jobs, ROOT)
    for found in checks:
        short = found.cell.removeprefix("sky130_fd_sc_hd__")
        print(f"{short}: {found.path.relative_to(ROOT) if found.path else 'no Monte Carlo result'}")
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


def command_check_manifest(args):
    from .checks import manifest
    findings, last, passed = manifest.check(args.corner, ROOT)
    for line in findings:
        print(line)
    print(last)
    return 0 if passed else 1


def command_paths(args):
    from .checks import flow, paths

    def progress(outcome):
        print(f"  w{outcome.worker:02d} {outcome.item.name:40s} {outcome.transients:4d} runs "
              f"{outcome.hits:4d} cached" + (f"  FAILED: {outcome.error}" if outcome.error else ""), flush=True)

    command = ["vicorner", "check", "paths", "--corner", args.corner.name] + \
        (["--liberty", args.liberty] if args.liberty else []) + (["--markdown", args.markdown] if args.markdown else [])
    try:
        figures, timed, outcomes = paths.check(args.corner.name, args.jobs, liberty=args.liberty, progress=progress)
    except (flow.FlowError, paths.PathError) as exc:
        print(f"paths: FAIL, the check could not run: {exc}")
        return 1
    text, histogram = paths.markdown(args.corner.name, figures, timed, outcomes, shlex.join(command), ROOT)
    written = [ROOT / "build" / "reports" / f"paths_{args.corner.name}.md"]
    if histogram is not None:
        from . import reporting
        plot = ROOT / "build" / "reports" / f"paths_{args.corner.name}.png"
        plot.parent.mkdir(parents=True, exist_ok=True)
        reporting.plot_histogram(plot, "timed paths", args.corner, histogram.counts, histogram.edges,
                              "OpenSTA against ngspice (%)")
        print(f"wrote {plot.relative_to(ROOT)}")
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
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    misses = [figure for figure in figures if not figure.passed]
    print(f"paths: {'FAIL' if misses else 'PASS'}, {len(misses)} of {len(figures)} figures outside "
          f"{paths.LIMIT:.0%} of ngspice")
    return 1 if misses else 0


def command_pending(args):
    from . import pending
    rows = pending.read()
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:42s} {reason}")
    later = pending.roadmap()
    print(f"later release (doc/roadmap.rst), not blocking this one: {len(later)} parts")
    for part, content in later:
        print(f"  {part:42s} {content}")
    waived = pending.waived_gates(rows)
    for key, _ in waived:
        print(f"error: {key} waives an accuracy gate")
    return 1 if waived else 0


def command_sigma(args):
    sigma.checked_sigma(args.n)
    sigma.checked_population(args.population)
    print(f"{args.n:g} sigma, one-sided")
    print(f"  yield          {100 * sigma.yield_at(args.n):.3f}%")
    if args.n == 3:
        print("  the paper's footnote gives 99.86%, which is this yield cut after two decimals")
    print(f"  tail fraction  {sigma.scientific(sigma.tail_fraction(args.n))}")

    rank = sigma.tail_rank(args.n, args.population)
    low, high = sigma.rank_interval(args.n, args.population)
    print(f"  tail rank      {rank:,} of {args.population:,} ({sigma.LEVEL:.0%} normal approximation interval "
          f"{low:,} to {high:,})")
    return 0


def command_contours(args):
    from . import contour, reporting
    rows = contour.summary(ROOT / args.contours, args.corner.name)
    files = sorted({row["file"] for row in rows})
    lines = [f"# Contours at {args.corner}", "",
             "Every contour file is read back and fitted. The knee is the point of the fit where d setup / d hold "
             "is -1, and a fit is monotone where hold never falls and setup never rises along it. The least peak "
             "is the smallest share of the swing that a data pulse of the contour reached. The largest step back "
             "is how far a measured point would have to move to make its contour monotone. A grid point has one "
             "contour for each side state traced there.", "",
             *reporting.run_table(ROOT, shlex.join(["vicorner", "report", "contours", "--corner", args.corner.name,
                                                 "--contours", args.contours] +
                                                (["--markdown", args.markdown] if args.markdown else []))), "",
             "| File | Contours | Points | Monotone fits | Largest step back (ps) | Knee hold (ns) | Knee setup (ns) "
             "| Least peak |", "| --- | ---: | ---: | ---: | ---: | --- | --- | ---: |"]
    for name in files:
        chosen = [row for row in rows if row["file"] == name]
        holds = [row["knee_hold_ns"] for row in chosen]
        setups = [row["knee_setup_ns"] for row in chosen]
        lines.append(f"| {name} | {len(chosen)} | {sum(row['points'] for row in chosen)} | "
                     f"{sum(row['monotone'] for row in chosen)} | {max(row['step_back_ps'] for row in chosen):.2f} | "
                     f"{min(holds):.3f} to {max(holds):.3f} | "
                     f"{min(setups):.3f} to {max(setups):.3f} | {min(row['least_peak'] for row in chosen):.3f} |")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.markdown:
        Path(args.markdown).write_text(text)
    return 0


def command_ci_steps(args):
    from . import reporting
    from .checks import benchmark
    runs, commits = {}, {}
    for given in args.run:
        label, _, folder = given.partition("=")
        if not label or not folder:
            raise ValueError(f"--run {given!r}: give LABEL=BUILD_FOLDER")
        runs[label] = benchmark.ci_run(Path(folder))
        commits[label] = reporting.git_state(Path(folder).resolve().parent)
    command = ["vicorner", "report", "ci"] + [word for given in args.run for word in ("--run", given)] + \
        (["--markdown", args.markdown] if args.markdown else [])
    text = benchmark.ci_markdown(runs, shlex.join(command), commits=commits)
    print(text)
    if args.markdown:
        Path(args.markdown).write_text(text)
    return 0


def command_report(args):
    from . import kit
    from .checks import report
    command = ["vicorner", "report", args.report, "--corner", args.corner.name]
    if getattr(args, "liberty", None):
        command += ["--liberty", str(args.liberty)]
    if args.markdown:
        command += ["--markdown", str(args.markdown)]
    try:
        if args.report == "kit":
            result = report.run(args.corner, args.markdown, ROOT, command=shlex.join(command),
                                liberty_path=args.liberty)
        else:
            result = report.run_plain(args.corner, args.markdown, ROOT, command=shlex.join(command))
    except (report.ReportError, kit.KitError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    title = "kit comparison" if args.report == "kit" else "plain view against the kit"
    print(f"{title} at {args.corner}")
    for row in result["summaries"] + result.get("overall", []):
        print(f"  {row.kind:14s} {row.cell:26s} {row.count:4d} entries  median {row.median_pct:6.2f} % "
              f"({row.median_ps:.2f} ps)  worst {row.worst_pct:+8.2f} % ({row.worst_ps:+.2f} ps) at {row.worst_label}")
    for name, value in sorted(result.get("figures", {}).items()):
        own = result["own_figures"][name]
        print(f"  signoff {name} {value:.3f} %, here {own:.3f} %")
    for name in result["unmatched"]:
        print(f"  not compared {name}")
    for path in result["written"]:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


def command_change(args):
    from .checks import change
    command = ["vicorner", "report", "change", "--old", str(args.old), "--new", str(args.new)]
    if args.markdown:
        command += ["--markdown", str(args.markdown)]
    result = change.run(args.old, args.new, args.markdown, ROOT, shlex.join(command))
    print("\n".join(change.summary_lines(result)))
    for path in result["written"]:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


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
                             help="compare the plain view's delays and slews with the kit's")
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
