"""The kit's Liberty header, cell index values and shipped corners."""

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

PERCENTAGES = tuple(name for name in THRESHOLDS if "_pct_" in name)

UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
)

TEMPLATES = ("vio_3_3_1", "constraint_3_0_1", "del_1_7_7")

CORNER_NAME = re.compile(r"^(?P<process>[a-z]{2})_(?P<temp>n?\d+)C_(?P<vdd>\d+v\d+)$")


class KitError(RuntimeError):
    """The kit is missing, or a file of it lacks what the run needs."""


def text(value):
    """A Liberty attribute value as plain text, quotes removed."""
    value = getattr(value, "value", value)
    return str(value).strip().strip('"')


def kit_root():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / pdk
    if not path.is_dir():
        raise KitError(f"no kit at {path}")
    return path


def lib_folder():
    return kit_root() / "libs.ref" / LIBRARY / "lib"


def liberty_path(corner):
    path = lib_folder() / f"{LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"the kit ships no Liberty for corner {corner} ({path.name})")
    return path


def spice_library():
    return kit_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def lef_path(cell):
    return kit_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"


def models_path():
    return kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"


# text slicing: the kit's files are 12 MB, and only the header and a few cells are read

def header_text(source, path="Liberty"):
    """The library group up to its first cell, closed so that it parses alone."""
    start = source.find("library")
    first_cell = re.search(r"^\s*cell\s*\(", source, re.MULTILINE)
    if start < 0 or "{" not in source[start:start + 400]:
        raise KitError(f"{path}: no library group")
    end = first_cell.start() if first_cell else source.rfind("}")
    if end <= start:
        raise KitError(f"{path}: garbled library header")
    return source[:end]


def group_text(source, keyword, name, path="Liberty"):
    """The text of one named group, such as a cell, found by brace matching."""
    match = re.search(rf'^\s*{keyword}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', source, re.MULTILINE)
    if not match:
        raise KitError(f"{path}: no {keyword} {name}")
    depth = 0
    for index in range(match.end() - 1, len(source)):
        char = source[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return source[match.start():index + 1]
    raise KitError(f"{path}: {keyword} {name} is not closed")


QUOTED_OR_COMMENT = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/', re.S)
QUOTE, MASKED = "\x01", "\x02"


def masked(source, path="Liberty"):
    """The source at its own length with comments blanked and quoted text masked, so that their braces do not count."""
    def mask(match):
        found = match.group()
        if found.startswith('"'):
            return QUOTE + MASKED * (len(found) - 2) + QUOTE
        return " " * len(found)

    code = QUOTED_OR_COMMENT.sub(mask, source)
    for mark, what in (('"', "a quoted string"), ("/*", "a comment")):
        place = code.find(mark)
        if place >= 0:
            raise KitError(f"{path}: {what} opened at line {line_of(source, place)} is not closed")
    return code


def line_of(source, place):
    return source.count("\n", 0, place) + 1


def parse(source, path):
    # loaded at the first parse, because every worker imports this module and most never parse a library
    from liberty.parser import parse_liberty

    code = masked(source, path)
    if code.count("{") != code.count("}"):
        raise KitError(f"{path}: braces do not balance ({code.count('{')} open, {code.count('}')} close)")
    try:
        return parse_liberty(source)
    except Exception as exc:
        raise KitError(f"{path}: does not parse: {str(exc).splitlines()[0][:200]}") from exc


def read_head(path, size=200_000):
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read(size)


@dataclass
class Header:
    path: str
    name: str
    units: dict
    thresholds: dict
    templates: dict
    operating: dict
    voltage_map: dict
    nominal: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return self.operating["voltage"]

    @property
    def temperature(self):
        return self.operating["temperature"]

    def slew_fraction(self, edge):
        """The share of swing between the slew thresholds (0.6 for 20% to 80%)."""
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return (upper - lower) / 100.0 / self.thresholds["slew_derate_from_library"]


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no Liberty file {path}")
    head = header_text(read_head(path), path.name)
    library = parse(head + "\n}\n", path.name)
    missing = []

    def attribute(name):
        value = library.get(name)
        if value is None:
            missing.append(name)
        return value

    units = {}
    for name in UNITS:
        value = attribute(name)
        if value is not None:
            if isinstance(value, list):
                units[name] = (float(value[0]), text(value[1]))
            else:
                units[name] = text(value)
    thresholds = {}
    for name in THRESHOLDS:
        value = attribute(name)
        if value is not None:
            try:
                thresholds[name] = float(value)
            except (TypeError, ValueError):
                raise KitError(f"{path.name}: {name} is not a number ({value})")

    templates = {}
    found = {text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    for name in TEMPLATES:
        group = found.get(name)
        if group is None:
            missing.append(f"lu_table_template {name}")
            continue
        variables = []
        for key in ("variable_1", "variable_2", "variable_3"):
            if group.get(key) is not None:
                variables.append(text(group[key]))
        sizes = [len(group.get_array(f"index_{n + 1}")[0]) for n in range(len(variables))]
        templates[name] = {"variables": variables, "sizes": sizes}

    conditions = library.get_groups("operating_conditions")
    operating = {}
    if not conditions:
        missing.append("operating_conditions")
    else:
        group = conditions[0]
        operating["name"] = text(group.args[0])
        for key in ("process", "voltage", "temperature"):
            if group.get(key) is None:
                missing.append(f"operating_conditions {key}")
            else:
                operating[key] = float(group[key])

    voltage_map = {}
    for match in re.finditer(r'voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([-\d.eE+]+)\s*\)', head):
        voltage_map[match.group(1)] = float(match.group(2))
    if not voltage_map:
        missing.append("voltage_map")

    nominal = {}
    for key in ("nom_process", "nom_temperature", "nom_voltage"):
        value = attribute(key)
        if value is not None:
            nominal[key] = float(value)

    if missing:
        raise KitError(f"{path.name}: the header lacks " + ", ".join(missing))
    check_thresholds(thresholds, path.resolve())
    return Header(str(path), text(library.args[0]), units, thresholds, templates,
                  operating, voltage_map, nominal)


def check_thresholds(thresholds, path):
    """Stop on thresholds that no measurement can use."""
    for name in PERCENTAGES:
        value = thresholds[name]
        if not 0 < value < 100:
            raise KitError(f"{path}: {name} is {value}, outside (0, 100)")

    for edge in ("rise", "fall"):
        lower_name = f"slew_lower_threshold_pct_{edge}"
        upper_name = f"slew_upper_threshold_pct_{edge}"
        lower, upper = thresholds[lower_name], thresholds[upper_name]
        if lower >= upper:
            raise KitError(f"{path}: {lower_name} is {lower}, not below {upper_name} ({upper})")
        for kind in ("input", "output"):
            name = f"{kind}_threshold_pct_{edge}"
            value = thresholds[name]
            if not lower <= value <= upper:
                raise KitError(f"{path}: {name} is {value}, outside the slew thresholds "
                               f"[{lower}, {upper}]")

    derate = thresholds["slew_derate_from_library"]
    if not 0 < derate <= 1:
        raise KitError(f"{path}: slew_derate_from_library is {derate}, outside (0, 1]")


@dataclass
class Table:
    template: str
    index_1: list
    index_2: list
    values: list


@dataclass
class KitCell:
    name: str
    area: float
    pins: dict          # pin -> {"direction", "capacitance", ...}
    timing: list        # dicts: pin, related_pin, timing_type, timing_sense, tables
    degrade_pct: list
    path: str = ""

    def tables(self, pin, related_pin, timing_type):
        for arc in self.timing:
            if (arc["pin"], arc["related_pin"], arc["timing_type"]) == (pin, related_pin, timing_type):
                return arc["tables"]
        raise KitError(f"{self.name}: no {timing_type} arc {related_pin} -> {pin}")

    def index(self, pin, related_pin, timing_type, table):
        found = self.tables(pin, related_pin, timing_type).get(table)
        if found is None:
            raise KitError(f"{self.name}: the {timing_type} arc {related_pin} -> {pin} has no {table}")
        return found.index_1, found.index_2


TABLE_NAMES = ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall",
               "rise_transition", "fall_transition")


def read_cell(path, cell):
    """A cell of the kit's Liberty: index values, arcs and the degradation fraction.

    The tables' values are read too, only to be compared against.
    """
    path = Path(path)
    source = path.read_text(encoding="utf-8", errors="replace")
    header = header_text(source[:200_000], path.name)
    body = group_text(source, "cell", cell, path.name)
    library = parse(header + body + "\n}\n", path.name)
    group = library.get_groups("cell")[0]
    pins = {}
    timing = []
    degrade = []
    for pin in group.get_groups("pin"):
        name = text(pin.args[0])
        entry = {"direction": text(pin.get("direction", ""))}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin.get(key) is not None:
                entry[key] = float(pin[key])
        pins[name] = entry
        for arc in pin.get_groups("timing"):
            tables = {}
            for table_name in TABLE_NAMES:
                for table in arc.get_groups(table_name):
                    index_1 = list(table.get_array("index_1")[0])
                    index_2 = list(table.get_array("index_2")[0]) if table.get("index_2") is not None else []
                    values = table.get_array("values").tolist()
                    tables[table_name] = Table(text(table.args[0]), index_1, index_2, values)
            timing_type = text(arc.get("timing_type", "combinational"))
            if arc.get("violation_delay_degrade_pct") is not None:
                degrade.append(float(text(arc["violation_delay_degrade_pct"])))
            timing.append({
                "pin": name,
                "related_pin": text(arc.get("related_pin", "")),
                "timing_type": timing_type,
                "timing_sense": text(arc.get("timing_sense", "")),
                "tables": tables,
            })
    area = group.get("area")
    if area is None:
        raise KitError(f"{path.name}: cell {cell} has no area")
    return KitCell(cell, float(area), pins, timing, degrade, str(path.resolve()))


def degrade_fraction(kit_cell, timing_types=("setup_rising", "hold_rising", "setup_falling", "hold_falling")):
    """The stated fraction f from violation_delay_degrade_pct of the constraint groups."""
    values = {
        float(text(value)) for value in kit_cell.degrade_pct
    }
    for value in sorted(values):
        if not 0 < value < 100:
            raise KitError(f"{kit_cell.path or 'Liberty'}: violation_delay_degrade_pct of cell {kit_cell.name} "
                           f"is {value}, outside (0, 100)")
    if not values:
        raise KitError(f"{kit_cell.name}: no violation_delay_degrade_pct on its constraint groups")
    if len(values) > 1:
        raise KitError(f"{kit_cell.name}: violation_delay_degrade_pct differs between groups: {sorted(values)}")
    return values.pop() / 100.0


def shipped_corners():
    """Every corner the kit ships, from operating_conditions of its Liberty files."""
    corners = []
    folder = lib_folder()
    for path in sorted(folder.glob(f"{LIBRARY}__*.lib")):
        name = path.stem[len(LIBRARY) + 2:]
        if not CORNER_NAME.match(name):
            continue
        library = parse(header_text(read_head(path), path.name) + "\n}\n", path.name)
        groups = library.get_groups("operating_conditions")
        if not groups:
            raise KitError(f"{path.name}: no operating_conditions")
        group = groups[0]
        process = name.split("_")[0]
        corners.append({
            "name": text(group.args[0]),
            "file": path.name,
            "process": process,
            "vdd": float(group["voltage"]),
            "temp": float(group["temperature"]),
        })
    if not corners:
        raise KitError(f"no Liberty corners in {folder}")
    return corners


def cell_area(cell):
    """Area from the kit's LEF SIZE, in square microns."""
    path = lef_path(cell)
    source = path.read_text(errors="replace")
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", source,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{path.name}: no MACRO {cell}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{path.name}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def command_kit(args, root):
    header = read_header(liberty_path(args.corner.name))
    corners = shipped_corners()
    data = {
        "liberty": header.path,
        "units": header.units,
        "thresholds": header.thresholds,
        "templates": header.templates,
        "operating_conditions": header.operating,
        "voltage_map": header.voltage_map,
        "shipped_corners": corners,
    }
    out = root / "build" / "kit.json"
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
    print(f"wrote {out.relative_to(root)}")
    return 0
