"""Cell descriptions from cells/*.toml and the Liberty function strings they hold."""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_FOLDER = ROOT / "cells"
# the project's cells in the order that every command and results file keeps
DEFAULT_CELLS = ("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__sdfxtp_1",
                 "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1")

REQUIRED = ("name", "group", "inputs", "outputs", "clock", "supplies", "constraint", "delay")
GROUP_KEYS = {
    "ff": ("variables", "clocked_on", "next_state"),
    "latch": ("variables", "enable", "data_in"),
}
OPTIONAL_GROUP_KEYS = {"ff": ("clear",), "latch": ()}
EDGES = ("rise", "fall")
SUPPLY_KINDS = ("primary_power", "primary_ground", "nwell", "pwell")


class CellError(ValueError):
    """A cell description that is missing a key or holds a bad value."""


@dataclass(frozen=True)
class ConstraintArc:
    cell: str
    pin: str
    related_pin: str
    edge: str               # reference edge of the related pin
    when: str = ""
    states: tuple = ()      # side states the when allows, each a tuple of (pin, value)

    @property
    def setup_type(self):
        return f"setup_{'rising' if self.edge == 'rise' else 'falling'}"

    @property
    def hold_type(self):
        return f"hold_{'rising' if self.edge == 'rise' else 'falling'}"


@dataclass(frozen=True)
class DelayArc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str


@dataclass
class Cell:
    name: str
    group: str
    variables: tuple
    inputs: tuple
    outputs: dict
    clock: str
    supplies: dict
    constraints: list
    delays: list
    attributes: dict = field(default_factory=dict)

    @property
    def short(self):
        return self.name.split("__")[-1]

    @property
    def output(self):
        return next(iter(self.outputs))

    @property
    def state_function(self):
        return self.attributes["next_state"] if self.group == "ff" else self.attributes["data_in"]

    @property
    def clear(self):
        return self.attributes.get("clear", "")

    def side_pins(self, arc):
        """Pins a side state of the arc sets: the other data inputs, and an output its when names."""
        pins = [pin for pin in self.inputs if pin not in (self.clock, arc.pin)]
        named = symbols(arc.when) if arc.when else set()
        return pins + [pin for pin in self.outputs if pin in named]

    def allowed_states(self, arc):
        """Every side state that the arc's when allows with the clear inactive, in pin order."""
        pins = self.side_pins(arc)
        found = []
        for bits in itertools.product((0, 1), repeat=len(pins)):
            values = dict(zip(pins, bits))
            if arc.when and not evaluate(arc.when, values):
                continue
            if self.clear and evaluate(self.clear, values):
                continue
            found.append(tuple(zip(pins, bits)))
        return found

    def side_states(self, arc):
        """The side states to characterise: the arc's own list, or the one empty state."""
        return list(arc.states) or [()]

    def stored(self, values):
        """Pin values with each output renamed to the state variable it shows."""
        renamed = {}
        for pin, value in values.items():
            renamed[self.outputs.get(pin, pin)] = value
        return renamed

    def cleared(self, values):
        return bool(self.clear) and bool(evaluate(self.clear, values))

    def next_state(self, values):
        """The value stored at the reference edge for a map of pin values (and IQ)."""
        return evaluate(self.state_function, self.stored(values))

    def delay_states(self, arc):
        """(driver pin, side state) pairs under which Q follows the driver at a clock edge.

        The side pins hold every other data input; a state counts only where
        the stored value equals the driver's whatever Q was, and the clear is
        inactive.
        """
        if self.group != "ff":
            return [(self.attributes["data_in"], ())]
        found = []
        drivers = [pin for pin in self.inputs if pin != self.clock and pin in symbols(self.state_function)]
        for driver in drivers:
            others = [pin for pin in self.inputs if pin not in (self.clock, driver)]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                if self.cleared({**side, driver: 1}) or self.cleared({**side, driver: 0}):
                    continue
                follows = all(self.next_state({**side, driver: value, self.variables[0]: stored}) == value
                              for value in (0, 1) for stored in (0, 1))
                if follows:
                    found.append((driver, tuple(zip(others, bits))))
        return found

    def clear_inactive(self, pin):
        """The level of a clear pin at which the clear is inactive."""
        for value in (0, 1):
            if not evaluate(self.clear, {pin: value}):
                return value
        raise CellError(f"{self.name}: no level of {pin} leaves the clear inactive")

    def load_one(self, pin):
        """Values of the other data inputs at which a clock edge stores 1 with the clear pin inactive."""
        others = [name for name in self.inputs if name not in (self.clock, pin)]
        for bits in itertools.product((1, 0), repeat=len(others)):
            values = {**dict(zip(others, bits)), pin: self.clear_inactive(pin)}
            if all(self.next_state({**values, self.variables[0]: held}) == 1 for held in (0, 1)):
                return dict(zip(others, bits))
        raise CellError(f"{self.name}: no input values store 1")

    def clear_states(self):
        """Side states of the clear arc: every value of the other inputs, clock included."""
        pins = [pin for pin in self.inputs if pin not in symbols(self.clear)]
        return [tuple(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def full_names(values):
    """The kit's names of the cells given, short or whole, or of the default cells where none are."""
    return [value if value.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{value}"
            for value in values or DEFAULT_CELLS]


def load(name, folder=CELL_FOLDER):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    source = shown(path)
    try:
        data = tomllib.loads(path.read_bytes().decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise CellError(f"{source}: {exc}") from exc
    return from_dict(data, source)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def from_dict(data, source="cell"):
    missing = [key for key in REQUIRED if key not in data]
    group = data.get("group")
    if not isinstance(group, str) or group not in GROUP_KEYS:
        raise CellError(f"{source}: group must be ff or latch, not {described(group)}")
    missing += [key for key in GROUP_KEYS[group] if key not in data]
    if missing:
        raise CellError(f"{source}: missing " + ", ".join(missing))
    known = (*REQUIRED, *GROUP_KEYS[group], *OPTIONAL_GROUP_KEYS[group])
    unknown = [key for key in data if key not in known]
    if unknown:
        raise CellError(f"{source}: unknown key {', '.join(unknown)} for a {group} cell")

    # types and names of the top-level keys
    name = text_of(data, "name", source)
    variables = names_of(data, "variables", source, count=2)
    inputs = names_of(data, "inputs", source)
    outputs = table_of(data, "outputs", source)
    clock = pin_of(data, "clock", source)
    supplies = table_of(data, "supplies", source)
    if clock not in inputs:
        raise CellError(f"{source}: clock {clock} is not an input")
    for pin, kind in supplies.items():
        if kind not in SUPPLY_KINDS:
            raise CellError(f"{source}: supplies: {pin} = {kind!r} is none of {', '.join(SUPPLY_KINDS)}")
    for kind in SUPPLY_KINDS[:2]:
        if kind not in supplies.values():
            raise CellError(f"{source}: supplies name no {kind} pin")
    if not outputs:
        raise CellError(f"{source}: outputs must name at least one pin")
    for pin, variable in outputs.items():
        if pin in inputs:
            raise CellError(f"{source}: outputs: {pin} is an input too")
        if variable not in variables:
            raise CellError(f"{source}: outputs: {pin} = {variable!r} names no state variable "
                            f"({', '.join(variables)})")
    attributes = {"variables": list(variables)}
    for key in (*GROUP_KEYS[group][1:], *OPTIONAL_GROUP_KEYS[group]):
        if key in data:
            attributes[key] = function_of(data, key, source)

    constraints = []
    for number, entry in enumerate(entries_of(data, "constraint", CONSTRAINT_KEYS, source), 1):
        label = f"constraint {number}"
        for key in ("pin", "related_pin"):
            pin = pin_of(entry, key, source, label)
            if pin not in inputs:
                raise CellError(f"{source}: {label} {key} {pin!r} is not an input")
        if entry.get("edge") not in EDGES:
            raise CellError(f"{source}: {label} edge must be rise or fall, not {described(entry.get('edge'))}")
        when = function_of(entry, "when", source, label, required=False)
        states = entry.get("states", [])
        if not isinstance(states, list):
            raise CellError(f"{source}: {label} states must be an array of tables, not {described(states)}")
        states = tuple(read_state(entry, index, source) for index in range(len(states)))
        constraints.append(ConstraintArc(name, entry["pin"], entry["related_pin"], entry["edge"], when, states))
    delays = []
    for number, entry in enumerate(entries_of(data, "delay", DELAY_KEYS, source), 1):
        label = f"delay {number}"
        for key in DELAY_KEYS:
            if key not in entry:
                raise CellError(f"{source}: {label}: delay arc without {key}")
        pin = pin_of(entry, "pin", source, label)
        related = pin_of(entry, "related_pin", source, label)
        if pin not in outputs:
            raise CellError(f"{source}: {label} pin {pin!r} is not an output")
        if related not in inputs:
            raise CellError(f"{source}: {label} related_pin {related!r} is not an input")
        delays.append(DelayArc(name, pin, related, text_of(entry, "timing_type", source, label),
                               text_of(entry, "timing_sense", source, label)))

    cell = Cell(name, group, variables, inputs, outputs, clock, supplies, constraints, delays, attributes)
    names = set(cell.inputs) | {cell.variables[0]}
    for symbol in symbols(cell.state_function):
        if symbol not in names:
            raise CellError(f"{source}: the state function names {symbol}, which is no input")
    for key in ("clocked_on", "enable", "clear"):
        for symbol in symbols(cell.attributes[key]) if cell.attributes.get(key) else ():
            if symbol not in cell.inputs:
                raise CellError(f"{source}: the {key} function names {symbol}, which is no input")
    for arc in constraints:
        check_states(cell, arc, source)
    return cell


# value types of a description

CONSTRAINT_KEYS = ("pin", "related_pin", "edge", "when", "states")
DELAY_KEYS = ("pin", "related_pin", "timing_type", "timing_sense")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def described(value):
    """A TOML value as a message names it: its type, and the value where it is short."""
    kinds = ((bool, "the boolean"), (int, "the integer"), (float, "the float"), (str, "the string"))
    for kind, text in kinds:
        if isinstance(value, kind):
            shown_value = str(value).lower() if kind is bool else repr(value)
            return f"{text} {shown_value if len(shown_value) <= 40 else shown_value[:37] + '...'}"
    if value is None:
        return "nothing"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    return f"a {type(value).__name__}"


def wrong(source, label, key, expected, value):
    place = f"{label} {key}" if label else key
    return CellError(f"{source}: {place} must be {expected}, not {described(value)}")


def text_of(data, key, source, label=""):
    value = data.get(key)
    if not isinstance(value, str) or not value.strip():
        raise wrong(source, label, key, "a string", value)
    return value


def pin_of(data, key, source, label=""):
    value = data.get(key)
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise wrong(source, label, key, "a pin name (a string)", value)
    return value


def names_of(data, key, source, count=None):
    """A tuple of distinct names from an array of strings, of exactly count entries where given."""
    value = data[key]
    expected = f"an array of {count} names" if count else "an array of names"
    if not isinstance(value, list) or not value or (count and len(value) != count):
        raise wrong(source, "", key, expected, value)
    for entry in value:
        if not isinstance(entry, str) or not NAME.fullmatch(entry):
            raise CellError(f"{source}: {key} must be {expected}, and {described(entry)} is no name")
    if len(set(value)) != len(value):
        raise CellError(f"{source}: {key} names a pin twice")
    return tuple(value)


def table_of(data, key, source):
    """A dict of name = string from a TOML table."""
    value = data[key]
    expected = "a table of name = string"
    if not isinstance(value, dict):
        raise wrong(source, "", key, expected, value)
    for name, entry in value.items():
        if not NAME.fullmatch(name) or not isinstance(entry, str) or not entry.strip():
            raise CellError(f"{source}: {key} must be {expected}, and its {name} is {described(entry)}")
    return dict(value)


def function_of(data, key, source, label="", required=True):
    """A Liberty function string, read once with every symbol low so that a garbled one stops here."""
    if key not in data and not required:
        return ""
    value = data.get(key)
    if not isinstance(value, str) or (required and not value.strip()):
        raise wrong(source, label, key, "a function (a string)", value)
    if not value.strip():
        return ""
    try:
        evaluate(value, dict.fromkeys(symbols(value), 0))
    except CellError as exc:
        raise CellError(f"{source}: {f'{label} ' if label else ''}{key}: {exc}") from exc
    return value


def entries_of(data, key, known, source):
    """The tables of an array of tables, each with only the known keys."""
    value = data[key]
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise wrong(source, "", key, f"an array of tables ([[{key}]])", value)
    for number, entry in enumerate(value, 1):
        unknown = [name for name in entry if name not in known]
        if unknown:
            raise CellError(f"{source}: {key} {number} has the unknown key {', '.join(unknown)}")
    return value


def read_state(entry, index, source):
    state = entry["states"][index]
    if not isinstance(state, dict) or any(type(value) is not int or value not in (0, 1) for value in state.values()):
        raise CellError(f"{source}: constraint {entry.get('pin')} state {index + 1} must map pins to 0 or 1")
    return tuple(state.items())


def check_states(cell, arc, source):
    """The listed side states must be exactly those the when allows, in any order."""
    pins = cell.side_pins(arc)
    for symbol in symbols(arc.when) if arc.when else ():
        if symbol not in pins:
            raise CellError(f"{source}: constraint {arc.pin} when names {symbol}, which is no side pin")
    allowed = {frozenset(state) for state in cell.allowed_states(arc)}
    listed = [frozenset(state) for state in arc.states]
    if not pins:
        if listed:
            raise CellError(f"{source}: constraint {arc.pin} has no side pin, so it lists no state")
        return
    for state in arc.states:
        if sorted(pin for pin, _ in state) != sorted(pins):
            raise CellError(f"{source}: constraint {arc.pin} state {dict(state)} must set exactly {', '.join(pins)}")
    if len(set(listed)) != len(listed):
        raise CellError(f"{source}: constraint {arc.pin} lists a state twice")
    extra = [dict(state) for state in listed if state not in allowed]
    if extra:
        raise CellError(f"{source}: constraint {arc.pin} state {extra[0]} is not allowed by "
                        f"when {arc.when or '(none)'}")
    missing = [dict(state) for state in allowed if state not in set(listed)]
    if missing:
        raise CellError(f"{source}: constraint {arc.pin} omits state {sorted(missing[0].items())} that "
                        f"when {arc.when or '(none)'} allows")


# boolean functions in Liberty's notation: ! & | ^ and parentheses

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^()'])|(?P<const>[01]))")


def tokens(expression):
    position = 0
    found = []
    expression = expression.strip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match or match.end() == position:
            raise CellError(f"cannot read function {expression!r} at {expression[position:]!r}")
        found.append(match.group("name") or match.group("op") or match.group("const"))
        position = match.end()
    return found


def symbols(expression):
    return {token for token in tokens(expression) if token[0].isalpha() or token[0] == "_"}


def evaluate(expression, values):
    items = tokens(expression)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token is None:
            raise CellError(f"function {expression!r} ends early")
        if token == "!":
            return not primary()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CellError(f"function {expression!r}: unbalanced parenthesis")
            take()
            result = value
        elif token in ("0", "1"):
            result = token == "1"
        elif token[0].isalpha() or token[0] == "_":
            if token not in values:
                raise CellError(f"function {expression!r}: no value for {token}")
            result = bool(values[token])
        else:
            raise CellError(f"function {expression!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            result = not result
        return result

    def both():
        value = primary()
        while peek() == "&":
            take()
            value = primary() and value
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value = value != both()
        return value

    def either():
        value = exclusive()
        while peek() == "|":
            take()
            value = exclusive() or value
        return value

    result = either()
    if position != len(items):
        raise CellError(f"function {expression!r}: unexpected {items[position]!r}")
    return int(result)
