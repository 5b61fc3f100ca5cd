"""Process points: a standard normal for every mismatch term of a cell, set on a loaded session or written as a corner file."""

import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cells as cells_module
from .. import corners, kit, netlist, pending, testbench
from . import headers, mismatch

ROOT = Path(__file__).resolve().parents[2]
STAT_FOLDER = Path("corners") / "stat"
NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.-]*$")
WIDTH = 100
HEADER_KEYS = ("cell", "corner", "seed", "index", "name", "dimensions", "z")
ALTER_TARGET = re.compile(r"^@[a-z]\.(?P<path>.+)\.(?P<device>[^.\[\]]+)\[(?P<parameter>\w+)\]$")
ALTERMOD_TARGET = re.compile(r"^@(?P<path>[^:\[\]]+):(?P<card>[^\[\]]+)\[(?P<parameter>\w+)\]$")


class PointError(RuntimeError):
    """A point or corner file that does not fit its cell, or is missing or garbled."""


def dimensions(rows):
    """(instance, term) of each entry of z, in the order of the rows.

    The rows of a mismatch table follow the instances of the extracted
    netlist, and within an instance the statements of the kit's subcircuit
    (device lines, then the card's parameters in the card's order).
    """
    return list(dict.fromkeys((row.instance, row.term) for row in rows))


def draw(rows, seed, count, first=0):
    """z of points first to first + count - 1: point i is the i-th run of D normals of numpy's PCG64(seed)."""
    if count < 0 or first < 0:
        raise PointError(f"cannot draw {count} points from point {first}")
    size = len(dimensions(rows))
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.standard_normal((first + count, size))[first:]


def assignment(row, shift):
    """The alter line that sets a target to its loaded value plus a shift."""
    sign = "-" if shift < 0 else "+"
    return f"{row.command} {row.target} = {row.base_name} {sign} {abs(shift):.12e}"


@dataclass(frozen=True)
class Point:
    """One process point of a cell at a corner: z, one standard normal for each dimension."""
    cell: str
    corner: object                  # a corners.Corner
    rows: tuple
    z: tuple
    seed: int = None
    index: int = None
    name: str = ""

    def __post_init__(self):
        object.__setattr__(self, "rows", tuple(self.rows))
        object.__setattr__(self, "z", tuple(float(value) for value in self.z))
        size = len(dimensions(self.rows))
        if len(self.z) != size:
            raise PointError(f"{self.cell}: z has {len(self.z)} entries where the cell has {size} terms")
        if not all(math.isfinite(value) for value in self.z):
            raise PointError(f"{self.cell}: z holds a value that is not finite")
        # the restore finds each target's loaded value by the vector's name
        names = {}
        for row in self.rows:
            if names.setdefault(row.base_name, row.target) != row.target:
                raise PointError(f"{self.cell}: {names[row.base_name]} and {row.target} would keep their loaded "
                                 f"values in one vector, {row.base_name}")
        drawn_once = [row for row in self.rows if not row.per_instance]
        if drawn_once:
            raise PointError(f"{self.cell}: term {drawn_once[0].term} of {drawn_once[0].instance} cannot be set "
                             "per instance")

    @property
    def label(self):
        if self.name:
            return self.name
        if self.seed is not None:
            return f"seed {self.seed} point {self.index}"
        return "unnamed point"

    def shifts(self):
        """The shift of each row, its sigma times its dimension's z."""
        position = {key: number for number, key in enumerate(dimensions(self.rows))}
        return [row.sigma * self.z[position[(row.instance, row.term)]] for row in self.rows]

    def settings(self):
        """{target: (first row, shift)}, the shifts of rows that reach one parameter added."""
        found = {}
        for row, shift in zip(self.rows, self.shifts()):
            first, total = found.get(row.target, (row, 0.0))
            found[row.target] = (first, total + shift)
        return found

    def state(self):
        """The alter lines of the whole altered state, every target at its loaded value plus its shift."""
        return [assignment(row, shift) for row, shift in self.settings().values()]

    def targets(self):
        """(command, target, base vector) of every target the point sets."""
        return [(row.command, row.target, row.base_name) for row, _ in self.settings().values()]


def points(table, seed, count, first=0):
    """Points first to first + count - 1 of a seed for a cell's mismatch table."""
    return [Point(table.cell, table.corner, table.rows, tuple(z), seed, first + number)
            for number, z in enumerate(draw(table.rows, seed, count, first))]


def zero(table, name="z = 0"):
    """The point with every z at zero: each target set to its loaded value."""
    return Point(table.cell, table.corner, table.rows, (0.0,) * len(dimensions(table.rows)), name=name)


def scaled(point, largest, name=None):
    """The point with z scaled so that its largest magnitude is largest."""
    peak = max((abs(value) for value in point.z), default=0.0)
    if peak == 0.0:
        raise PointError(f"{point.label} has no term to scale")
    return Point(point.cell, point.corner, point.rows, tuple(value * largest / peak for value in point.z),
                 point.seed, point.index, name or f"{point.label} scaled to {largest:g} sigma")


# statistical corner files

def corner_path(cell, corner, name, root=ROOT):
    if not NAME.match(name):
        raise PointError(f"corner name {name!r} must be letters, digits, '_', '.' and '-'")
    short = cell.removeprefix("sky130_fd_sc_hd__")
    return Path(root) / STAT_FOLDER / f"{short}__{corner.name}__{name}.spice"


def assign(text, name, value):
    """text with the value of its one 'name = ...' replaced; raises unless name is set exactly once."""
    pattern = re.compile(rf"(?<![^\s(]){re.escape(name)}\s*=\s*", re.IGNORECASE)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise PointError(f"'{name}' is set {len(found)} times in '{text[:60]}...', not once")
    start = end = found[0].end()
    if end < len(text) and text[end] in "{'":
        closing = "}" if text[end] == "{" else "'"
        end = text.find(closing, end + 1)
        if end < 0:
            raise PointError(f"the value of '{name}' is not closed in '{text[:60]}...'")
        end += 1
    else:
        while end < len(text) and not text[end].isspace():
            end += 1
    return text[:start] + repr(float(value)) + text[end:]


def wrapped(text, width=WIDTH):
    """A statement as SPICE lines of about width characters, split at spaces outside braces and quotes."""
    words, current, depth, quoted = [], "", 0, False
    for char in text:
        if char.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
            continue
        current += char
        if char == "'":
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
    if current:
        words.append(current)

    # keep each 'name = value' on one line
    units = []
    for word in words:
        if units and (word == "=" or units[-1].endswith(" =")):
            units[-1] += " " + word
        else:
            units.append(word)
    words = units
    lines = [words[0]] if words else [""]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def copy_name(instance):
    return f"vicorner_{instance.name.lower()}__{instance.model}"


def device_copy(kit_data, instance, values):
    """A copy of the kit's subcircuit for one instance: only the cards it takes, each term's value written in.

    values maps (device or card name, parameter) to the value written.
    """
    subckt = kit_data.subckts[instance.model]
    cards = {card.name for card in mismatch.instance_cards(kit_data, instance).values() if card is not None}
    name = copy_name(instance)
    lines = wrapped(re.sub(r"^(\.subckt\s+)\S+", lambda match: match.group(1) + name, subckt.header.text,
                           flags=re.IGNORECASE))
    written = set()
    for line in subckt.body:
        words = line.text.split()
        keyword = words[0].lower()
        text = line.text
        owner = None
        if keyword == ".model":
            if words[1].lower() not in cards:
                continue
            owner = words[1].lower()
        elif keyword[0] == "m":
            owner = words[0].lower()
        for (where, parameter), value in values.items():
            if where == owner:
                text = assign(text, parameter, value)
                written.add((where, parameter))
        lines += wrapped(text)
    missing = sorted(set(values) - written)
    if missing:
        raise PointError(f"{instance.name}: {missing[0][1]} of {missing[0][0]} is not in the subcircuit "
                         f"{instance.model} or the card that it takes")
    return lines + [f".ends {name}"]


def instance_values(point):
    """{instance name (lower case): {(device or card, parameter): base plus shift}} with the reader's bases."""
    found = {}
    for target, (row, shift) in point.settings().items():
        match = ALTER_TARGET.match(target) if row.command == "alter" else ALTERMOD_TARGET.match(target)
        if match is None:
            raise PointError(f"cannot read the target {target}")
        owner = match["device"] if row.command == "alter" else match["card"]
        found.setdefault(row.instance.lower(), {})[(owner.lower(), match["parameter"].lower())] = row.base + shift
    return found


CORNER_LINES = (
    "* Written by vicorner (vicorner/points.py). It takes the place of the cell's netlist in the cell bench.",
    "* Every transistor with a mismatch term calls a copy of the kit's device subcircuit of its own, which",
    "* holds only the model card that its size takes, with each term's parameter written in as the kit's",
    "* base at the corner plus the point's shift. The copies are cut from the sky130A kit's models",
    "* (Apache License 2.0, The SkyWater PDK Authors).",
)
RECORD_LINES = (
    "* Written by vicorner (vicorner/points.py). The record of a statistical corner: its point and the value",
    "* each term takes, with no netlist and nothing of the kit. 'vicorner expand' writes the corner file from",
    "* it and the kit's models at the corner, and refuses a value that the kit no longer gives.",
)
ROWS_LINE = "* dimension, instance, term, parameter, sigma, z, shift, written value"
RECORD_SUFFIX = ".point"
# the reader's bases and the record's agree in every digit on one kit and reader; this only absorbs a
# last-digit difference of float evaluation, far below any shift (the smallest sigma is about 1e-11 m)
VALUE_RELATIVE = 1e-9


def header_lines(point, notes=(), record=False):
    z_text = " ".join(repr(value) for value in point.z)
    kind = "statistical corner record" if record else "statistical corner"
    lines = [
        f"* vicorner {kind}: {point.cell} at {point.corner}, {point.label}",
        *(RECORD_LINES if record else CORNER_LINES),
        f"* cell: {point.cell}",
        f"* corner: {point.corner}",
        f"* seed: {'none' if point.seed is None else point.seed}",
        f"* index: {'none' if point.index is None else point.index}",
        f"* name: {point.name or 'none'}",
        f"* dimensions: {len(point.z)}",
        f"* z: {z_text}",
        *(f"* {note}" for note in notes),
        ROWS_LINE,
    ]
    position = {key: number for number, key in enumerate(dimensions(point.rows))}
    for row, shift in zip(point.rows, point.shifts()):
        number = position[(row.instance, row.term)]
        lines.append(f"*   {number + 1} {row.instance} {row.term} {row.parameter} {row.sigma:.6e} {row.unit} "
                     f"z={point.z[number]:.6f} shift={shift:.6e} value={row.base + shift!r}")
    return lines


def write_corner(point, netlist_path, path, lines=None, notes=()):
    """Write a point as a SPICE include of the cell with per-instance copies of the kit's subcircuits.

    lines are the statements the deck reads (default: the kit's combined
    models at the corner's section), and notes more header lines ('key:
    value') after z. The values are the reader's bases
    (the kit's expressions evaluated in Python) plus the shifts, so the file
    does not share the session's loaded values.
    """
    process = point.corner.process
    instances = mismatch.read_netlist(netlist_path, point.cell)
    kit_data = mismatch.read_kit(mismatch.deck_lines(process) if lines is None else lines,
                                 {instance.model for instance in instances})
    values = instance_values(point)
    unknown = sorted(set(values) - {instance.name.lower() for instance in instances})
    if unknown:
        raise PointError(f"{netlist_path}: {point.cell} has no instance {unknown[0]}")
    moved = {instance.name.lower(): instance for instance in instances if instance.name.lower() in values}

    # the cell's own statements, each moved transistor calling its copy
    out = header_lines(point, notes)
    inside = False
    text = Path(netlist_path).read_text(errors="replace").splitlines()
    for line in mismatch.logical_lines(text, Path(netlist_path)):
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == point.cell
        if not inside:
            continue
        statement = line.text
        if words[0].lower() in moved:
            instance = moved[words[0].lower()]
            positional, _ = mismatch.split(line)
            if len(words) < len(positional) or words[len(positional) - 1].lower() != instance.model:
                raise PointError(f"{line.path}:{line.number}: cannot find the model of {instance.name}")
            words[len(positional) - 1] = copy_name(instance)
            statement = " ".join(words)
        out += wrapped(statement)
        if keyword == ".ends":
            inside = False
    for name, instance in moved.items():
        out += ["", *device_copy(kit_data, instance, values[name])]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(out) + "\n")
    partial.replace(path)
    return path


def write_record(point, path, notes=()):
    """Write a point's record: the header, the notes and every term's value, with no netlist and no kit text."""
    path = Path(path)
    if path.suffix != RECORD_SUFFIX:
        raise PointError(f"{path}: a record's name ends in {RECORD_SUFFIX}")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(header_lines(point, notes, record=True)) + "\n")
    partial.replace(path)
    return path


def comment_lines(path):
    """The leading comment lines of a corner file or record, without their '* '."""
    found = []
    for line in headers.whole_lines(path, PointError):
        if not line.startswith("*"):
            break
        found.append(line)
    return found


def record_notes(path):
    """The note lines ('key: value') of a corner file or record, those between z and the rows."""
    lines = comment_lines(path)
    starts = [number for number, line in enumerate(lines) if line.startswith("* z:")]
    if ROWS_LINE not in lines or len(starts) != 1 or starts[0] > lines.index(ROWS_LINE):
        raise PointError(f"{path}: the header has no z line before its rows")
    return [line[2:] for line in lines[starts[0] + 1:lines.index(ROWS_LINE)]]


def record_rows(path):
    """(dimension, instance, term, parameter, written value) of each term row of a corner file or record."""
    lines = comment_lines(path)
    if ROWS_LINE not in lines:
        raise PointError(f"{path}: the header has no term rows")
    rows = []
    for line in lines[lines.index(ROWS_LINE) + 1:]:
        words = line[1:].split()
        value = words[-1].removeprefix("value=") if words else ""
        try:
            if len(words) < 8 or not words[-1].startswith("value="):
                raise ValueError
            rows.append((int(words[0]), words[1], words[2], words[3], float(value)))
        except ValueError:
            raise PointError(f"{path}: the term row '{line}' cannot be read") from None
        if not math.isfinite(rows[-1][4]):
            raise PointError(f"{path}: the term row '{line}' holds a value that is not finite")
    return rows


def point_rows(point):
    """The term rows that a point writes, as record_rows reads them."""
    position = {key: number for number, key in enumerate(dimensions(point.rows))}
    return [(position[(row.instance, row.term)] + 1, row.instance, row.term, row.parameter, row.base + shift)
            for row, shift in zip(point.rows, point.shifts())]


def expand(path, table, netlist_path, out, lines=None):
    """Write the corner file of a record from the kit, once every term's value agrees with the record's."""
    stat = read_corner(path)
    point = stat.point(table)
    kept, now = record_rows(path), point_rows(point)
    if len(kept) != len(now):
        raise PointError(f"{path}: the record has {len(kept)} term rows where the kit gives {len(now)}")
    for number, (old, new) in enumerate(zip(kept, now), 1):
        if old[:4] != new[:4]:
            raise PointError(f"{path}: term row {number} is {' '.join(map(str, old[:4]))} where the kit gives "
                             f"{' '.join(map(str, new[:4]))}")
        if not math.isclose(old[4], new[4], rel_tol=VALUE_RELATIVE, abs_tol=0.0):
            raise PointError(f"{path}: {old[1]} {old[2]} ({old[3]}) is {old[4]!r} in the record where the kit "
                             f"gives {new[4]!r}")
    return write_corner(point, netlist_path, out, lines, notes=record_notes(path))


def expanded_path(path, root=ROOT):
    """Where the corner file of a record is written: build/stat, which is not committed."""
    return Path(root) / "build" / "stat" / Path(path).with_suffix(".spice").name


def expand_record(path, out=None, root=ROOT):
    """The corner file of a record, from the cell's extracted netlist and the kit's models at its corner."""
    stat = read_corner(path)
    netlist_path = netlist.build(stat.cell, "extracted", root)
    table = mismatch.evaluate([stat.cell], stat.corner, [netlist_path])[0]
    return expand(path, table, netlist_path, expanded_path(path, root) if out is None else out)


@dataclass(frozen=True)
class StatCorner:
    """The header of a statistical corner file."""
    path: Path
    cell: str
    corner: object                  # a corners.Corner, parsed from the name the file gives
    seed: int
    index: int
    name: str
    z: tuple

    def point(self, table):
        """The point the file was written from, on a mismatch table of its cell and corner."""
        if (table.cell, table.corner) != (self.cell, self.corner):
            raise PointError(f"{self.path}: written for {self.cell} at {self.corner}, not {table.cell} at "
                             f"{table.corner}")
        return Point(self.cell, self.corner, table.rows, self.z, self.seed, self.index,
                     "" if self.name == "none" else self.name)


def read_corner(path, lines=None):
    """The header of a statistical corner file; raises naming the file and the key that is missing or garbled.

    lines are the file's lines where the caller has read them already.
    """
    path = Path(path)
    if lines is None:
        if not path.is_file():
            raise PointError(f"{path}: no such corner file")
        lines = headers.whole_lines(path, PointError)
    found, _ = headers.fields(path, lines, "*", HEADER_KEYS, PointError)

    def whole(key):
        if found[key] == "none":
            return None
        try:
            return int(found[key])
        except ValueError:
            raise PointError(f"{path}: {key} '{found[key]}' is not a whole number") from None

    try:
        z = tuple(float(value) for value in found["z"].split())
    except ValueError:
        raise PointError(f"{path}: z holds a value that is not a number") from None
    if whole("dimensions") != len(z) or not all(math.isfinite(value) for value in z):
        raise PointError(f"{path}: z has {len(z)} finite values where the header gives {found['dimensions']}")
    try:
        corner = corners.Corner.named(found["corner"])
    except (kit.KitError, corners.CornerError) as exc:
        raise PointError(f"{path}: {exc}") from None
    return StatCorner(path, found["cell"], corner, whole("seed"), whole("index"), found["name"], z)


def corner_bench(path, load_pf, reader=None, root=ROOT):
    """A bench whose deck reads the corner file in place of the cell's netlist, and the cell and header."""
    stat = read_corner(path)
    cell = cells_module.load(stat.cell, Path(root) / "cells")
    try:
        netlist.check(path, stat.cell)
    except netlist.NetlistError as exc:
        raise PointError(str(exc)) from None
    deck = testbench.render(cell, stat.corner, "statistical", path, load_pf, root)
    return testbench.Bench(deck, testbench.included_files(deck, root), stat.corner.vdd, load_pf, reader, root=root), \
        cell, stat


# the mismatch command sits here and not in mismatch.py, because --point and --kit-draws reach points and
# kit_draws, which both import mismatch
def command_mismatch(args, root):
    names = cells_module.full_names(args.cells)
    paths = [netlist.build(name, "extracted") for name in names]
    tables = mismatch.evaluate(names, args.corner, paths)
    if (args.kit_draws is not None or args.point is not None) and args.seed is None:
        raise ValueError("--kit-draws and --point need --seed")
    for table in tables:
        print("\n".join(mismatch.lines_of(table)))
        path = mismatch.write_csv(table, mismatch.report_path(table.cell, args.corner.name, root))
        print(f"wrote {path.relative_to(root)}")
    if args.point is not None:
        for table, path in zip(tables, paths):
            point = points(table, args.seed, 1, args.point)[0]
            written = write_corner(point, path, corner_path(
                table.cell, args.corner, f"seed{args.seed}_point{args.point}", root))
            print(f"wrote {written.relative_to(root)}")
    if args.kit_draws is not None:
        from . import kit_draws
        return kit_draws.command_kit_draws(args, tables, paths, root)
    if args.markdown:
        command = ["vicorner", "mismatch", *args.cells, "--corner", args.corner.name, "--markdown", args.markdown]
        Path(args.markdown).write_text(mismatch.markdown(tables, shlex.join(command), root))
        print(f"wrote {args.markdown}")
    rows = pending.read()
    unlisted = [row for table in tables for row in table.pending
                if not pending.covering(rows, f"{table.cell}/{row.instance}/{row.term}", args.corner.name)]
    for row in unlisted:
        print(f"not on signoff/pending: {row.instance} {row.term} sigma {row.sigma:.4e} {row.unit} ({row.reason})")
    return 1 if unlisted else 0


def command_expand(args, root):
    if args.out and len(args.records) != 1:
        raise ValueError("--out takes one record")
    for record in args.records:
        written = expand_record(Path(record), args.out and Path(args.out), root).resolve()
        print(f"wrote {written.relative_to(root) if written.is_relative_to(root) else written}")
    return 0
