"""The corners command's report: every corner with its standing, and the worst corner of each arc."""

import shlex
from pathlib import Path

from .. import corners, interp, kit, libread, pending, reporting
from ..corners import TEMPERATURE_RANGE_C, CornerError, extrapolated, extrapolation_note

ROOT = Path(__file__).resolve().parents[2]


def listing(project, shipped_list, requested=()):
    """One row a corner: the kit's shipped ones, the project's and any requested, each with its standing.

    project and requested are lists of corners and shipped_list the kit's
    rows (name, process, vdd, temp). A corner the kit does not ship names
    the shipped corner it takes its kit grid from.
    """
    rows = {}
    for entry in shipped_list:
        rows[entry["name"]] = {"name": entry["name"], "process": entry["process"], "vdd": entry["vdd"],
                               "temp": entry["temp"], "shipped": True, "project": False}
    for corner in (*project, *requested):
        row = rows.setdefault(corner.name, {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                                            "temp": corner.temp, "shipped": False, "project": False})
        row["project"] = row["project"] or corner in project
        if not row["shipped"]:
            row["grid_from"] = corner.kit_corner
    for row in rows.values():
        row["extrapolated"] = extrapolated(row["temp"])
        if row["shipped"]:
            row["standing"] = "shipped"
        else:
            row["standing"] = "extrapolated" if row["extrapolated"] else "new"
    return sorted(rows.values(), key=lambda row: (not row["project"], row["process"], row["vdd"], row["temp"]))


def worst(values):
    """(corner, value) of the greatest value, the first corner winning a tie.

    values is a list of (corner, value) pairs. A greater setup or hold is the
    more constraining one, so the greatest is the worst.
    """
    if not values:
        raise CornerError("no corner to choose from")
    chosen = values[0]
    for corner, value in values[1:]:
        if value is None or chosen[1] is None:
            raise CornerError(f"no value at {corner if value is None else chosen[0]}")
        if value > chosen[1]:
            chosen = (corner, value)
    if chosen[1] is None:
        raise CornerError(f"no value at {chosen[0]}")
    return chosen


def common_points(tables):
    """Slew pairs where every table is defined: each axis's index values inside the range all share."""
    axes = []
    for axis in ("index_1", "index_2"):
        low = max(getattr(table, axis)[0] for table in tables)
        high = min(getattr(table, axis)[-1] for table in tables)
        values = sorted({value for table in tables for value in getattr(table, axis) if low <= value <= high})
        axes.append(values)
    return [(clock, data) for clock in axes[0] for data in axes[1]]


def worst_arcs(tables):
    """The worst setup and the worst hold of every constraint table over the corners.

    tables maps each corner to its tables {(cell, pin, related, timing_type,
    table): kit.Table}. Grids differ between corners (the ss corners run to
    5 ns slews, tt to 1.5 ns), so every table is read by bilinear
    interpolation, as a timing tool reads it, at each index value of any
    corner inside the slew range that all corners share. Each entry holds the
    worst corner and value, the slews where it occurs, the corners found worst
    at any point and the corners that lack the table.
    """
    if len(tables) < 2:
        raise CornerError("a worst corner needs at least two corners")
    keys = set()
    for found in tables.values():
        keys.update(key for key in found if key[3].split("_")[0] in ("setup", "hold"))
    result = {}
    for key in sorted(keys):
        present = {corner: found[key] for corner, found in tables.items() if key in found}
        entry = {"missing": [corner for corner in tables if corner not in present], "corner": None,
                 "value_ns": None, "slews_ns": None, "worst_at": [], "points": 0, "held_by": sorted(present)}
        result[key] = entry
        if len(present) < 2:
            continue
        points = common_points(list(present.values()))
        if not points:
            raise CornerError(f"{'/'.join(key)}: the corners' tables share no slew range")
        chosen = None
        for clock, data in points:
            pairs = [(corner, interp.bilinear(table.index_1, table.index_2, table.values, clock, data))
                     for corner, table in present.items()]
            corner, value = worst(pairs)
            if corner not in entry["worst_at"]:
                entry["worst_at"].append(corner)
            if chosen is None or value > chosen[1]:
                chosen = (corner, value, (clock, data))
        entry.update(corner=chosen[0], value_ns=chosen[1], slews_ns=chosen[2], points=len(points))
    return result


def listing_lines(rows):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Standing | Specification | Kit grid from | Library |",
             "| --- | --- | ---: | ---: | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['process']} | {row['vdd']:.2f} | {row['temp']:g} | {row['standing']} | "
                     f"{'yes' if row['project'] else 'no'} | {row.get('grid_from', '')} | "
                     f"{row.get('library', '')} |")
    return lines


def worst_lines(worst_tables):
    """One row an arc and data edge: the worst setup and the worst hold with their corners."""
    arcs = {}
    for (cell, pin, related, timing_type, table), entry in worst_tables.items():
        test = timing_type.split("_")[0]
        arcs.setdefault((cell, pin, related, table), {})[test] = entry

    def shown(entry):
        if entry is None:
            return "none", "", ""
        if entry["corner"] is None:
            held = entry.get("held_by") or []
            return (f"only {held[0]} holds it" if len(held) == 1 else "no corner holds it"), "", ""
        others = [corner for corner in entry["worst_at"] if corner != entry["corner"]]
        clock, data = entry["slews_ns"]
        return (f"{entry['corner']}", f"{entry['value_ns'] * 1e3:.2f} at {clock:g}, {data:g}",
                ", ".join(others) or "none")

    lines = ["| Cell | Pin | Related | Data edge | Worst setup | Setup (ps) at slews (ns) | Setup also worst at | "
             "Worst hold | Hold (ps) at slews (ns) | Hold also worst at |",
             "| --- | --- | --- | --- | --- | ---: | --- | --- | ---: | --- |"]
    for (cell, pin, related, table), tests in sorted(arcs.items()):
        edge = "rise" if table.startswith("rise") else "fall"
        setup, hold = shown(tests.get("setup")), shown(tests.get("hold"))
        lines.append(f"| {cell.split('__')[-1]} | {pin} | {related} | {edge} | {' | '.join(setup)} | "
                     f"{' | '.join(hold)} |")
    missing = sorted({(corner, "/".join(key)) for key, entry in worst_tables.items() for corner in entry["missing"]})
    return lines, missing


def markdown(rows, worst_tables, command, root=ROOT):
    lines = ["# Corners", "",
             "The kit's shipped corners are read from the operating conditions of its Liberty files. The "
             "specification's corners are those of the locked limits file. A corner the kit does not ship takes "
             "its kit index values, loads and thresholds from the shipped corner of the same process nearest in "
             "supply and then temperature, and its own process, supply and temperature everywhere else. A corner "
             f"outside {TEMPERATURE_RANGE_C[0]:g} to {TEMPERATURE_RANGE_C[1]:g} C is characterised and marked as "
             "extrapolation.", "", *reporting.run_table(root, command), "", *listing_lines(rows)]
    extrapolated_rows = [row for row in rows if row["extrapolated"]]
    for row in extrapolated_rows:
        lines += ["", f"{row['name']}: {extrapolation_note(row['temp'])}."]
    if worst_tables:
        table_lines, missing = worst_lines(worst_tables)
        lines += ["", "## Worst corner of each arc", "",
                  "A greater setup or hold constrains more, so the worst corner of a table holds its greatest "
                  "value. Every committed library is read by bilinear interpolation, as a timing tool reads it, at "
                  "each index value of any corner inside the slew range that all corners share. The value given is the greatest over those points, and the "
                  "last column of each test names the other corners that are worst at some point.", "",
                  *table_lines]
        if missing:
            lines += ["", "Tables a corner's library lacks:", ""]
            lines += [f"- {corner}: {label}" for corner, label in missing]
    lines.append("")
    return "\n".join(lines)


def library_standing(name, committed, rows):
    """committed, or the standing that the corner's present row on the pending list gives, or not built."""
    if committed:
        return "committed"
    for key, reason in rows:
        if key.rsplit(":", 1)[-1] == f"{name}/present":
            return f"none, {reason.split(':', 1)[0].strip()}"
    return "not built"


def command_corners(args, root):
    project = corners.project_corners(root)
    requested = [corners.Corner.named(name) for name in args.corners]
    rows = listing(project, kit.shipped_corners(), requested)
    pending_rows = pending.read(root / "signoff" / "pending")
    libraries = {}
    for row in rows:
        if row["project"] or row["name"] in args.corners:
            path = root / args.liberty / f"{libread.library_name(row['name'])}.lib"
            row["library"] = library_standing(row["name"], path.is_file(), pending_rows)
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
    worst = worst_arcs(libraries) if len(libraries) >= 2 else {}
    if worst:
        lines, missing = worst_lines(worst)
        print(f"worst corner of each arc over {', '.join(libraries)}")
        for line in lines[2:]:
            print("  " + line.strip("| ").replace(" | ", "  "))
        for corner, label in missing:
            print(f"  {corner} lacks {label}")
    else:
        print("worst corner: fewer than two committed libraries, nothing to compare")
    if args.markdown:
        command = ["vicorner", "corners", *args.corners, "--liberty", args.liberty, "--markdown", args.markdown]
        Path(args.markdown).write_text(markdown(rows, worst, shlex.join(command), root))
        print(f"wrote {args.markdown}")
    return 0
