"""Index values of every table: the committed sample's where it exists, else the kit's."""

import json
import math
from pathlib import Path

from . import kit, libread
from .libread import CONSTRAINT_TABLES, CONSTRAINT_TYPES

ROOT = Path(__file__).resolve().parent.parent
GRID_TABLES = (*CONSTRAINT_TABLES, "cell_rise", "rise_transition", "cell_fall", "fall_transition")


class GridError(RuntimeError):
    pass


def sample_path(corner, root=ROOT):
    return Path(root) / "liberty" / f"vicorner__{corner}.lib"


def constraint_type(arc, kind):
    return arc.setup_type if kind == "setup" else arc.hold_type


class Grids:
    """Index values per table of one corner's library.

    Constraint grids are keyed (cell, pin, related_pin, timing_type) and
    delay grids (cell, pin, related_pin, timing_type); each holds index_1 and
    index_2 lists.
    """

    def __init__(self, corner, cells, root=ROOT, source=None, override=None):
        self.corner = corner
        self.source = source or "kit"
        self.override = dict(override or {})
        self.kit_path = corner.kit_liberty()
        self.kit_cells = {cell.name: kit.read_cell(self.kit_path, cell.name) for cell in cells}
        self.sample = None
        path = sample_path(corner.name, root)
        if source is None and path.is_file():
            self.sample = libread.read_tables(path, None, None)
            self.source = str(path.relative_to(root))

    def load_pf(self, cell):
        """The cell's smallest load index in the kit's delay template."""
        loads = []
        for arc in self.kit_cells[cell.name].timing:
            table = arc["tables"].get("cell_rise")
            if table is not None and table.index_2:
                loads.extend(table.index_2)
        if not loads:
            raise kit.KitError(f"{cell.name}: the kit has no delay table to take a load from")
        return float(min(loads))

    def _sample_table(self, cell, pin, related, timing_type, table_name, with_values=False):
        if self.sample is None:
            return None
        table = self.sample.get((cell, pin, related, timing_type, table_name))
        if table is None:
            return None
        if with_values:
            return table.index_1, table.index_2, table.values
        return table.index_1, table.index_2

    def index(self, cell, pin, related, timing_type, table_name):
        chosen = self.override.get((cell.name, pin, related, timing_type, table_name))
        if chosen is not None:
            return list(chosen[0]), list(chosen[1])
        found = self._sample_table(cell.name, pin, related, timing_type, table_name)
        if found is not None:
            return found
        index_1, index_2 = self.kit_cells[cell.name].index(pin, related, timing_type, table_name)
        return [float(x) for x in index_1], [float(x) for x in index_2]

    def constraint(self, cell, arc, kind, level):
        """(clock slews, data slews) for one constraint table."""
        table_name = table_for(kind, level)
        return self.index(cell, arc.pin, arc.related_pin, constraint_type(arc, kind), table_name)

    def sample_values(self, cell, arc, kind, level):
        """{(clock slew, data slew): ns} of the committed sample's table, empty where it has none."""
        found = self._sample_table(cell.name, arc.pin, arc.related_pin, constraint_type(arc, kind),
                                   table_for(kind, level), with_values=True)
        if found is None:
            return {}
        index_1, index_2, rows = found
        return {(round(clock, 7), round(data, 7)): float(value)
                for clock, row in zip(index_1, rows) for data, value in zip(index_2, row)}

    def delay(self, cell, arc):
        """(input slews, loads) for one delay arc; all its tables share them."""
        return self.index(cell, arc.pin, arc.related_pin, arc.timing_type, delay_tables(arc)[0])


def table_for(kind, level):
    """The Liberty table of a captured value: rise_constraint is the data pin rising."""
    if kind not in ("setup", "hold") or level not in (0, 1):
        raise ValueError(f"no constraint table for {kind!r} at level {level!r}")
    if kind == "setup":
        return "rise_constraint" if level == 1 else "fall_constraint"
    return "fall_constraint" if level == 1 else "rise_constraint"


def delay_tables(arc):
    """The Liberty tables of a delay arc: a clear only pulls the output down."""
    if arc.timing_type == "clear":
        return ("cell_fall", "fall_transition")
    return ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


# grid files

def read_override(path):
    """Index values by (cell, pin, related pin, timing type, table) from a grid file, checked whole.

    Every entry is checked here, before a worker starts, because a bad index
    value would otherwise stop the run only inside a worker.
    """
    path = Path(path)
    if not path.is_file():
        raise GridError(f"no grid file {path}")
    try:
        data = json.loads(path.read_bytes().decode())
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise GridError(f"{path}: not a grid file ({exc})") from exc
    if not isinstance(data, dict) or not isinstance(data.get("grids"), dict):
        raise GridError(f"{path}: grids must be an object of table: [index_1, index_2]")
    override = {}
    for text, value in data["grids"].items():
        key = tuple(text.split("/"))
        if len(key) != 5 or not all(part.strip() == part and part for part in key):
            raise GridError(f"{path}: {text!r} is not cell/pin/related_pin/timing_type/table")
        if key[4] not in GRID_TABLES:
            raise GridError(f"{path}: {text}: {key[4]!r} is none of {', '.join(GRID_TABLES)}")
        if key[4] in CONSTRAINT_TABLES and key[3] not in CONSTRAINT_TYPES:
            raise GridError(f"{path}: {text}: {key[3]!r} is no constraint timing type")
        if not isinstance(value, list) or len(value) != 2:
            raise GridError(f"{path}: {text} must be [index_1, index_2]")
        for axis, values in zip(("index_1", "index_2"), value):
            if not isinstance(values, list) or not values:
                raise GridError(f"{path}: {text} {axis} must be a list of index values")
            for entry in values:
                if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry) \
                        or entry <= 0:
                    raise GridError(f"{path}: {text} {axis} holds {entry!r}, not a finite positive number")
            if any(high <= low for low, high in zip(values, values[1:])):
                raise GridError(f"{path}: {text} {axis} does not increase: {values}")
        override[key] = tuple([float(entry) for entry in values] for values in value)
    return override


def grid_text(corner, grids, note):
    """A grid file, one table a line: the form read_override reads."""
    rows = [f'  {json.dumps("/".join(key))}: {json.dumps([list(index_1), list(index_2)])}'
            for key, (index_1, index_2) in sorted(grids.items())]
    return "\n".join(["{", f' "corner": {json.dumps(corner)},', f' "note": {json.dumps(note)},', ' "grids": {',
                      ",\n".join(rows), " }", "}", ""])
