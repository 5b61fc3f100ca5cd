"""Change of every value of a library from one release to the next."""

import csv
import math
import shlex
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from statistics import median

from .. import kit
from ..libread import CONSTRAINT_TYPES, LibertyError, read_tables
from ..reporting import ReportError, histogram_of, plot_histogram, run_table
from .report import REPORTS, ROOT, relative

KINDS = ("setup", "hold", "delay", "transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
TOLERANCE = 1e-9
LARGEST = 10
LIBRARY_PREFIX = "vicorner__"


@dataclass
class Library:
    path: Path
    name: str
    tables: dict
    capacitances: dict

    @property
    def corner(self):
        return self.name.removeprefix(LIBRARY_PREFIX)


@dataclass
class Change:
    kind: str
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    index_1: float
    index_2: float
    old: float
    new: float
    change: float

    @property
    def label(self):
        return table_label((self.cell, self.pin, self.related_pin, self.timing_type, self.table))


@dataclass
class Summary:
    kind: str
    count: int
    median: float
    largest: Change


@dataclass
class Comparison:
    changes: list
    capacitances: list
    only_points: list
    only_tables: list


def table_label(key):
    cell, pin, related_pin, timing_type, table = key
    if not related_pin:
        return f"{cell} {pin} {table}"
    return f"{cell} {related_pin}-{pin} {timing_type} {table}"


def kind_of(timing_type, table):
    if table in ("cell_rise", "cell_fall"):
        return "delay"
    if table in ("rise_transition", "fall_transition"):
        return "transition"
    return timing_type.partition("_")[0]


def scaled_difference(old, new, factor):
    """Old, new and new less old, scaled to ps or fF.

    The difference is taken on the decimal text of the values, so a change of 1.25 ps lies on 1.25 exactly and
    not a float step beside a bin edge.
    """
    old, new = Decimal(repr(old)) * factor, Decimal(repr(new)) * factor
    return float(old), float(new), float(new - old)


# reading

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")

    try:
        tables = read_tables(path, CONSTRAINT_TYPES, CONSTRAINT_TABLES)
        tables.update(read_tables(path, None, DELAY_TABLES))
    except LibertyError as exc:
        raise ReportError(f"{path}: {str(exc).removeprefix(path.name + ': ')}") from exc
    for key, table in tables.items():
        check_table(path, key, table)

    try:
        library = kit.parse(path.read_text(), path.name)
    except kit.KitError as exc:
        raise ReportError(f"{path}: {str(exc).removeprefix(path.name + ': ')}") from exc
    name = kit.text(library.args[0]) if library.args else ""
    if not name.startswith(LIBRARY_PREFIX):
        raise ReportError(f"{path}: the library is named '{name}', not {LIBRARY_PREFIX}CORNER")
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or kit.text(unit[1]).lower() != "pf" or float(unit[0]) != 1:
        raise ReportError(f"{path}: capacitive_load_unit is {unit}, not (1, pf)")
    return Library(path, name, tables, read_capacitances(path, library))


def check_table(path, key, table):
    rows = table.values
    shape = (len(table.index_1), len(table.index_2))
    if len(rows) != shape[0] or any(not isinstance(row, list) or len(row) != shape[1] for row in rows):
        sizes = sorted({len(row) if isinstance(row, list) else 1 for row in rows})
        raise ReportError(f"{path}: {table_label(key)} has {len(rows)} rows of {' or '.join(map(str, sizes))} "
                          f"values for an index of {shape[0]} by {shape[1]}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise ReportError(f"{path}: {table_label(key)} holds a value that is not finite")
    if not all(math.isfinite(value) for value in table.index_1 + table.index_2):
        raise ReportError(f"{path}: {table_label(key)} has an index value that is not finite")


def read_capacitances(path, library):
    """Capacitances of every input pin in pF by (cell, pin, attribute)."""
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = kit.text(cell.args[0])
        for pin in cell.get_groups("pin"):
            if kit.text(pin.get("direction", "")) != "input":
                continue
            pin_name = kit.text(pin.args[0])
            for attribute in CAPACITANCES:
                value = pin.get(attribute)
                if value is None:
                    continue
                try:
                    value = float(kit.text(value))
                except ValueError:
                    raise ReportError(f"{path}: {cell_name} {pin_name} {attribute} is not a number") from None
                if not math.isfinite(value):
                    raise ReportError(f"{path}: {cell_name} {pin_name} {attribute} is not finite")
                found[(cell_name, pin_name, attribute)] = value
    return found


# comparison

def positions(old_index, new_index):
    """Place in the new index of each old index value, None where the new index lacks it."""
    return [next((place for place, value in enumerate(new_index) if abs(value - old) <= TOLERANCE), None)
            for old in old_index]


def compare_table(key, old, new):
    """Changes at the index points the two tables share, and the count of points each holds alone."""
    kind = kind_of(key[3], key[4])
    rows = [(row, place) for row, place in enumerate(positions(old.index_1, new.index_1)) if place is not None]
    columns = [(column, place) for column, place in enumerate(positions(old.index_2, new.index_2))
               if place is not None]
    changes = []
    for row, new_row in rows:
        for column, new_column in columns:
            values = scaled_difference(old.values[row][column], new.values[new_row][new_column], 1000)
            changes.append(Change(kind, *key, old.index_1[row], old.index_2[column], *values))
    old_only = len(old.index_1) * len(old.index_2) - len(changes)
    new_only = len(new.index_1) * len(new.index_2) - len(changes)
    return changes, old_only, new_only


def compare(old, new):
    common = set(old.tables) & set(new.tables)
    if not common:
        raise ReportError(f"{new.path}: no table in common with {old.path}")

    changes, only_points, only_tables = [], [], []
    for key in sorted(set(old.tables) | set(new.tables)):
        if key not in common:
            only_tables.append((table_label(key), "old" if key in old.tables else "new"))
            continue
        found, old_only, new_only = compare_table(key, old.tables[key], new.tables[key])
        changes += found
        if old_only or new_only:
            only_points.append((table_label(key), old_only, new_only))
    if not changes:
        raise ReportError(f"{new.path}: no index point in common with {old.path}")

    capacitances = []
    for key in sorted(set(old.capacitances) | set(new.capacitances)):
        cell, pin, attribute = key
        if key not in old.capacitances or key not in new.capacitances:
            only_tables.append((f"{cell} {pin} {attribute}", "old" if key in old.capacitances else "new"))
            continue
        values = scaled_difference(old.capacitances[key], new.capacitances[key], 1000)
        capacitances.append(Change("capacitance", cell, pin, "", "", attribute, math.nan, math.nan, *values))
    return Comparison(changes, capacitances, only_points, only_tables)


def summarise(kind, changes):
    if not changes:
        return None
    return Summary(kind, len(changes), median(abs(item.change) for item in changes),
                   largest(changes, 1)[0])


def largest(changes, count=LARGEST):
    """The changes of largest magnitude, first found first on a tie."""
    return sorted(changes, key=lambda item: -abs(item.change))[:count]


def summaries(comparison):
    rows = {kind: summarise(kind, [item for item in comparison.changes if item.kind == kind]) for kind in KINDS}
    rows["capacitance"] = summarise("capacitance", comparison.capacitances)
    return {kind: row for kind, row in rows.items() if row is not None}


def largest_changes(comparison):
    return largest([item for item in comparison.changes if item.change != 0])


# files

def write_csv(path, comparison):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("kind", "cell", "pin", "related_pin", "timing_type", "table", "index_1", "index_2",
                         "old", "new", "change", "unit"))
        for item in comparison.changes:
            writer.writerow((item.kind, item.cell, item.pin, item.related_pin, item.timing_type, item.table,
                             f"{item.index_1:.7g}", f"{item.index_2:.7g}", f"{item.old:.4f}", f"{item.new:.4f}",
                             f"{item.change:.4f}", "ps"))
        # capacitances carry seven digits in pF, so six decimals in fF keep every one
        for item in comparison.capacitances:
            writer.writerow((item.kind, item.cell, item.pin, "", "", item.table, "", "",
                             f"{item.old:.6f}", f"{item.new:.6f}", f"{item.change:.6f}", "fF"))


def summary_table(rows):
    lines = ["| Kind | Values | Median change (ps) | Largest change (ps) | Largest at |",
             "| --- | ---: | ---: | ---: | --- |"]
    for kind in KINDS:
        row = rows.get(kind)
        if row is None:
            lines.append(f"| {kind} | 0 | | | |")
        else:
            place = point_label(row.largest) if row.largest.change else ""
            lines.append(f"| {kind} | {row.count} | {row.median:.2f} | {row.largest.change:+.2f} | {place} |")
    return lines


def point_label(item):
    return f"{item.label} ({item.index_1:.7g}, {item.index_2:.7g})"


def histogram_table(kind, histogram):
    lines = [f"| {kind.capitalize()} change (ps) | Values |", "| --- | ---: |"]
    lines += [f"| {label} | {count} |" for label, count in zip(histogram.labels, histogram.counts)]
    lines.append(f"| total | {histogram.total} |")
    return lines


def largest_table(items):
    lines = ["| Cell | Pin | Related pin | Timing type | Table | Related slew (ns) | Data slew (ns) or load (pF) "
             "| Old (ps) | New (ps) | Change (ps) |",
             "| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |"]
    for item in items:
        lines.append(f"| {item.cell} | {item.pin} | {item.related_pin} | {item.timing_type} | {item.table} "
                     f"| {item.index_1:.7g} | {item.index_2:.7g} | {item.old:.2f} | {item.new:.2f} "
                     f"| {item.change:+.2f} |")
    return lines


def capacitance_table(items):
    lines = ["| Cell | Pin | Attribute | Old (fF) | New (fF) | Change (fF) |", "| --- | --- | --- | ---: | ---: | ---: |"]
    for item in largest(items, len(items)):
        lines.append(f"| {item.cell} | {item.pin} | {item.table} | {item.old:.4f} | {item.new:.4f} "
                     f"| {item.change:+.4f} |")
    return lines


def markdown(context):
    comparison = context["comparison"]
    rows = context["summaries"]
    lines = [
        f"# Library change at {context['corner']}",
        "",
        f"Every value of `{context['new']}` ({context['new_name']}) is compared with the value of "
        f"`{context['old']}` ({context['old_name']}) at the same index point, table by table. "
        "The change is the new value less the old. "
        "Index values are taken as equal within 1e-9 of their unit (ns or pF), and an index point found in only "
        "one of the two tables is counted and not interpolated. "
        "Setup and hold constraints, delays and transitions are given in ps, and the capacitances of input pins "
        "in fF.",
        "",
        "## Run",
        "",
        *run_table(context["root"], context["command"]),
        "",
        "## Changes",
        "",
        "Medians are taken over the magnitude of the changes, and the largest change is the one of largest "
        "magnitude.",
        "",
        *summary_table(rows),
        "",
        "## Histograms",
        "",
        "The bins of each histogram are evenly spaced at a step of 1, 2, 2.5 or 5 times a power of ten, and they "
        "are chosen from the changes of its kind so that the two outer bins hold at most 5% of the values. A bin "
        "holds the changes from its lower edge up to, but not including, its upper edge.",
    ]
    for kind in KINDS:
        if kind in context["histograms"]:
            lines += ["", *histogram_table(kind, context["histograms"][kind])]
        else:
            lines += ["", f"No {kind} value was compared."]

    lines += ["", "## Largest changes", ""]
    chosen = largest_changes(comparison)
    if chosen:
        lines += [f"These are the {len(chosen)} changes of largest magnitude, the largest first. The related "
                  "slew is the transition of the related pin, and the second index is the data slew of a "
                  "constraint or the load of a delay or transition.", "", *largest_table(chosen)]
    else:
        lines.append("No compared value changed.")

    lines += ["", "## Pin capacitances", ""]
    row = rows.get("capacitance")
    if row is None:
        lines.append("Neither library gives a capacitance of an input pin that the other gives too.")
    else:
        text = f"{row.count} capacitances are compared, and the median change is {row.median:.4f} fF."
        if row.largest.change:
            text += (f" The largest is {row.largest.change:+.4f} fF ({row.largest.cell} {row.largest.pin} "
                     f"{row.largest.table}).")
        lines += [text, "", *capacitance_table(comparison.capacitances)]

    if comparison.only_tables or comparison.only_points:
        lines += ["", "## Not compared"]
    if comparison.only_tables:
        lines += ["", "These tables and capacitances are found in only one of the two libraries.", ""]
        lines += [f"- {label}, only in the {side} library" for label, side in comparison.only_tables]
    if comparison.only_points:
        lines += ["", "These tables have index points that only one of the two libraries holds.", "",
                  "| Table | Points only in the old | Points only in the new |", "| --- | ---: | ---: |"]
        lines += [f"| {label} | {old_only} | {new_only} |" for label, old_only, new_only in comparison.only_points]

    lines += [
        "",
        "## Files",
        "",
        f"Every compared value is listed in `{context['csv']}`, where index_1 is the related slew in ns and "
        "index_2 the data slew in ns or the load in pF. The histograms are drawn in "
        + ", ".join(f"`{path}`" for path in context["plots"]) + ".",
        "",
    ]
    return "\n".join(lines)


def run(old_path, new_path, markdown_path=None, root=ROOT, command=None):
    root = Path(root)
    if command is None:
        words = ["vicorner", "report", "change", "--old", str(old_path), "--new", str(new_path)]
        command = shlex.join(words + (["--markdown", str(markdown_path)] if markdown_path else []))
    old, new = read_library(old_path), read_library(new_path)
    comparison = compare(old, new)
    rows = summaries(comparison)
    histograms = {}
    for kind in KINDS:
        values = [item.change for item in comparison.changes if item.kind == kind]
        if values:
            histograms[kind] = histogram_of(values)

    # files
    folder = root / REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    corner = new.corner
    table_path = folder / f"change_{corner}.csv"
    write_csv(table_path, comparison)
    plots = []
    for kind, histogram in histograms.items():
        path = folder / f"change_{corner}_{kind}.png"
        plot_histogram(path, f"{kind} change", corner, histogram.counts, histogram.edges,
                       "new less old (ps)")
        plots.append(path)
    markdown_path = Path(markdown_path) if markdown_path else folder / f"change_{corner}.md"
    markdown_path.parent.mkdir(parents=True, exist_ok=True)

    context = {
        "corner": corner,
        "old": relative(old.path, root),
        "new": relative(new.path, root),
        "old_name": old.name,
        "new_name": new.name,
        "root": root,
        "command": command,
        "comparison": comparison,
        "summaries": rows,
        "histograms": histograms,
        "csv": relative(table_path, root),
        "plots": [relative(path, root) for path in plots],
    }
    markdown_path.write_text(markdown(context))
    return {
        "corner": corner,
        "comparison": comparison,
        "summaries": rows,
        "histograms": histograms,
        "written": [table_path, *plots, markdown_path],
    }


def summary_lines(result):
    """The printed summary of a run."""
    comparison = result["comparison"]
    lines = [f"library change at {result['corner']}"]
    for kind in (*KINDS, "capacitance"):
        row = result["summaries"].get(kind)
        unit, digits = ("fF", 4) if kind == "capacitance" else ("ps", 2)
        if row is None:
            lines.append(f"  {kind:11s}    0 values")
            continue
        line = (f"  {kind:11s} {row.count:4d} values  median {row.median:.{digits}f} {unit}  "
                f"largest {row.largest.change:+.{digits}f} {unit}")
        if row.largest.change and kind == "capacitance":
            line += f" at {row.largest.cell} {row.largest.pin} {row.largest.table}"
        elif row.largest.change:
            line += f" at {point_label(row.largest)}"
        lines.append(line)
    chosen = largest_changes(comparison)
    if chosen:
        lines.append("  largest changes")
        lines += [f"    {item.change:+9.2f} ps  {point_label(item)}  {item.old:.2f} -> {item.new:.2f}"
                  for item in chosen]
    else:
        lines.append("  no compared value changed")
    lines += [f"  only in the {side} library: {label}" for label, side in comparison.only_tables]
    lines += [f"  index points of {label}: {old_only} only in the old, {new_only} only in the new"
              for label, old_only, new_only in comparison.only_points]
    return lines


def command_change(args, root):
    command = ["vicorner", "report", "change", "--old", str(args.old), "--new", str(args.new)]
    if args.markdown:
        command += ["--markdown", str(args.markdown)]
    result = run(args.old, args.new, args.markdown, root, shlex.join(command))
    print("\n".join(summary_lines(result)))
    for path in result["written"]:
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    return 0
