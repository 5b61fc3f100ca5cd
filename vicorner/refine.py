"""Grid refinement of the constraint tables, for release runs."""

import dataclasses
import json
import math
import shlex
import sys
from pathlib import Path

from . import bisection, cells, characterise, libread, results
from . import grids as grids_module
from .interp import bound
from .libread import PAIRING

ROOT = Path(__file__).resolve().parent.parent
ROUNDS = 6
MAX_INDEX_VALUES = 17       # three halvings of every interval of the kit's 3 by 3 grid
# a probe misses past this share of the bound, which leaves room for the points between probes
MARGIN = 0.9
PROBES = ("ends", "bisect")


class RefineError(RuntimeError):
    pass


def midpoints(index):
    return [round((low + high) / 2, 7) for low, high in zip(index, index[1:])]


def table_key(cell, table_key_text):
    pin, related, edge, test, level = table_key_text.split("|")
    timing_type = f"{test}_{'rising' if edge == 'rise' else 'falling'}"
    return (cell, pin, related, timing_type, PAIRING[(test, int(level))])


def table_grids(tables):
    """{(cell, pin, related, timing_type, table): (index_1, index_2, values)} of assembled results."""
    found = {}
    for cell, groups in tables.items():
        for text, table in groups["constraints"].items():
            keys = sorted(table["rows"], key=float)
            index_1 = [float(key) for key in keys]
            index_2 = table["rows"][keys[0]]["index_2"]
            values = [table["rows"][key]["values"] for key in keys]
            found[table_key(cell, text)] = (index_1, list(index_2), values, text)
    return found


def midpoint_items(items, grids):
    """Rows of probes, each with the comparisons it decides.

    Every interval of each axis is bisected at its midpoint on every grid line
    of the other axis. Every grid cell is probed inside at a quarter and at
    three quarters along both axes, and every cell but the last at its centre
    (the last cell's centre is an unseen point). A comparison is (table key,
    index values it would add as (axis, value) pairs, column, interpolated
    value). An inside probe that misses adds both midpoints of its cell.
    """
    templates = {(item.cell, item.pin, item.related_pin, item.level): item
                 for item in items if item.kind == "constraint"}
    chosen = []
    for key, (index_1, index_2, values, text) in sorted(grids.items()):
        pin, related, _, test, level = text.split("|")
        template = templates[(key[0], pin, related, int(level))]
        middles_1, middles_2 = midpoints(index_1), midpoints(index_2)
        last = (len(middles_1) - 1, len(middles_2) - 1)
        rows = {}

        def add(clock, data, adds, want):
            rows.setdefault(round(clock, 7), []).append((round(data, 7), adds, want))

        for row, middle in enumerate(middles_1):
            for column, data in enumerate(index_2):
                add(middle, data, ((1, middle),), (values[row][column] + values[row + 1][column]) / 2)
        for row, clock in enumerate(index_1):
            for column, middle in enumerate(middles_2):
                add(clock, middle, ((2, middle),), (values[row][column] + values[row][column + 1]) / 2)
        for row, middle_1 in enumerate(middles_1):
            for column, middle_2 in enumerate(middles_2):
                shares = (0.25, 0.75) if (row, column) == last else (0.25, 0.5, 0.75)
                for share in shares:
                    clock = index_1[row] + share * (index_1[row + 1] - index_1[row])
                    data = index_2[column] + share * (index_2[column + 1] - index_2[column])
                    corners = values[row][column], values[row][column + 1], values[row + 1][column], \
                        values[row + 1][column + 1]
                    want = ((1 - share) * ((1 - share) * corners[0] + share * corners[1])
                            + share * ((1 - share) * corners[2] + share * corners[3]))
                    add(clock, data, ((1, middle_1), (2, middle_2)), want)
        for clock, probes in sorted(rows.items()):
            item = dataclasses.replace(template, kind="probes", test=test, slew=clock, tables=(),
                                       columns=tuple(data for data, _, _ in probes),
                                       seeds=tuple(want for _, _, want in probes))
            chosen.append((item, [(key, adds, column, want) for column, (_, adds, want) in enumerate(probes)]))
    return chosen


def margin(value_ns):
    return MARGIN * bound(value_ns)


def end_runs(want_ns):
    """The two values that decide a probe: the highest lattice value inside the margin and a step below the lowest.

    The margin is taken at each lattice value, as for a bisected value, so the
    two runs give the bisection's verdict wherever pass and fail are monotone.
    """
    low, high = bisection.allowed(want_ns, margin)
    return high, round(low - bisection.LATTICE_PS / 1e3, 9)


def at_ends(chosen):
    """The probe rows as runs at the two ends of each probe's margin, in place of bisections."""
    items = []
    for item, _ in chosen:
        runs = tuple((item.test, None, data, end_runs(want), want, margin(want))
                     for data, want in zip(item.columns, item.seeds))
        items.append(dataclasses.replace(item, kind="ends", seeds=(), fixed=runs))
    return items


def probe_result(item, column, outcome, want):
    """(missed, direct value or None) of one probe, from its bisection or from its runs at the two ends."""
    found, error = outcome.values[column], outcome.errors[column]
    if error or found is None:
        raise RefineError(f"{item.name} at {item.columns[column]:g} ns has no value: {error}")
    if isinstance(found, dict):
        passed, _ = bisection.end_verdict(found, None)
        return not passed, None
    return abs(want - found) > margin(found) + 1e-12, found


def miss_ps(entry):
    """A miss in ps: exact where the probe was bisected, else the margin it is known to exceed."""
    if entry["direct_ns"] is None:
        return margin(entry["interpolated_ns"]) * 1e3
    return abs(entry["interpolated_ns"] - entry["direct_ns"]) * 1e3


def decide(chosen, outcomes):
    """Index values to add per table, and every comparison made."""
    additions = {}
    log = []
    for (item, checks), outcome in zip(chosen, outcomes):
        for key, adds, column, want in checks:
            miss, value = probe_result(item, column, outcome, want)
            log.append({"table": "/".join(key), "place": "inside" if len(adds) == 2 else f"axis {adds[0][0]}",
                        "clock_slew_ns": item.slew, "data_slew_ns": item.columns[column],
                        "interpolated_ns": want, "direct_ns": value, "miss": miss})
            if miss:
                found = additions.setdefault(key, (set(), set()))
                for axis, middle in adds:
                    found[axis - 1].add(middle)
    return additions, log


def within_cap(grids, additions, log, cap=MAX_INDEX_VALUES):
    """Additions that keep every axis within the cap, and the worst miss (ps) of each table that would pass it."""
    kept = {}
    capped = {}
    for key, (first, second) in additions.items():
        index_1, index_2 = grids[key][0], grids[key][1]
        if len(set(index_1) | first) > cap or len(set(index_2) | second) > cap:
            label = "/".join(key)
            misses = [miss_ps(entry) for entry in log if entry["table"] == label and entry["miss"]]
            capped[label] = max(misses)
        else:
            kept[key] = (first, second)
    return kept, capped


def still_missing(history):
    """Tables that missed at the cap or after the last round, with their worst miss in ps (at least, at the ends)."""
    found = {}
    for entry in history:
        found.update(entry.get("capped", {}))
    last = [entry for entry in history if "log" in entry][-1:]
    if history and "note" in history[-1]:
        for entry in last[0]["log"] if last else []:
            if entry["miss"]:
                found[entry["table"]] = max(found.get(entry["table"], 0.0), miss_ps(entry))
    return found


def start_grids(path, cell_names):
    """Index values of every table of the named cells in a written library or a grid file, to start from."""
    if Path(path).suffix == ".json":
        found = {key: value for key, value in grids_module.read_override(path).items() if key[0] in cell_names}
        missing = [name for name in cell_names if not any(key[0] == name for key in found)]
        if missing:
            raise RefineError(f"{Path(path).name} has no tables of {', '.join(missing)}")
        return found
    found = {}
    for key, table in libread.read_tables(path, None, None).items():
        if key[0] in cell_names and key[4] in grids_module.GRID_TABLES:
            found[key] = (list(table.index_1), list(table.index_2))
    missing = [name for name in cell_names if not any(key[0] == name for key in found)]
    if missing:
        raise RefineError(f"{Path(path).name} has no tables of {', '.join(missing)}")
    return found


def parse_index(text):
    """Index values from a comma-separated list; they must be positive and increase."""
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError as exc:
        raise RefineError(f"start index {text!r} is not a comma-separated list of numbers") from exc
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise RefineError(f"start index {text!r} needs two or more finite positive values")
    if any(high <= low for low, high in zip(values, values[1:])):
        raise RefineError(f"start index {text!r} does not increase")
    return values


def index_start(corner, cell_names, values, root=ROOT):
    """The same index values on both axes of every constraint table of the named cells.

    The values must run from the first to the last index value of the table
    they replace, so the range that max_transition reports stays the kit's.
    """
    items, grid, _ = characterise.plan(corner, cell_names, root, grid_source="kit")
    found = {}
    for item in items:
        if item.kind != "constraint":
            continue
        for test, clock, data in item.tables:
            key = (item.cell, item.pin, item.related_pin, f"{test}_{'rising' if item.edge == 'rise' else 'falling'}",
                   PAIRING[(test, item.level)])
            for axis, given in (("index_1", clock), ("index_2", data)):
                if not math.isclose(given[0], values[0]) or not math.isclose(given[-1], values[-1]):
                    raise RefineError(f"start index runs {values[0]:g} to {values[-1]:g} ns, but "
                                      f"{'/'.join(key)} {axis} runs {given[0]:g} to {given[-1]:g} ns")
            found[key] = (list(values), list(values))
    if not found:
        raise RefineError(f"{', '.join(cell_names)} have no constraint table")
    return found


def refine(corner, cell_names, jobs, root=ROOT, progress=None, rounds=ROUNDS, start=None, start_index=None,
           probes="ends"):
    """Characterise, then add midpoints where bilinear interpolation misses 5% or 2 ps.

    start, a written library or grid file, gives the first round's index
    values in place of the committed sample or the kit; start_index, a list of
    values, gives both axes of every constraint table. Points are still only
    added. probes is "ends" (two runs at the ends of each probe's margin) or
    "bisect" (a bisection of each probe).
    """
    if probes not in PROBES:
        raise RefineError(f"probes is one of {', '.join(PROBES)}, not {probes!r}")
    if start and start_index:
        raise RefineError("give a start library or start index values, not both")
    history = []
    if start:
        override = start_grids(start, cell_names)
        history.append({"note": f"The first round starts from the index values of {Path(start).name}."})
    elif start_index:
        override = index_start(corner, cell_names, start_index, root)
        shown = ", ".join(f"{value:g}" for value in start_index)
        history.append({"note": f"The first round starts from {shown} ns on both axes of every constraint table."})
    else:
        override = {}
    data, _ = characterise.characterise(corner, cell_names, "extracted", jobs, root, progress,
                                        override=override or None)
    job = characterise.Job(corner, "extracted", str(Path(root).resolve()),
                           str(Path(root).resolve() / "build" / "cache.sqlite"))
    for number in range(1, rounds + 1):
        grids = table_grids(data["tables"])
        items, _, _ = characterise.plan(corner, cell_names, root, override=override or None)
        chosen = midpoint_items(items, grids)
        runs = at_ends(chosen) if probes == "ends" else [item for item, _ in chosen]
        outcomes = characterise.run(runs, job, jobs, progress)
        additions, log = decide(chosen, outcomes)
        additions, capped = within_cap(grids, additions, log)
        history.append({"round": number, "checked": len(log), "missed": sum(entry["miss"] for entry in log),
                        "added": {"/".join(key): [sorted(first), sorted(second)]
                                  for key, (first, second) in additions.items()},
                        "capped": capped, "log": log})
        if not additions:
            break
        for key, (index_1, index_2, _, _) in grids.items():
            first, second = additions.get(key, (set(), set()))
            override[key] = (sorted(set(index_1) | first), sorted(set(index_2) | second))
        data, _ = characterise.characterise(corner, cell_names, "extracted", jobs, root, progress,
                                            override=override)
    else:
        history.append({"round": rounds + 1, "note": f"stopped after {rounds} rounds with points still missing"})
    path = Path(root) / "build" / "grids" / f"{corner.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner.name,
                                "grids": {"/".join(key): value for key, value in override.items()},
                                "rounds": history}, indent=1))
    return data, override, history, path


def write_grid(corner, path, root=ROOT, note=""):
    """Write the constraint index values of a corner's last characterisation under root as a grid file."""
    data = results.read_results(corner.name, "extracted", root)
    if data is None:
        raise RefineError(f"no results of {corner} under {Path(root) / 'build' / 'results'}")
    grids = {key: (index_1, index_2) for key, (index_1, index_2, _, _) in table_grids(data["tables"]).items()}
    if not grids:
        raise RefineError(f"the results of {corner} hold no constraint table")
    Path(path).write_text(grids_module.grid_text(corner.name, grids, note))
    return grids


def write_markdown(path, corner, history, grids, command, root=ROOT):
    """The short report; grids holds the index values every table ended with."""
    from . import reporting
    lines = [f"# Grid refinement at {corner}", "",
             "Every constraint table is bisected at the midpoint of every interval of each axis, on every grid "
             "line of the other axis, and inside every grid cell at a quarter, half (but in the last cell) and three "
             "quarters along both axes. A midpoint whose direct value lies more than nine tenths of 5% of it or "
             "2 ps, whichever is larger, from the table's interpolation is added to its axis, an inside probe that "
             "misses adds both midpoints of its cell, and the table is characterised again. A probe is decided "
             "either by a bisection or, where the command says `--probes ends`, by two runs at the ends of that "
             "margin, which give the bisection's verdict wherever pass and fail are monotone; a miss found at the "
             "ends is listed by the margin it exceeds. The first round starts from the index values of the "
             "committed Liberty sample where there is one, and an axis grows to at most "
             f"{MAX_INDEX_VALUES} values.",
             "", *reporting.run_table(root, command), "",
             "| Round | Midpoints checked | Missed | Tables grown |", "| ---: | ---: | ---: | ---: |"]
    for entry in history:
        if "note" in entry:
            continue
        lines.append(f"| {entry['round']} | {entry['checked']} | {entry['missed']} | {len(entry['added'])} |")
    notes = [entry["note"] for entry in history if "note" in entry]
    if notes:
        lines += ["", *notes]
    missing = still_missing(history)
    if missing:
        lines += ["", f"Tables that still miss, at {MAX_INDEX_VALUES} index values an axis or after the last "
                  "round, by at least:", ""]
        lines += [f"- {table}: {error:.2f} ps" for table, error in sorted(missing.items())]
    lines += ["", "| Table | Clock slews (ns) | Data slews (ns) |", "| --- | --- | --- |"]
    for key, (index_1, index_2) in sorted(grids.items()):
        lines.append(f"| {'/'.join(key[:2] + key[3:])} | {', '.join(f'{value:g}' for value in index_1)} | "
                     f"{', '.join(f'{value:g}' for value in index_2)} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def command_refine(args, root):
    start_index = parse_index(args.start_index) if args.start_index else None
    data, override, history, path = refine(args.corner, cells.full_names(args.cells), args.jobs, start=args.start,
                                           start_index=start_index, probes=args.probes)
    for entry in history:
        if "note" in entry:
            print(entry["note"])
            continue
        print(f"round {entry['round']}: {entry['missed']} of {entry['checked']} midpoints missed")
        for table, (first, second) in entry["added"].items():
            print(f"  {table}: index_1 + {first}, index_2 + {second}")
    for key, (index_1, index_2) in sorted(override.items()):
        print(f"{'/'.join(key)}: {len(index_1)} x {len(index_2)}")
    print(f"wrote {path.relative_to(root)}")
    if args.markdown:
        command = ["vicorner", "refine", *args.cells, "--corner", args.corner.name] + \
            (["--start", args.start] if args.start else []) + \
            (["--start-index", args.start_index] if args.start_index else []) + \
            ["--probes", args.probes, "--markdown", args.markdown]
        grids = {key: (index_1, index_2)
                 for key, (index_1, index_2, _, _) in table_grids(data["tables"]).items()}
        write_markdown(args.markdown, args.corner, history, grids, shlex.join(command))
    missing = still_missing(history)
    for table, error in sorted(missing.items()):
        print(f"  still missing {table}: at least {error:.2f} ps at {MAX_INDEX_VALUES} index values or the "
              "last round",
              file=sys.stderr)
    return 1 if missing else 0


def command_grid(args):
    grids = write_grid(args.corner, args.out, args.root, args.note)
    print(f"wrote {args.out}: {len(grids)} tables, "
          f"{sum(len(index_1) * len(index_2) for index_1, index_2 in grids.values())} values")
    return 0
