"""Comparison of the built Liberty with the kit's, as CSV, histograms and Markdown."""

import csv
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from statistics import median

from .. import kit, libread
from ..corners import LIMITS, CornerError, read_limits
from ..libread import CONSTRAINT_TABLES, CONSTRAINT_TYPES, output_path
from ..reporting import ReportError, git_state, histogram_of, plot_histogram, run_table

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = Path("build") / "signoff" / "vicorner"
REPORTS = Path("build") / "reports"

KINDS = ("delay", "slew", "constraint")
TABLE_KINDS = {
    "cell_rise": "delay",
    "cell_fall": "delay",
    "rise_transition": "slew",
    "fall_transition": "slew",
    "rise_constraint": "constraint",
    "fall_constraint": "constraint",
}
# constraints cross zero, so their errors are binned in ps and not in percent of a kit value near zero
UNITS = {"delay": "%", "slew": "%", "constraint": "ps"}
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


@dataclass
class Entry:
    kind: str
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def error_ps(self):
        return self.own_ps - self.kit_ps

    @property
    def error_pct(self):
        return percent(self.own_ps, self.kit_ps)

    @property
    def error(self):
        """Error in the unit its kind is binned in."""
        return self.error_ps if UNITS[self.kind] == "ps" else self.error_pct

    @property
    def label(self):
        return f"{self.arc} {self.timing_type} {self.table} ({self.index})"


def percent(own, reference):
    difference = own - reference
    if reference == 0:
        # a zero kit entry has no relative error, so it is sent to the under or over bin
        return 0.0 if difference == 0 else math.copysign(math.inf, difference)
    return difference / abs(reference) * 100.0


def median_error(values):
    """Median of |error|."""
    values = [abs(value) for value in values]
    if not values:
        raise ReportError("no entries to take a median of")
    return median(values)


def worst(entries):
    return max(entries, key=lambda entry: abs(entry.error))


def kind_histograms(entries, kinds=KINDS):
    """Histogram of each kind that has entries, on edges chosen from its own errors."""
    histograms = {}
    for kind in kinds:
        errors = [entry.error for entry in entries if entry.kind == kind]
        if errors:
            histograms[kind] = histogram_of(errors)
    return histograms


def cell_histograms(entries, kinds=KINDS):
    """Histograms by cell and kind, leaving out a kind the cell has no entries of."""
    return {cell: kind_histograms([entry for entry in entries if entry.cell == cell], kinds)
            for cell in sorted({entry.cell for entry in entries})}


def histogram_table(kind, histogram):
    lines = [f"| {kind.capitalize()} error ({UNITS[kind]}) | Entries |", "| --- | ---: |"]
    lines += [f"| {label} | {count} |" for label, count in zip(histogram.labels, histogram.counts)]
    lines.append(f"| total | {histogram.total} |")
    return lines


def histogram_lines(histograms, kinds):
    lines = []
    for kind in kinds:
        if kind in histograms:
            lines += ["", *histogram_table(kind, histograms[kind])]
    return lines


def plot_kind(path, kind, corner, histogram, cell=None):
    plot_histogram(path, kind, corner, histogram.counts, histogram.edges,
                   f"error against the kit ({UNITS[kind]})", cell)


def short_name(cell):
    return cell.partition("__")[2] or cell


# signoff's comparison

def read_reference(path):
    """Delay and slew entries of signoff's reference CSV, and its constraint rows."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no reference comparison {path} (run 'signoff run signoff/vicorner.toml' first)")
    entries = []
    constraint_rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in REFERENCE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: the header lacks {', '.join(missing)}")
        for row in reader:
            line = reader.line_num
            if None in row or any(row[name] is None for name in REFERENCE_COLUMNS):
                raise ReportError(f"{path}:{line}: the row does not have {len(reader.fieldnames)} fields")
            kind = TABLE_KINDS.get(row["table"])
            if kind is None:
                raise ReportError(f"{path}:{line}: unknown table '{row['table']}'")
            if not row["cell"] or not row["arc"] or not row["timing_type"]:
                raise ReportError(f"{path}:{line}: cell, arc or timing_type is empty")
            if not re.fullmatch(r"\d+ \d+", row["index"]):
                raise ReportError(f"{path}:{line}: index '{row['index']}' is not two integers")
            try:
                own, reference = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{path}:{line}: own_ps or kit_ps is not a number") from None
            if not (math.isfinite(own) and math.isfinite(reference)):
                raise ReportError(f"{path}:{line}: own_ps or kit_ps is not finite")
            entry = Entry(kind, row["cell"], row["arc"], row["timing_type"], row["table"], row["index"],
                          own, reference)
            if kind == "constraint":
                constraint_rows.append(entry)
            else:
                entries.append(entry)
    if not entries:
        raise ReportError(f"{path}: no delay or slew rows")
    return entries, constraint_rows


@dataclass
class Crosscheck:
    cell: str
    kind: str
    name: str
    table_ps: float
    ngspice_ps: list

    @property
    def nearest_ps(self):
        # signoff can give a range, and the error is taken against the nearer end
        return min(self.ngspice_ps, key=lambda value: abs(self.table_ps - value))

    @property
    def error_pct(self):
        return percent(self.table_ps, self.nearest_ps)


def read_signoff(path, corner):
    """Verdict, kit figures of the corner and the table against ngspice items of report.json."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no signoff report {path} (run 'signoff run signoff/vicorner.toml' first)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ReportError(f"{path}: not JSON ({exc})") from exc

    prefix = f"kit_median_error_{corner}_"
    figures = {}
    for name, value in (data.get("figures") or {}).items():
        if name.startswith(prefix):
            if not isinstance(value, (int, float)):
                raise ReportError(f"{path}: figure {name} is not a number")
            figures[name] = float(value)
    if not figures:
        raise ReportError(f"{path}: no {prefix}* figure")

    arcs = (data.get("checks") or {}).get("arcs")
    if not arcs or "items" not in arcs:
        raise ReportError(f"{path}: no checks.arcs.items")
    crosschecks = []
    for item in arcs["items"]:
        if "table_ps" not in item:
            continue
        parts = item["name"].split("/")
        if len(parts) < 3 or parts[1] != corner:
            continue
        values = item.get("ngspice_ps")
        if not isinstance(values, list) or not values:
            raise ReportError(f"{path}: {item['name']} has table_ps but no ngspice_ps")
        try:
            crosschecks.append(Crosscheck(parts[0], parts[2], item["name"], float(item["table_ps"]),
                                          [float(value) for value in values]))
        except (TypeError, ValueError):
            raise ReportError(f"{path}: {item['name']} holds a value that is not a number") from None
    if not crosschecks:
        raise ReportError(f"{path}: checks.arcs has no item with table_ps at {corner}")
    return data.get("verdict", "unknown"), figures, crosschecks


# own constraint comparison

def kit_constraints(kit_cell, timing_types=CONSTRAINT_TYPES, table_names=CONSTRAINT_TABLES):
    tables = {}
    for arc in kit_cell.timing:
        if arc["timing_type"] not in timing_types:
            continue
        for table_name, table in arc["tables"].items():
            if table_name not in table_names:
                continue
            key = (kit_cell.name, arc["pin"], arc["related_pin"], arc["timing_type"], table_name)
            if key in tables:
                raise ReportError(f"the kit gives {'/'.join(key)} twice, so it cannot be matched")
            tables[key] = table
    return tables


def positions(own, reference):
    """Where each reference index value stands in our index, or None if one is missing."""
    found = []
    for value in reference:
        matches = [position for position, candidate in enumerate(own)
                   if math.isclose(candidate, value, rel_tol=1e-6, abs_tol=1e-12)]
        if not matches:
            return None
        found.append(matches[0])
    return found


def check_shape(table, label):
    rows = len(table.index_1)
    columns = len(table.index_2)
    if len(table.values) != rows or any(len(row) != columns for row in table.values):
        raise ReportError(f"{label}: values are not {rows} x {columns}")


def compare_constraints(own_path, read_kit_cell, timing_types=CONSTRAINT_TYPES, table_names=CONSTRAINT_TABLES):
    """Entries of every matched table and the keys found on one side only."""
    try:
        own = libread.read_tables(own_path, timing_types, table_names)
    except libread.LibertyError as exc:
        raise ReportError(str(exc)) from exc
    if not own:
        raise ReportError(f"{Path(own_path).name}: no tables of {', '.join(timing_types)}")
    reference = {}
    for cell in sorted({key[0] for key in own}):
        reference.update(kit_constraints(read_kit_cell(cell), timing_types, table_names))

    entries = []
    for key, table in own.items():
        kit_table = reference.get(key)
        if kit_table is None:
            continue
        cell, pin, related, timing_type, table_name = key
        label = "/".join(key)
        # a refined grid keeps every index value of the kit's, so entries are compared at the kit's points,
        # each labelled by its place in our table as signoff's reference rows are
        rows = positions(table.index_1, kit_table.index_1)
        columns = positions(table.index_2, kit_table.index_2)
        if rows is None or columns is None:
            raise ReportError(f"{label}: the kit's index values are not all in ours "
                              f"(own {table.index_1} x {table.index_2}, "
                              f"kit {kit_table.index_1} x {kit_table.index_2})")
        check_shape(table, f"{label} (own)")
        check_shape(kit_table, f"{label} (kit)")
        for row, own_row in enumerate(rows):
            for column, own_column in enumerate(columns):
                entries.append(Entry(TABLE_KINDS[table_name], cell, f"{related}-{pin}", timing_type, table_name,
                                     f"{own_row} {own_column}", float(table.values[own_row][own_column]) * 1000.0,
                                     float(kit_table.values[row][column]) * 1000.0))
    unmatched = sorted(["/".join(key) + " (own only)" for key in own if key not in reference]
                       + ["/".join(key) + " (kit only)" for key in reference if key not in own])
    if not entries:
        raise ReportError("no table of our Liberty matches one of the kit's")
    return entries, unmatched


def check_reference_is_current(constraint_rows, entries, csv_path):
    """Signoff's constraint rows must hold the values of the Liberty compared here."""
    own = {(entry.cell, entry.arc, entry.timing_type, entry.table, entry.index): entry.own_ps
           for entry in entries}
    for row in constraint_rows:
        value = own.get((row.cell, row.arc, row.timing_type, row.table, row.index))
        # the csv keeps three decimals in ps
        if value is not None and abs(value - row.own_ps) > 1e-3:
            raise ReportError(f"{csv_path}: {row.cell} {row.label} is {row.own_ps} ps but the Liberty gives "
                              f"{value:.3f} ps. Signoff was run on another build and must be run again.")


@dataclass
class Summary:
    kind: str
    cell: str
    count: int
    median_pct: float
    worst_pct: float
    worst_ps: float
    worst_label: str
    median_ps: float = None


def summarise(kind, cell, entries):
    entry = worst(entries)
    return Summary(kind, cell, len(entries), median_error([item.error_pct for item in entries]),
                   entry.error_pct, entry.error_ps, entry.label, median_error([item.error_ps for item in entries]))


def summary_lines(rows):
    lines = ["| Kind | Cell | Entries | Median error (%) | Median error (ps) | Worst error (%) | Worst error (ps) "
             "| Worst entry |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | --- |"]
    for row in rows:
        lines.append(f"| {row.kind} | {row.cell} | {row.count} | {row.median_pct:.2f} | {row.median_ps:.2f} "
                     f"| {pct(row.worst_pct)} | {row.worst_ps:+.2f} | {row.worst_label} |")
    return lines


def summaries(entries, kinds=KINDS):
    rows = []
    for kind in kinds:
        chosen = [entry for entry in entries if entry.kind == kind]
        if not chosen:
            raise ReportError(f"no {kind} entries were compared")
        rows.append(summarise(kind, "all", chosen))
        for cell in sorted({entry.cell for entry in chosen}):
            rows.append(summarise(kind, cell, [entry for entry in chosen if entry.cell == cell]))
    return rows


def write_csv(path, entries):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("kind", "cell", "arc", "timing_type", "table", "index",
                         "own_ps", "kit_ps", "error_ps", "error_pct"))
        for entry in entries:
            writer.writerow((entry.kind, entry.cell, entry.arc, entry.timing_type, entry.table, entry.index,
                             f"{entry.own_ps:.4f}", f"{entry.kit_ps:.4f}", f"{entry.error_ps:.4f}",
                             f"{entry.error_pct:.4f}"))


def pct(value):
    return f"{value:+.2f}" if math.isfinite(value) else ("+inf" if value > 0 else "-inf")


HISTOGRAM_TEXT = (
    "The bins of each histogram are evenly spaced at a step of 1, 2, 2.5 or 5 times a power of ten, 8 to 16 "
    "of them, and they are chosen from its own errors so that the two outer bins hold at most 5% of the "
    "entries. Every entry is counted in exactly one bin, which holds the errors from its lower edge up to, "
    "but not including, its upper edge."
)


def markdown(context):
    corner = context["corner"]
    lines = [
        f"# Kit comparison at {corner}",
        "",
        f"The Liberty of corner {corner} (`{context['liberty']}`) is compared with the kit's "
        f"`{context['kit_liberty']}`. "
        "Delays and slews are taken from signoff's own comparison of the two, and the setup and hold "
        "constraints are compared here, table by table, on the kit's index values. "
        "The error of an entry is its own value less the kit's, in ps and in percent of the kit's "
        "magnitude.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "| --- | --- |",
        f"| Date (UTC) | {context['date']} |",
        f"| Commit | {context['commit']} |",
        f"| Command | `{context['command']}` |",
        f"| Signoff verdict | {context['verdict']} |",
        "",
        "## Errors against the kit",
        "",
        "Medians are taken over the magnitude of the errors, in percent as signoff takes them and in ps. "
        "The worst delay or slew is the one with the largest percent error, and the worst constraint the one "
        "with the largest error in ps.",
        "",
        *summary_lines(context["summaries"]),
    ]

    lines += [
        "",
        "Signoff gives these figures for the corner, and the same medians from this report are placed "
        "beside them.",
        "",
        "| Figure | Signoff (%) | This report (%) |",
        "| --- | ---: | ---: |",
    ]
    for name, value in sorted(context["figures"].items()):
        own = context["own_figures"].get(name)
        lines.append(f"| {name} | {value:.3f} | {'' if own is None else f'{own:.3f}'} |")

    lines += [
        "",
        "## Histograms",
        "",
        "Delays and slews are binned in percent of the kit's value, and setup and hold constraints in ps. "
        + HISTOGRAM_TEXT,
        *histogram_lines(context["histograms"], KINDS),
        "",
        "## Histograms by cell",
        "",
        "The bins of each cell's histograms are chosen from that cell's errors alone.",
    ]
    for cell, histograms in context["cell_histograms"].items():
        lines += ["", f"### {cell}"]
        empty = [kind for kind in KINDS if kind not in histograms]
        if empty:
            lines += ["", f"No {' or '.join(empty)} entries of this cell were compared."]
        lines += histogram_lines(histograms, KINDS)
        plots = ", ".join(f"`{path}`" for path in context["cell_plots"][cell])
        lines += ["", f"The histograms are drawn in {plots}."]

    lines += [
        "",
        "## Tables against ngspice",
        "",
        "Signoff simulates a few points of every delay and slew table again in ngspice. "
        "The error is the table's value less the ngspice value, in percent of the ngspice value. "
        "Where signoff gives two ngspice values, the nearer one is used.",
        "",
        "| Kind | Cell | Points | Median error (%) | Worst error (%) | Worst point |",
        "| --- | --- | ---: | ---: | ---: | --- |",
    ]
    for row in context["crosschecks"]:
        lines.append(f"| {row.kind} | {row.cell} | {row.count} | {row.median_pct:.2f} | {pct(row.worst_pct)} "
                     f"| {row.worst_label} |")

    if context["unmatched"]:
        lines += [
            "",
            "## Not compared",
            "",
            "These constraint tables are found in only one of the two libraries.",
            "",
        ]
        lines += [f"- {name}" for name in context["unmatched"]]

    lines += [
        "",
        "## Files",
        "",
        f"Every compared entry is listed in `{context['csv']}`, and the histograms are drawn in "
        + ", ".join(f"`{path}`" for path in context["plots"]) + ".",
        "",
    ]
    return "\n".join(lines)


def crosscheck_summaries(crosschecks):
    rows = []
    for kind in sorted({item.kind for item in crosschecks}):
        for cell in sorted({item.cell for item in crosschecks}):
            chosen = [item for item in crosschecks if item.kind == kind and item.cell == cell]
            if not chosen:
                continue
            entry = max(chosen, key=lambda item: abs(item.error_pct))
            label = "/".join(entry.name.split("/")[3:])
            rows.append(Summary(kind, cell, len(chosen), median_error([item.error_pct for item in chosen]),
                                entry.error_pct, entry.table_ps - entry.nearest_ps, label))
    return rows


def relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def run(corner, markdown_path=None, root=ROOT, read_kit_cell=None, command=None, liberty_path=None):
    root = Path(root)
    csv_path = root / SIGNOFF / "models" / f"reference.{corner}.csv"
    json_path = root / SIGNOFF / "report.json"
    # a corner that CI does not rebuild is judged on its committed library
    liberty = Path(liberty_path) if liberty_path else output_path(corner.name, root)

    # inputs
    delay_entries, constraint_rows = read_reference(csv_path)
    verdict, figures, crosschecks = read_signoff(json_path, corner.name)
    if not liberty.is_file():
        raise ReportError(f"no Liberty {liberty} (run 'vicorner liberty --corner {corner}' first)")
    if read_kit_cell is None:
        kit_liberty = kit.liberty_path(corner.name)
        unit = kit.read_header(kit_liberty).units["time_unit"]
        if unit != "1ns":
            raise ReportError(f"{kit_liberty.name}: time_unit is '{unit}', not 1ns")
        kit_name = kit_liberty.name

        def read_kit_cell(cell):
            return kit.read_cell(kit_liberty, cell)
    else:
        kit_name = f"{kit.LIBRARY}__{corner}.lib"

    constraint_entries, unmatched = compare_constraints(liberty, read_kit_cell)
    check_reference_is_current(constraint_rows, constraint_entries, csv_path)
    entries = delay_entries + constraint_entries

    # figures
    rows = summaries(entries)
    overall = {row.kind: row for row in rows if row.cell == "all"}
    own_figures = {}
    for name in figures:
        if name.endswith("_constraints_pct"):
            own_figures[name] = overall["constraint"].median_pct
        else:
            own_figures[name] = median_error([entry.error_pct for entry in delay_entries])
    histograms = kind_histograms(entries)
    by_cell = cell_histograms(entries)

    # files
    folder = root / REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / f"kit_comparison_{corner}.csv"
    write_csv(table_path, entries)
    plots = []
    for kind in KINDS:
        path = folder / f"kit_comparison_{corner}_{kind}.png"
        plot_kind(path, kind, corner, histograms[kind])
        plots.append(path)
    cell_plots = {}
    for cell, chosen in by_cell.items():
        cell_plots[cell] = []
        for kind, histogram in chosen.items():
            path = folder / f"kit_comparison_{corner}_{short_name(cell)}_{kind}.png"
            plot_kind(path, kind, corner, histogram, cell)
            cell_plots[cell].append(path)
    markdown_path = Path(markdown_path) if markdown_path else folder / f"kit_comparison_{corner}.md"
    markdown_path.parent.mkdir(parents=True, exist_ok=True)

    context = {
        "corner": corner,
        "liberty": relative(liberty, root),
        "kit_liberty": kit_name,
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"),
        "commit": git_state(root),
        "command": command or shlex.join(["vicorner", "report", "kit", "--corner", corner.name]),
        "verdict": verdict,
        "summaries": rows,
        "figures": figures,
        "own_figures": own_figures,
        "histograms": histograms,
        "cell_histograms": by_cell,
        "cell_plots": {cell: [relative(path, root) for path in paths] for cell, paths in cell_plots.items()},
        "crosschecks": crosscheck_summaries(crosschecks),
        "unmatched": unmatched,
        "csv": relative(table_path, root),
        "plots": [relative(path, root) for path in plots],
    }
    markdown_path.write_text(markdown(context))
    return {
        "summaries": rows,
        "figures": figures,
        "own_figures": own_figures,
        "unmatched": unmatched,
        "histograms": histograms,
        "cell_histograms": by_cell,
        "written": [table_path, *plots, *(path for paths in cell_plots.values() for path in paths), markdown_path],
    }


# plain view

DELAY_TYPES = ("rising_edge", "falling_edge", "combinational", "clear")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PLAIN_LIMIT = "reference_plain_pct"


def plain_limit(root):
    """The plain view's median bar in percent, from the locked limits."""
    path = Path(root) / LIMITS
    try:
        value = read_limits(root, f"[limits] {PLAIN_LIMIT}")["limits"][PLAIN_LIMIT]
    except CornerError as exc:
        raise ReportError(str(exc)) from exc
    except (KeyError, TypeError) as exc:
        raise ReportError(f"cannot read [limits] {PLAIN_LIMIT} of {path}: no {exc}") from exc
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise ReportError(f"{path}: [limits] {PLAIN_LIMIT} is {value!r}, not a positive percentage")
    return float(value)


def plain_verdict(what, row, limit):
    if row.median_pct <= limit:
        return f"The {what} lie {row.median_pct:.2f}% from the kit at the median, within the {limit:g}%."
    return (f"The {what} lie {row.median_pct:.2f}% from the kit at the median, past the {limit:g}%, "
            "so they miss it.")


def run_plain(corner, markdown_path=None, root=ROOT, read_kit_cell=None, command=None):
    """Delays, slews and constraints of the plain-view Liberty against the kit's, by the project's own comparison."""
    root = Path(root)
    liberty = output_path(corner.name, root, "plain")
    limit = plain_limit(root)
    if read_kit_cell is None:
        kit_liberty = kit.liberty_path(corner.name)

        def read_kit_cell(cell):
            return kit.read_cell(kit_liberty, cell)

    delays, unmatched = compare_constraints(liberty, read_kit_cell, DELAY_TYPES, DELAY_TABLES)
    constraints, unmatched_constraints = compare_constraints(liberty, read_kit_cell)
    entries = delays + constraints
    unmatched = sorted(unmatched + unmatched_constraints)
    rows = summaries(entries)
    both = [summarise("delay and slew", "all", delays)]
    both += [summarise("delay and slew", cell, [entry for entry in delays if entry.cell == cell])
             for cell in sorted({entry.cell for entry in delays})]
    overall = {row.kind: row for row in rows if row.cell == "all"}
    histograms = kind_histograms(entries)

    folder = root / REPORTS
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / f"plain_view_{corner}.csv"
    write_csv(table_path, entries)
    plots = []
    for kind in KINDS:
        path = folder / f"plain_view_{corner}_{kind}.png"
        plot_kind(path, kind, corner, histograms[kind])
        plots.append(path)

    lines = [
        f"# Plain view against the kit at {corner}",
        "",
        f"The Liberty built from the kit's plain netlists (`{relative(liberty, root)}`) is compared, "
        "table by table on the kit's index values, with the kit's delays, slews and constraints, "
        "as the kit comparison compares the written library. "
        "The plain netlists carry no source or drain areas, so their diffusion capacitance is missing. "
        f"The plain view is held to {limit:g}% from the kit's tables at the median "
        f"(`{PLAIN_LIMIT}` of the locked limits). "
        "The written library is characterised on the extracted layout instead, so these figures gate nothing.",
        "",
        *run_table(root, command or shlex.join(["vicorner", "report", "plain", "--corner", corner.name])),
        "",
        plain_verdict("delays and slews", both[0], limit),
        plain_verdict("setups and holds", overall["constraint"], limit),
        "",
        *summary_lines(rows + both),
        "",
        "Delays and slews are binned in percent of the kit's value, constraints in ps. " + HISTOGRAM_TEXT,
        *histogram_lines(histograms, KINDS),
        "",
    ]
    if unmatched:
        lines += ["These tables are found in only one of the two libraries, so they are not compared:", "",
                  *(f"- {name}" for name in unmatched), ""]
    markdown_path = Path(markdown_path) if markdown_path else folder / f"plain_view_{corner}.md"
    markdown_path.parent.mkdir(parents=True, exist_ok=True)
    markdown_path.write_text("\n".join(lines))
    return {"summaries": rows, "overall": both, "unmatched": unmatched, "histograms": histograms,
            "limit": limit, "written": [table_path, *plots, markdown_path]}


def command_report(args, root):
    command = ["vicorner", "report", args.report, "--corner", args.corner.name]
    if getattr(args, "liberty", None):
        command += ["--liberty", str(args.liberty)]
    if args.markdown:
        command += ["--markdown", str(args.markdown)]
    try:
        if args.report == "kit":
            result = run(args.corner, args.markdown, root, command=shlex.join(command), liberty_path=args.liberty)
        else:
            result = run_plain(args.corner, args.markdown, root, command=shlex.join(command))
    except (ReportError, kit.KitError) as exc:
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
        print(f"wrote {path.relative_to(root) if path.is_relative_to(root) else path}")
    return 0
