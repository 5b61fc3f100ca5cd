"""Index values of every table: the committed sample's where it exists, else the kit's."""

from pathlib import Path

from . import kit, libread

ROOT = Path(__file__).resolve().parent.parent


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
