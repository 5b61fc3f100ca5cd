"""Reading a written Liberty: where it lies, its tables and its cell groups."""

import re
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent

# the captured value decides the table of each constraint group
PAIRING = {
    ("setup", 1): "rise_constraint",
    ("setup", 0): "fall_constraint",
    ("hold", 1): "fall_constraint",
    ("hold", 0): "rise_constraint",
}
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class LibertyError(RuntimeError):
    pass


def library_name(corner):
    return f"vicorner__{corner}"


def output_path(corner, root=ROOT, view="extracted"):
    # the plain view is kept apart, because signoff reads every Liberty under build/lib/CORNER
    folder = "lib" if view == "extracted" else f"lib-{view}"
    return Path(root) / "build" / folder / corner / f"{library_name(corner)}.lib"


def read_tables(path, timing_types=CONSTRAINT_TYPES, table_names=CONSTRAINT_TABLES):
    """Tables of a written Liberty by (cell, pin, related pin, timing type, table).

    None for timing_types or table_names takes every one.
    """
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty {path} (run 'vicorner liberty' first)")
    try:
        library = kit.parse(path.read_text(), path.name)
    except kit.KitError as exc:
        raise LibertyError(str(exc)) from exc
    unit = kit.text(library.get("time_unit", ""))
    if unit != "1ns":
        raise LibertyError(f"{path.name}: time_unit is '{unit}', not 1ns")

    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = kit.text(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = kit.text(pin.args[0])
            for timing in pin.get_groups("timing"):
                timing_type = kit.text(timing.get("timing_type", "combinational"))
                if timing_types is not None and timing_type not in timing_types:
                    continue
                related = kit.text(timing.get("related_pin", ""))
                for table in timing.groups:
                    table_name = table.group_name
                    if table_names is not None and table_name not in table_names:
                        continue
                    key = (cell_name, pin_name, related, timing_type, table_name)
                    if key in tables:
                        raise LibertyError(f"{path.name}: {'/'.join(key)} is given twice")
                    try:
                        index_1 = [float(value) for value in table.get_array("index_1")[0]]
                        index_2 = [float(value) for value in table.get_array("index_2")[0]]
                        values = table.get_array("values").tolist()
                    except Exception as exc:
                        raise LibertyError(f"{path.name}: {'/'.join(key)} cannot be read ({exc})") from exc
                    tables[key] = kit.Table(kit.text(table.args[0]), index_1, index_2, values)
    return tables


# cell groups of a library's text

CELL_HEAD = re.compile(rf"\bcell\s*\(\s*({kit.QUOTE}{kit.MASKED}*{kit.QUOTE}|[\w.]+)\s*\)\s*\{{")


def cell_groups(text, name):
    """{cell: (start, end)} of the cell groups directly inside the library, in the order of the text."""
    try:
        masked = kit.masked(text, name)
    except kit.KitError as exc:
        raise LibertyError(str(exc)) from exc
    depth, closing, opened = {}, {}, []
    for match in re.finditer(r"[{}]", masked):
        if match.group() == "{":
            depth[match.start()] = len(opened)
            opened.append(match.start())
        elif opened:
            closing[opened.pop()] = match.start()
        else:
            raise LibertyError(f"{name}: the brace at line {kit.line_of(text, match.start())} closes no group")
    if opened:
        raise LibertyError(f"{name}: the group opened at line {kit.line_of(text, opened[-1])} is not closed")

    groups = {}
    for match in CELL_HEAD.finditer(masked):
        brace = match.end() - 1
        if depth[brace] != 1:
            continue
        cell = text[match.start(1):match.end(1)].strip('"')
        if cell in groups:
            raise LibertyError(f"{name}: cell {cell} is given twice")
        groups[cell] = (match.start(), closing[brace] + 1)
    return groups


def parse_text(text, name):
    try:
        return kit.parse(text, name)
    except kit.KitError as exc:
        raise LibertyError(str(exc)) from exc


def header_of(text, groups, name):
    """The library group with its cells cut out, parsed."""
    kept, last = [], 0
    for start, end in groups.values():
        kept.append(text[last:start])
        last = end
    kept.append(text[last:])
    return parse_text("".join(kept), name)
