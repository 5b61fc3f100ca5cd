"""Cell descriptions from cells/*.toml and the Liberty function strings they hold."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_FOLDER = ROOT / "cells"

REQUIRED = ("name", "group", "inputs", "outputs", "clock", "supplies", "constraint", "delay")
GROUP_KEYS = {
    "ff": ("variables", "clocked_on", "next_state"),
    "latch": ("variables", "enable", "data_in"),
}
EDGES = ("rise", "fall")


class CellError(ValueError):
    """A cell description that is missing a key or holds a bad value."""


@dataclass(frozen=True)
class ConstraintArc:
    cell: str
    pin: str
    related_pin: str
    edge: str               # reference edge of the related pin
    when: str = ""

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

    def side_states(self, arc):
        """Values of the other inputs that the arc's when allows; none yet needs more than one."""
        if arc.when:
            raise CellError(f"{self.name}: side states of 'when : {arc.when}' are not enumerated yet")
        return [()]

    def next_state(self, values):
        """The value stored at the reference edge for a map of pin values (and IQ)."""
        return evaluate(self.state_function, values)


def load(name, folder=CELL_FOLDER):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise CellError(f"no cell description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise CellError(f"{path.name}: {exc}") from exc
    return from_dict(data, path.name)


def from_dict(data, source="cell"):
    missing = [key for key in REQUIRED if key not in data]
    group = data.get("group")
    if group not in GROUP_KEYS:
        raise CellError(f"{source}: group must be ff or latch, not {group!r}")
    missing += [key for key in GROUP_KEYS[group] if key not in data]
    if missing:
        raise CellError(f"{source}: missing " + ", ".join(missing))
    name = data["name"]
    constraints = []
    for entry in data["constraint"]:
        if entry.get("edge") not in EDGES:
            raise CellError(f"{source}: constraint edge must be rise or fall")
        for key in ("pin", "related_pin"):
            if entry.get(key) not in data["inputs"]:
                raise CellError(f"{source}: constraint {key} {entry.get(key)!r} is not an input")
        constraints.append(ConstraintArc(name, entry["pin"], entry["related_pin"], entry["edge"],
                                         entry.get("when", "")))
    delays = []
    for entry in data["delay"]:
        for key in ("pin", "related_pin", "timing_type", "timing_sense"):
            if key not in entry:
                raise CellError(f"{source}: delay arc without {key}")
        delays.append(DelayArc(name, entry["pin"], entry["related_pin"], entry["timing_type"],
                               entry["timing_sense"]))
    attributes = {key: data[key] for key in GROUP_KEYS[group]}
    cell = Cell(name, group, tuple(data["variables"]), tuple(data["inputs"]), dict(data["outputs"]),
                data["clock"], dict(data["supplies"]), constraints, delays, attributes)
    names = set(cell.inputs) | {cell.variables[0]}
    for symbol in symbols(cell.state_function):
        if symbol not in names:
            raise CellError(f"{source}: the state function names {symbol}, which is no input")
    return cell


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
