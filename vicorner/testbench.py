"""One cell's deck, loaded once into a worker's ngspice, with cached runs."""

import functools
import re
import string
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cache as cache_module
from . import kit, netlist, spice
# paths.py hashes its own bytes into the key of every path run, so it keeps this name for the corner
from .corners import Corner  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "decks" / "cell.sp"
SUPPLY_NAMES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?\s*(\S+)?', re.IGNORECASE)
PROJECT_TOKEN = "<project>"
KIT_TOKEN = "<kit>"


class BenchError(RuntimeError):
    pass


class DeckNotLoaded(spice.Unrecoverable):
    """ngspice would not load the deck, so no point of it can run."""


class PointNotSet(spice.Unrecoverable):
    """ngspice refused a process point's alters, so the session's state is unknown."""


def render(cell, corner, view, netlist_path, load_pf, root=ROOT):
    """The deck text for one cell at one corner, sources at rest."""
    ports = netlist.ports(Path(netlist_path).read_text(), cell.name, str(netlist_path))
    sources = [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    saves = [f"v({pin.lower()})" for pin in (*cell.inputs, *cell.outputs)]
    saves += [f"i(v{pin.lower()})" for pin in cell.inputs]
    missing = [port for port in ports if port not in cell.inputs and port not in cell.outputs
               and port not in cell.supplies]
    if missing:
        raise BenchError(f"{cell.name}: netlist ports {missing} are not in the cell description")
    template = string.Template((Path(root) / "decks" / "cell.sp").read_text())
    return template.substitute(
        cell=cell.name,
        view=view,
        corner=corner.name,
        models=str(kit.models_path()),
        process=corner.process,
        netlist=str(Path(netlist_path).resolve()),
        temp=f"{corner.temp:g}",
        supplies=supply_sources(cell, corner),
        sources="\n".join(sources),
        ports=" ".join(port.lower() for port in ports),
        output=cell.output.lower(),
        load=f"{load_pf * 1e-12:.6e}",
        saves=" ".join(saves),
    )


def supply_sources(cell, corner):
    """One DC source a supply pin, on a node named after the pin."""
    lines = []
    for pin, kind in cell.supplies.items():
        level = corner.vdd if SUPPLY_NAMES[kind] == "vdd" else 0.0
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {level:g}")
    return "\n".join(lines)


def included_files(deck, root=ROOT):
    """Every file the deck reads, following .lib sections and nested includes."""
    found = {}

    def follow(path, section=None):
        path = Path(path).resolve()
        if not path.is_file():
            raise BenchError(f"included file {path} is missing")
        key = (str(path), section)
        if key in found:
            return
        found[key] = cache_module.file_sha(path)
        lines = path.read_text(errors="replace").splitlines()
        if section is not None:
            lines = lib_section(lines, section, path)
        for line in lines:
            visit(line, path.parent)

    def visit(line, folder):
        match = INCLUDE.match(line)
        if not match:
            return
        kind, target, section = match.groups()
        target = Path(target) if Path(target).is_absolute() else folder / target
        if kind.lower() == "lib":
            if section is None:
                return
            follow(target, section)
        else:
            follow(target)

    for line in deck.splitlines():
        visit(line, Path(root))
    return sorted((f"{path}#{section}" if section else path, sha) for (path, section), sha in found.items())


def lib_section(lines, section, path):
    inside = False
    chosen = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
            continue
        if inside and len(words) >= 2 and words[0].lower() == ".endl" and words[1] == section:
            return chosen
        if inside:
            chosen.append(line)
    raise BenchError(f"{path} has no .lib section {section}")


def root_tokens(root=ROOT, kit_root=None):
    """Each form of the project and kit roots with its token, longest first so a nested root wins."""
    if kit_root is None:
        kit_root = kit.kit_root()
    tokens = {}
    for folder, token in ((Path(root), PROJECT_TOKEN), (Path(kit_root), KIT_TOKEN)):
        for form in {folder.absolute(), folder.resolve()}:
            tokens[str(form)] = token
    return sorted(tokens.items(), key=lambda pair: len(pair[0]), reverse=True)


def key_input(deck, files, root=ROOT, kit_root=None):
    """Deck text and (path, sha) pairs with the roots replaced by tokens.

    A file outside both roots keeps its absolute path, so moving such a file
    misses the cache.
    """
    if kit_root is None:
        kit_root = kit.kit_root()
    return anchored(deck, tuple(files), Path(root), Path(kit_root))


# cached, because a bench asks with the same deck and files on every run
@functools.lru_cache(maxsize=16)
def anchored(deck, files, root, kit_root):
    tokens = root_tokens(root, kit_root)
    # match whole paths, so a root of /a/b leaves /a/bc alone
    pattern = re.compile(r'(?<![^\s"\'=])(' + "|".join(re.escape(form) for form, _ in tokens) + r')(?=[/\s"\'#]|\Z)')
    replacement = dict(tokens)

    def replace(text):
        return pattern.sub(lambda match: replacement[match.group(1)], text)

    return replace(deck), tuple((replace(path), sha) for path, sha in files)


def run_key(deck, files, version, alters, analysis, measure, root=ROOT, kit_root=None):
    """The cache key of one run, the same for every copy of the project and kit."""
    deck, files = key_input(deck, files, root, kit_root)
    return cache_module.deck_key(deck, alters, analysis, files, version, measure)


@dataclass
class Run:
    ok: bool
    value: dict
    reason: str = None
    cached: bool = False


@dataclass
class Bench:
    """A deck with its key parts, loaded at the first run the cache cannot answer."""
    deck: str
    files: list
    vdd: float
    load_pf: float
    reader: object = None           # a read-only Cache, or None
    written: list = field(default_factory=list)
    transients: int = 0
    hits: int = 0
    root: Path = ROOT
    loads: int = 0
    load_seconds: float = 0.0
    point: object = None            # a process point (vicorner.points.Point), or None for the kit's own values

    def __post_init__(self):
        self.session = spice.Session.get()
        self.made = {}              # runs of this bench not yet in the reader's file

    def load(self):
        if self.session.deck == self.deck:
            return
        began = time.perf_counter()
        try:
            self.session.load(self.deck)
        except spice.SpiceError as exc:
            raise DeckNotLoaded(f"{self.deck.splitlines()[0].lstrip('* ')}: {exc}") from exc
        finally:
            self.loads += 1
            self.load_seconds += time.perf_counter() - began

    def key(self, alters, analysis, measure):
        return run_key(self.deck, self.files, self.session.version, alters, analysis, measure, self.root)

    def state(self):
        """The alter lines of the bench's point, which stand before a run's own alters in its key."""
        return [] if self.point is None else list(self.point.state())

    def settle(self):
        """Put the loaded session at the bench's point, or at the values it loaded where there is none.

        A target's loaded value is kept in a vector of the const plot before a
        point first moves it, and a point sets that vector plus its shift, so
        the shift adds to the kit's own corner value. A run without a point puts
        every moved target back first. Neither step enters the key, because the
        loaded values follow from the deck and its files.
        """
        session = self.session
        wanted = {} if self.point is None else {target: (command, name)
                                                 for command, target, name in self.point.targets()}
        reads = [target for target in wanted if target not in session.bases]
        if reads:
            self.send("setplot const")
        for target in reads:
            self.send(f"let {wanted[target][1]} = {target}")
            session.bases.add(target)
        for target in [target for target in session.altered if target not in wanted]:
            command, name = session.altered[target]
            self.send(f"{command} {target} = {name}")
            del session.altered[target]

        # a target counts as moved before its alter is sent, so a refused one is still put back
        for (target, moved), line in zip(wanted.items(), self.state(), strict=True):
            session.altered[target] = moved
            self.send(line)

    def send(self, line):
        """One command of a point; ngspice's refusal or error text raises PointNotSet."""
        try:
            self.session.take_output()
            self.session.command(line)
            problems = spice.errors_in(self.session.take_output())
        except spice.SpiceError as exc:
            problems = [str(exc)]
        if problems:
            raise PointNotSet(f"'{line}': {' | '.join(problems)}")

    def run(self, alters, step_ns, stop_ns, max_step_ns, vectors, measure, evaluate):
        """One transient: cached figures, or a simulation measured by evaluate.

        evaluate(vectors) returns a dict of figures or raises; a raise is kept
        as a failure with its text, in the cache too.
        """
        analysis = f"tran {step_ns * 1e-9:.6e} {stop_ns * 1e-9:.9e} 0 {max_step_ns * 1e-9:.6e}"
        key = self.key([*self.state(), *alters], analysis, measure)
        hit = self.made.get(key)
        if hit is None and self.reader is not None:
            hit = self.reader.get(key)
        if hit is not None:
            self.hits += 1
            ok, value, reason = hit
            return Run(ok, value, reason, cached=True)
        self.transients += 1
        self.load()
        self.settle()
        try:
            self.session.take_output()
            for line in alters:
                self.session.command(line)
            self.session.command(analysis)
            problems = spice.errors_in(self.session.take_output())
            if problems:
                raise spice.SpiceError(" | ".join(problems))
            data = {name: self.session.vector(name) for name in vectors}
            self.session.command("destroy all")
            value = evaluate(data)
            result = Run(True, value)
        except (spice.SpiceError, ArithmeticError, ValueError, RuntimeError) as exc:
            try:
                self.session.command("destroy all")
            except spice.SpiceError:
                pass
            result = Run(False, None, f"{type(exc).__name__}: {exc}")
        self.written.append((key, result.ok, result.value, result.reason))
        self.made[key] = (result.ok, result.value, result.reason)
        return result
