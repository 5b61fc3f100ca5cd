"""Local mismatch of the kit's devices: every AGAUSS term that MC_MM_SWITCH turns on, per instance."""

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?\s*(\S+)?', re.IGNORECASE)
SWITCH = "mc_mm_switch"
CSV_COLUMNS = ("instance", "model", "l", "w", "mult", "term", "sigma", "unit", "parameter", "base", "alter")

# the unit of each parameter that a term can reach
UNITS = {"delvto": "V", "vth0": "V", "voff": "V", "toxe": "m", "deltox": "m"}

FUNCTIONS = {
    "sqrt": math.sqrt,
    "exp": math.exp,
    "ln": math.log,
    "log": math.log,
    "log10": math.log10,
    "abs": abs,
    "min": min,
    "max": max,
    "pow": math.pow,
    "pwr": lambda base, power: math.copysign(abs(base) ** power, base),
    "sin": math.sin,
    "cos": math.cos,
    "tan": math.tan,
    "atan": math.atan,
    "sinh": math.sinh,
    "cosh": math.cosh,
    "tanh": math.tanh,
    "floor": math.floor,
    "ceil": math.ceil,
}
NORMAL = {"agauss", "gauss"}
OTHER_RANDOM = {"aunif", "unif", "limit"}
BIN_SLACK = 1e-9
CONSTANTS = {"pi": math.pi}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MismatchError(RuntimeError):
    """A mismatch statement that is missing, garbled or cannot be applied as read."""


class EvaluationError(Exception):
    def __init__(self, message, statement=None, name=None):
        super().__init__(message)
        self.statement = statement
        self.name = name


# source lines

@dataclass(frozen=True)
class Line:
    text: str
    path: Path
    number: int


def logical_lines(lines, path, first=1):
    """Statements with their continuation lines joined and comments dropped."""
    current = None
    for number, raw in enumerate(lines, first):
        text = raw.split(";", 1)[0]
        text = re.split(r"\s\$", text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if current is not None:
                current[0] += " " + text[1:].strip()
            continue
        if current is not None:
            yield Line(current[0], path, current[1])
        current = [text, number]
    if current is not None:
        yield Line(current[0], path, current[1])


def section_lines(lines, section, path):
    """(first line number, lines) of one .lib section."""
    inside = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside = number + 1
            continue
        if inside and len(words) >= 2 and words[0].lower() == ".endl" and words[1].lower() == section.lower():
            return inside, lines[inside - 1:number - 1]
    raise MismatchError(f"{path} has no .lib section {section}")


def read_lines(path, section=None, seen=None):
    """Every statement that ngspice reads from path, included files in place."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if (path, section) in seen:
        return
    if not path.is_file():
        raise MismatchError(f"included file {path} is missing")
    seen.add((path, section))
    lines = path.read_text(errors="replace").splitlines()
    first = 1
    if section is not None:
        first, lines = section_lines(lines, section, path)
    for line in logical_lines(lines, path, first):
        match = INCLUDE.match(line.text)
        if match:
            kind, target, inner = match.groups()
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            if kind.lower() == "lib":
                if inner is not None:
                    yield from read_lines(target, inner, seen)
                continue
            yield from read_lines(target, None, seen)
            continue
        yield line


# statements

@dataclass(frozen=True)
class Statement:
    name: str
    text: str
    path: Path
    number: int
    garbled: str = None

    def where(self):
        return f"{self.path}:{self.number}"


def fields(text):
    """Positional words and (name, value) pairs of a SPICE line; raises ValueError at an unclosed value.

    A word after the first pair comes back as (None, word), so the caller can
    see what follows a value.
    """
    words = []
    index, size = 0, len(text)
    while index < size:
        char = text[index]
        if char.isspace():
            index += 1
        elif char == "=":
            words.append(("=", "="))
            index += 1
        elif char == "{":
            depth, end = 0, index
            while end < size:
                depth += {"{": 1, "}": -1}.get(text[end], 0)
                if depth == 0:
                    break
                end += 1
            if end >= size:
                raise ValueError(f"brace opened at column {index + 1} is not closed")
            words.append(("value", text[index + 1:end]))
            index = end + 1
        elif char == "'":
            end = text.find("'", index + 1)
            if end < 0:
                raise ValueError(f"quote opened at column {index + 1} is not closed")
            words.append(("value", text[index + 1:end]))
            index = end + 1
        else:
            # a bare value runs to a space or '=' outside parentheses
            depth, end = 0, index
            while end < size and not (depth <= 0 and (text[end].isspace() or text[end] == "=")):
                depth += {"(": 1, ")": -1}.get(text[end], 0)
                end += 1
            words.append(("word", text[index:end]))
            index = end
    positional, assigned = [], []
    place = 0
    while place < len(words):
        kind, value = words[place]
        if place + 1 < len(words) and words[place + 1][0] == "=":
            if kind != "word" or place + 2 >= len(words) or words[place + 2][0] == "=":
                raise ValueError(f"'{value}' cannot be assigned")
            assigned.append((value, words[place + 2][1]))
            place += 3
            continue
        if kind == "=":
            raise ValueError("'=' without a name")
        if assigned:
            assigned.append((None, value))
        else:
            positional.append(value)
        place += 1
    return positional, assigned


def statements(pairs, path, number):
    """Statements of (name, value) pairs; stray words after a value mark that value as garbled."""
    found = []
    for name, value in pairs:
        if name is None:
            if found:
                last = found[-1]
                found[-1] = Statement(last.name, last.text, path, number,
                                      f"'{last.text}' is followed by '{value}'")
            continue
        found.append(Statement(name.lower(), value, path, number))
    return found


# expressions

TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?(?![\w.]))"
                   r"|(?P<name>[a-z_]\w*)|(?P<op>\*\*|[-+*/^(),]))", re.IGNORECASE)


def number_value(text):
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", text.strip(), re.IGNORECASE)
    if not match:
        raise EvaluationError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def tokens(text):
    found = []
    index = 0
    text = text.strip()
    while index < len(text):
        match = TOKEN.match(text, index)
        if not match or match.end() == index:
            raise EvaluationError(f"cannot read '{text[index:].strip()[:40]}' in '{text}'")
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
        index = match.end()
        while index < len(text) and text[index].isspace():
            index += 1
    return found


class Parser:
    """A recursive-descent parser of the kit's brace expressions into tuples."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.place = 0
        self.draws = 0

    def peek(self):
        return self.items[self.place] if self.place < len(self.items) else (None, None)

    def take(self, op=None):
        kind, value = self.peek()
        if kind is None or (op is not None and value != op):
            raise EvaluationError(f"expected {op or 'more'} in '{self.text}'")
        self.place += 1
        return kind, value

    def parse(self):
        if not self.items:
            raise EvaluationError("empty value")
        tree = self.sum()
        if self.place != len(self.items):
            raise EvaluationError(f"cannot read '{self.peek()[1]}' in '{self.text}'")
        return tree

    def sum(self):
        tree = self.product()
        while self.peek()[1] in ("+", "-"):
            op = self.take()[1]
            tree = ("binary", op, tree, self.product())
        return tree

    def product(self):
        tree = self.unary()
        while self.peek()[1] in ("*", "/"):
            op = self.take()[1]
            tree = ("binary", op, tree, self.unary())
        return tree

    def unary(self):
        if self.peek()[1] in ("+", "-"):
            op = self.take()[1]
            inner = self.unary()
            return ("negative", inner) if op == "-" else inner
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek()[1] in ("^", "**"):
            self.take()
            return ("binary", "^", base, self.unary())
        return base

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return ("number", number_value(value))
        if kind == "op" and value == "(":
            tree = self.sum()
            self.take(")")
            return tree
        if kind == "name":
            name = value.lower()
            if self.peek()[1] != "(":
                return ("name", name)
            self.take("(")
            arguments = []
            if self.peek()[1] != ")":
                arguments.append(self.sum())
                while self.peek()[1] == ",":
                    self.take(",")
                    arguments.append(self.sum())
            self.take(")")
            if name in NORMAL or name in OTHER_RANDOM:
                self.draws += 1
                return ("call", name, tuple(arguments), self.draws - 1)
            if name not in FUNCTIONS:
                raise EvaluationError(f"unknown function {value} in '{self.text}'")
            return ("call", name, tuple(arguments), None)
        raise EvaluationError(f"cannot read '{value}' in '{self.text}'")


PARSED = {}


def parsed(statement):
    if statement.garbled:
        raise EvaluationError(statement.garbled, statement)
    if statement.text not in PARSED:
        try:
            PARSED[statement.text] = Parser(statement.text).parse()
        except EvaluationError as exc:
            raise EvaluationError(str(exc), statement) from None
    return PARSED[statement.text]


def draw_nodes(tree):
    """The random calls of a parsed expression, in order."""
    if tree[0] == "call":
        found = [tree] if tree[3] is not None else []
        for argument in tree[2]:
            found += draw_nodes(argument)
        return found
    if tree[0] == "binary":
        return draw_nodes(tree[2]) + draw_nodes(tree[3])
    if tree[0] == "negative":
        return draw_nodes(tree[1])
    return []


def names_in(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "call":
        return set().union(*(names_in(argument) for argument in tree[2])) if tree[2] else set()
    if tree[0] == "binary":
        return names_in(tree[2]) | names_in(tree[3])
    if tree[0] == "negative":
        return names_in(tree[1])
    return set()


def summand(tree, index):
    """The innermost added or subtracted part of the expression that holds random call index."""
    def holds(node):
        return any(call[3] == index for call in draw_nodes(node))

    best = tree
    node = tree
    while True:
        if node[0] == "binary":
            side = node[2] if holds(node[2]) else node[3]
            if node[1] in ("+", "-"):
                best = side
            node = side
        elif node[0] == "negative":
            node = node[1]
        elif node[0] == "call" and node[3] != index:
            node = next(argument for argument in node[2] if holds(argument))
        else:
            return best


class Scope:
    """Values of statements in nested frames, with chosen draws and switch."""

    def __init__(self, frames, draws=None, switch=None):
        self.frames = frames
        self.draws = draws or {}
        self.switch = switch
        self.values = {}
        self.busy = set()

    def find(self, name, frames=None):
        for frame in self.frames if frames is None else frames:
            if name in frame:
                return frame[name]
        return None

    def name(self, name, referrer, frames=None):
        if name == SWITCH and self.switch is not None:
            return float(self.switch)
        statement = self.find(name, frames)
        if statement is None:
            if name in CONSTANTS:
                return CONSTANTS[name]
            raise EvaluationError(f"{name} is not defined in any file the deck reads", referrer, name)
        return self.value(statement)

    def value(self, statement):
        if statement in self.values:
            return self.values[statement]
        if statement in self.busy:
            raise EvaluationError(f"{statement.name} refers to itself", statement)
        self.busy.add(statement)
        try:
            result = self.node(parsed(statement), statement, reach(statement, self.frames))
        finally:
            self.busy.discard(statement)
        self.values[statement] = result
        return result

    def node(self, tree, statement, frames):
        kind = tree[0]
        if kind == "number":
            return tree[1]
        if kind == "name":
            return self.name(tree[1], statement, frames)
        if kind == "negative":
            return -self.node(tree[1], statement, frames)
        if kind == "binary":
            left = self.node(tree[2], statement, frames)
            right = self.node(tree[3], statement, frames)
            try:
                if tree[1] == "+":
                    return left + right
                if tree[1] == "-":
                    return left - right
                if tree[1] == "*":
                    return left * right
                if tree[1] == "/":
                    return left / right
                return left ** right
            except (ZeroDivisionError, OverflowError) as exc:
                raise EvaluationError(f"{exc} in '{statement.text}'", statement) from None
        name, arguments, index = tree[1], tree[2], tree[3]
        values = [self.node(argument, statement, frames) for argument in arguments]
        if index is None:
            try:
                return FUNCTIONS[name](*values)
            except (ValueError, TypeError, OverflowError) as exc:
                raise EvaluationError(f"{name}{tuple(values)}: {exc} in '{statement.text}'", statement) from None
        if name not in NORMAL:
            raise EvaluationError(f"{name} is not a normal draw, in '{statement.text}'", statement)
        if len(values) != 3 or values[2] == 0:
            raise EvaluationError(f"{name} takes (nominal, variation, sigma), in '{statement.text}'", statement)
        z = self.draws.get((statement, index), 0.0)
        nominal, variation, sigmas = values
        if name == "agauss":
            return nominal + variation / sigmas * z
        return nominal + nominal * variation / sigmas * z


IDENTIFIER = re.compile(r"(?<![\w.])([a-zA-Z_]\w*)(?!\w)(?!\s*\()")


def reach(statement, frames):
    """The frames that a statement's names resolve in: a top-level statement sees only the top level."""
    return frames[-1:] if frames[-1].get(statement.name) is statement else frames


def closure(statement, frames):
    """Every statement that statement reads, itself included, found by name without parsing."""
    found = {}
    waiting = [statement]
    while waiting:
        current = waiting.pop()
        if current in found:
            continue
        found[current] = True
        for name in IDENTIFIER.findall(current.text):
            name = name.lower()
            for frame in reach(current, frames):
                if name in frame:
                    waiting.append(frame[name])
                    break
    return list(found)


# the kit

@dataclass
class Device:
    name: str
    model: str
    params: dict


@dataclass
class Card:
    name: str
    params: dict
    path: Path
    number: int


@dataclass
class Subckt:
    name: str
    path: Path
    number: int
    params: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    cards: dict = field(default_factory=dict)
    calls: list = field(default_factory=list)
    header: Line = None
    body: list = field(default_factory=list)        # every statement inside, in order


@dataclass
class Kit:
    globals: dict
    subckts: dict
    models: dict
    scale: float


def read_kit(lines, wanted):
    """Global parameters, and the subcircuits named in wanted with their model cards."""
    wanted = {name.lower() for name in wanted}
    globals_, subckts, models = {}, {}, {}
    scale = 1.0
    inside = None
    skipping = 0
    for line in lines:
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower() if len(words) > 1 else ""
            if inside is not None or skipping:
                skipping += 1
                continue
            if name in wanted:
                inside = Subckt(name, line.path, line.number, header=line)
                positional, assigned = split(line)
                for statement in statements(assigned, line.path, line.number):
                    inside.params[statement.name] = statement
            else:
                skipping = 1
            continue
        if keyword == ".ends":
            if skipping:
                skipping -= 1
            elif inside is not None:
                if inside.name in subckts:
                    first = subckts[inside.name]
                    raise MismatchError(f"subckt {inside.name} is defined twice, at {first.path}:{first.number} "
                                        f"and {inside.path}:{inside.number}")
                subckts[inside.name] = inside
                inside = None
            continue
        if skipping:
            continue
        if inside is not None:
            inside.body.append(line)
        if keyword == ".param":
            positional, assigned = split(line, 1)
            target = inside.params if inside is not None else globals_
            for statement in statements(assigned, line.path, line.number):
                if positional:
                    statement = Statement(statement.name, statement.text, line.path, line.number,
                                          f"'{' '.join(positional)}' stands before the first value")
                target[statement.name] = statement
            continue
        if keyword in (".option", ".options") and inside is None:
            positional, assigned = split(line, 1)
            for name, text in assigned:
                if name and name.lower() == "scale":
                    try:
                        scale = number_value(text)
                    except EvaluationError as exc:
                        raise MismatchError(f"{line.path}:{line.number}: scale {exc}") from None
            continue
        if keyword == ".model":
            parts = line.text.split(None, 3)
            if len(parts) < 3:
                raise MismatchError(f"{line.path}:{line.number}: .model without a name and type")
            rest = parts[3] if len(parts) > 3 else ""
            rest = rest.strip()
            if rest.startswith("(") and rest.endswith(")"):
                rest = rest[1:-1]
            if inside is not None:
                try:
                    positional, assigned = fields(rest)
                except ValueError as exc:
                    raise MismatchError(f"{line.path}:{line.number}: {exc}") from None
                card = Card(parts[1].lower(), {}, line.path, line.number)
                for statement in statements(assigned, line.path, line.number):
                    card.params[statement.name] = statement
                inside.cards[card.name] = card
            else:
                models[parts[1].lower()] = line
            continue
        if inside is not None and keyword[0] in "mx":
            positional, assigned = split(line)
            device = Device(positional[0].lower(), positional[-1].lower(),
                            {statement.name: statement for statement in statements(assigned, line.path, line.number)})
            (inside.calls if keyword[0] == "x" else inside.devices).append(device)
    return Kit(globals_, subckts, models, scale)


def split(line, skip=0):
    try:
        positional, assigned = fields(line.text)
    except ValueError as exc:
        raise MismatchError(f"{line.path}:{line.number}: {exc}") from None
    return positional[skip:], assigned


def deck_lines(process, models=None):
    """The statements of the kit's combined models at the corner's section, as the deck reads them."""
    models = Path(models) if models is not None else kit.models_path()
    return read_lines(models, process)


# the netlist

@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    params: dict
    path: Path
    number: int


def read_netlist(path, cell):
    """The subcircuit instances of one cell in a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no such netlist")
    instances = []
    inside = closed = False
    defined = set()
    for line in logical_lines(path.read_text(errors="replace").splitlines(), path):
        words = line.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            defined.add(words[1].lower() if len(words) > 1 else "")
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            closed |= inside
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "m":
            raise MismatchError(f"{path}:{line.number}: {words[0]} is a MOSFET outside a model subcircuit, "
                                "whose mismatch is not read")
        if keyword[0] != "x":
            continue
        positional, assigned = split(line)
        params = {}
        for statement in statements(assigned, path, line.number):
            params[statement.name] = statement
        instances.append(Instance(positional[0], positional[-1].lower(), params, path, line.number))
    if not closed:
        raise MismatchError(f"{path}: no .subckt {cell} closed by .ends")
    nested = [instance.name for instance in instances if instance.model in defined]
    if nested:
        raise MismatchError(f"{path}: {cell} instantiates subcircuits of its own netlist ({', '.join(nested)}), "
                            "which is not read")
    return instances


# terms

@dataclass(frozen=True)
class Row:
    instance: str
    model: str
    l: float
    w: float
    mult: float
    term: str
    parameter: str
    sigma: float
    unit: str
    base: float
    command: str
    target: str
    statement: str
    source: str
    per_instance: bool = True
    reason: str = ""

    def alter(self, value):
        return f"{self.command} {self.target} = {value:.12e}"

    @property
    def base_name(self):
        """The session vector that keeps the target's value as loaded."""
        return f"base_{self.instance.lower()}_{self.parameter}"


@dataclass
class Table:
    cell: str
    corner: object                  # a corners.Corner
    rows: list
    pending: list
    without: list
    unused: dict
    instances: int

    @property
    def dimensions(self):
        return len({(row.instance, row.term) for row in self.rows})


def term_name(statement, tree, index, local):
    """The kit's matching constant that scales a term, else the statement's own name."""
    names = sorted(names_in(summand(tree, index)) - {SWITCH, "mismatch_factor"} - set(local))
    constants = [name for name in names if constant(name)]
    if len(constants) == 1:
        return constants[0]
    return "*".join(names) if names else statement.name


def problem(exc):
    """One line on a failed evaluation, naming the statement and its file."""
    statement = exc.statement
    if exc.name:
        where = f" (read by {statement.name} at {statement.where()})" if statement else ""
        return f"{exc.name} is not defined in any file the deck reads{where}"
    if statement is None:
        return str(exc)
    constants = sorted(name for name in identifiers(statement) if constant(name))
    terms = f" (terms {', '.join(constants)})" if constants else ""
    if statement.garbled:
        return f"{statement.name}{terms} at {statement.where()} is garbled: {statement.garbled}"
    return f"{statement.name}{terms} = '{statement.text}' at {statement.where()}: {exc}"


def constant(name):
    """Whether a name has the form of the kit's matching constants."""
    return name.startswith("sw_mm_") or re.search(r"_slope\d*$", name) is not None


def in_bin(card, scope, length, width):
    limits = [card.params.get(name) for name in ("lmin", "lmax", "wmin", "wmax")]
    lmin, lmax, wmin, wmax = (scope.value(limit) if limit is not None else None for limit in limits)

    def inside(value, low, high):
        return (low is None or value >= low - BIN_SLACK) and (high is None or value <= high + BIN_SLACK)

    return inside(length, lmin, lmax) and inside(width, wmin, wmax)


def chosen_card(subckt, device, scope, scale, where):
    """The model card of a device inside its subcircuit, or None where the model is defined outside.

    ngspice 45 counts a size within 1 nm of a bound as inside and takes the
    last card defined that holds it, so a 1 um wide device at the edge of two
    bins takes the later one (probed on the kit's pfet_01v8_hvt bins 32 and 40).
    """
    base = device.model
    bins = [card for name, card in subckt.cards.items()
            if name == base or re.fullmatch(re.escape(base) + r"\.\d+", name)]
    if not bins:
        return None
    folds = scope.name("nf", None) if scope.find("nf") else 1.0
    length = scope.name("l", None) * scale
    width = scope.name("w", None) * scale / folds
    fitting = [card for card in bins if in_bin(card, scope, length, width)]
    if not fitting:
        raise MismatchError(f"{where}: no bin of {base} in {subckt.path} holds l = {length:g} m, w = {width:g} m")
    return fitting[-1]


def instance_scope(kit_data, instance):
    """(subckt, local frame, frames, scope, where) of one instance, its own values in place of the defaults."""
    where = f"{instance.path}:{instance.number} {instance.name}"
    subckt = kit_data.subckts.get(instance.model)
    if subckt is None:
        raise MismatchError(f"{where}: the deck defines no subckt {instance.model}")
    if subckt.calls:
        raise MismatchError(f"{subckt.path}:{subckt.number}: {subckt.name} calls subcircuits, which is not read")

    # instance values replace the subcircuit's defaults of the same name
    outer = Scope([kit_data.globals])
    local = dict(subckt.params)
    for name, statement in instance.params.items():
        try:
            value = outer.value(statement)
        except EvaluationError as exc:
            raise MismatchError(f"{where}: {problem(exc)}") from None
        local[name] = Statement(name, repr(value), instance.path, instance.number)
    frames = [local, kit_data.globals]
    return subckt, local, frames, Scope(frames), where


def instance_cards(kit_data, instance):
    """{device name: the model card ngspice takes for it, or None for a model defined outside}."""
    subckt, _, _, plain, where = instance_scope(kit_data, instance)
    try:
        return {device.name: chosen_card(subckt, device, plain, kit_data.scale, where) for device in subckt.devices}
    except EvaluationError as exc:
        raise MismatchError(f"{where}: {problem(exc)}") from None


def instance_terms(kit_data, instance, prefix="xdut"):
    """Rows of every mismatch term of one instance, rows that cannot be set per instance, and whether any was found."""
    subckt, local, frames, plain, where = instance_scope(kit_data, instance)
    path = f"{prefix}.{instance.name}".lower() if prefix else instance.name.lower()

    # every device value must evaluate, so a statement cut from the kit is not read as no mismatch
    targets = []
    try:
        for device in subckt.devices:
            for name, statement in device.params.items():
                plain.value(statement)
                targets.append((statement, "alter", f"@{device.name[0]}.{path}.{device.name}[{name}]"))
            card = chosen_card(subckt, device, plain, kit_data.scale, where)
            if card is None:
                shared = [line for name, line in kit_data.models.items()
                          if name == device.model or name.startswith(device.model + ".")]
                if any(SWITCH in line.text.lower() for line in shared):
                    raise MismatchError(f"{shared[0].path}:{shared[0].number}: model {device.model} is shared by "
                                        "every instance and holds mismatch terms, which are not read")
                continue
            for name, statement in card.params.items():
                targets.append((statement, "altermod", f"@{path}:{card.name}[{name}]"))
        length, width = plain.name("l", None), plain.name("w", None)
        mult = plain.name("mult", None) if plain.find("mult") else 1.0
    except EvaluationError as exc:
        raise MismatchError(f"{where}: {problem(exc)}") from None

    rows, pending = [], []
    found_any = False
    for statement, command, target in targets:
        reached = closure(statement, frames)
        if not any(SWITCH in identifiers(item) for item in reached):
            continue
        found_any = True
        for term, sigma, owner in target_terms(statement, reached, frames, local):
            unit = UNITS.get(statement.name)
            if unit is None:
                raise MismatchError(f"{statement.where()}: term {term} reaches {statement.name}, "
                                    "whose unit is not known")
            drawn_once = kit_data.globals.get(owner.name) is owner
            made = Row(instance.name, instance.model, length, width, mult, term, statement.name, sigma, unit,
                       plain.value(statement), command, target, owner.name, owner.where(), not drawn_once,
                       "drawn once for the whole circuit" if drawn_once else "")
            (rows if made.per_instance else pending).append(made)
    return rows, pending, found_any


def identifiers(statement):
    return {name.lower() for name in IDENTIFIER.findall(statement.text)}


def target_terms(statement, reached, frames, local):
    """(term, sigma, owner) of every switched normal draw that reaches statement."""
    draws = []
    for owner in reached:
        try:
            tree = parsed(owner)
        except EvaluationError as exc:
            raise MismatchError(problem(exc)) from None
        draws += [(owner, tree, node[3]) for node in draw_nodes(tree)]

    def value(switch, draw, z):
        return Scope(frames, {draw: z}, switch).value(statement)

    found = []
    for owner, tree, index in draws:
        term = term_name(owner, tree, index, local)
        draw = (owner, index)
        try:
            middle = value(1, draw, 0.0)
            up = value(1, draw, 1.0) - middle
            down = middle - value(1, draw, -1.0)
            off = value(0, draw, 1.0) - value(0, draw, 0.0)
        except EvaluationError as exc:
            raise MismatchError(f"term {term} of {owner.where()}: {problem(exc)}") from None

        # a draw that moves the value with the switch off is process variation, not mismatch
        if off != 0.0:
            continue
        if not math.isclose(up, down, rel_tol=1e-9, abs_tol=1e-30):
            raise MismatchError(f"{owner.where()}: term {term} moves {statement.name} by {up:g} for +1 and "
                                f"{down:g} for -1 sigma, so it is not one normal term")
        found.append((term, abs(up), owner))
    return found


def declared(globals_, model):
    """Matching constants that the kit names for a model."""
    pattern = re.compile(rf"^(sw_mm_\w+_{re.escape(model)}|{re.escape(model)}__\w+_slope\d*)$")
    return {name: statement for name, statement in globals_.items() if pattern.match(name)}


def evaluate(cells, corner, netlists, lines=None, prefix="xdut"):
    """The mismatch table of each cell at one corner, the kit read once.

    lines are the statements the deck reads (default: the kit's combined
    models at the corner's section).
    """
    process = corner.process
    instances = {cell: read_netlist(path, cell) for cell, path in zip(cells, netlists, strict=True)}
    wanted = {instance.model for found in instances.values() for instance in found}
    kit_data = read_kit(deck_lines(process) if lines is None else lines, wanted)
    tables = []
    for cell in cells:
        rows, pending = [], []
        has_terms = {}
        for instance in instances[cell]:
            found, left, any_term = instance_terms(kit_data, instance, prefix)
            rows += found
            pending += left
            has_terms[instance.model] = has_terms.get(instance.model, False) or any_term
        used_terms = {row.term for row in rows + pending}
        unused = {}
        for model in sorted(has_terms):
            names = {name: statement for name, statement in declared(kit_data.globals, model).items()
                     if name not in used_terms}
            if names:
                unused[model] = names
        without = sorted(model for model, flag in has_terms.items() if not flag)
        tables.append(Table(cell, corner, rows, pending, without, unused, len(instances[cell])))
    return tables


def report_path(cell, corner, root):
    return Path(root) / "build" / "reports" / f"mismatch_{cell.removeprefix('sky130_fd_sc_hd__')}_{corner}.csv"


# output

def write_csv(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for row in table.rows + table.pending:
            writer.writerow([row.instance, row.model, f"{row.l:g}", f"{row.w:g}", f"{row.mult:g}", row.term,
                             f"{row.sigma:.6e}", row.unit, row.parameter, f"{row.base:.9e}",
                             f"{row.command} {row.target}" if row.per_instance else f"pending: {row.reason}"])
    return path


def short(model):
    return model.removeprefix("sky130_fd_pr__")


def lines_of(table):
    """The printed table of one cell."""
    out = [f"{table.cell} at {table.corner}: {table.instances} instances, D = {table.dimensions}",
           f"  {'instance':8s} {'model':18s} {'l':>5s} {'w':>5s} {'mult':>4s}  {'term':48s} {'sigma':>11s}  unit"]
    for row in table.rows:
        out.append(f"  {row.instance:8s} {short(row.model):18s} {row.l:5.3g} {row.w:5.3g} {row.mult:4g}  "
                   f"{row.term:48s} {row.sigma:11.4e}  {row.unit}")
    for row in table.pending:
        out.append(f"  pending {row.instance} {row.term} sigma {row.sigma:.4e} {row.unit}: {row.reason}")
    for model in table.without:
        out.append(f"  {model}: the kit gives no mismatch for this model")
    for model, names in table.unused.items():
        for name, statement in names.items():
            out.append(f"  {model}: {name} = {statement.text} is declared but no live statement reads it")
    return out


def extremes(tables):
    """(term kind, unit) -> (smallest row, largest row) over the tables."""
    kinds = {}
    for table in tables:
        for row in table.rows:
            kinds.setdefault((row.term, row.parameter, row.unit), []).append(row)
    return {key: (min(rows, key=lambda row: row.sigma), max(rows, key=lambda row: row.sigma))
            for key, rows in sorted(kinds.items())}


def markdown(tables, command, root):
    from .. import reporting
    corner = tables[0].corner
    out = [f"# Mismatch sigmas at {corner}", "",
           "Every term of the kit's combined models that `MC_MM_SWITCH` turns on is evaluated for each transistor "
           "of the extracted netlist, from its own l, w and mult, with the kit's own expression and the corner "
           "section's parameters and `MC_MM_SWITCH` set to 1. A sigma is the change of the parameter that the term "
           "reaches for one standard normal. File written by `vicorner mismatch --markdown`.", "",
           *reporting.run_table(root, command), "",
           "| Cell | Instances | D |", "| --- | ---: | ---: |"]
    out += [f"| {table.cell} | {table.instances} | {table.dimensions} |" for table in tables]
    out += ["", "| Term | Parameter | Smallest sigma | at | Largest sigma | at |",
            "| --- | --- | ---: | --- | ---: | --- |"]
    for (term, parameter, unit), (low, high) in extremes(tables).items():
        out.append(f"| {term} | {parameter} | {low.sigma:.4g} {unit} | {low.w:g}/{low.l:g} | "
                   f"{high.sigma:.4g} {unit} | {high.w:g}/{high.l:g} |")
    out += ["", "| Term | Kit statement | Parameter | Set per instance by, for the first instance |",
            "| --- | --- | --- | --- |"]
    first = {}
    for table in tables:
        for row in table.rows:
            first.setdefault((row.term, row.parameter), row)
    for (term, parameter), row in sorted(first.items()):
        source = f"{Path(row.source.rsplit(':', 1)[0]).name}:{row.source.rsplit(':', 1)[1]}"
        out.append(f"| {term} | {row.statement} ({source}) | {parameter} | `{row.command} {row.target}` |")
    pending = [row for table in tables for row in table.pending]
    without = sorted({model for table in tables for model in table.without})
    unused = {}
    for table in tables:
        for model, names in table.unused.items():
            unused.setdefault(model, {}).update(names)
    out += [""]
    out.append("No term is pending: every one can be set per instance." if not pending else
               "Pending terms: " + "; ".join(f"{row.instance} {row.term} {row.sigma:.4g} {row.unit}" for row in pending))
    if without:
        out.append(f"Models without mismatch: {', '.join(without)}.")
    for model, names in unused.items():
        out.append(f"{model} declares {', '.join(f'{name} = {statement.text}' for name, statement in names.items())}, "
                   "which no live statement reads.")
    for table in tables:
        out += ["", f"## {table.cell}", "",
                "Every instance listed carries the sigmas of its row (w/l in um, a mult other than 1 written as xN).", "",
                "| Model | w/l | Instances | Term | Parameter | Sigma |", "| --- | --- | --- | --- | --- | ---: |"]
        groups = {}
        for row in table.rows:
            groups.setdefault((row.model, row.w, row.l, row.mult, row.term, row.parameter, row.sigma, row.unit),
                              []).append(row.instance)
        for (model, width, length, mult, term, parameter, sigma, unit), names in sorted(groups.items()):
            size = f"{width:g}/{length:g}" + (f" x{mult:g}" if mult != 1 else "")
            out.append(f"| {short(model)} | {size} | {', '.join(names)} | {term} | {parameter} | {sigma:.4g} {unit} |")
    return "\n".join(out) + "\n"
