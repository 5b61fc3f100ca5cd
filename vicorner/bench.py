"""One cell's deck, loaded once into a worker's ngspice, with cached runs."""

import re
import string
from dataclasses import dataclass, field
from pathlib import Path

from . import cache as cache_module
from . import kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "decks" / "cell.sp"
SUPPLY_NAMES = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?\s*(\S+)?', re.IGNORECASE)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def named(cls, name):
        process, temp, vdd = kit.parse_corner_name(name)
        return cls(name, process, vdd, temp)


def render(cell, corner, view, netlist_path, load_pf, root=ROOT):
    """The deck text for one cell at one corner, sources at rest."""
    ports = netlist.ports(Path(netlist_path).read_text(), cell.name)
    supplies = []
    for pin, kind in cell.supplies.items():
        level = corner.vdd if SUPPLY_NAMES[kind] == "vdd" else 0.0
        supplies.append(f"v{pin.lower()} {pin.lower()} 0 {level:g}")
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
        supplies="\n".join(supplies),
        sources="\n".join(sources),
        ports=" ".join(port.lower() for port in ports),
        output=cell.output.lower(),
        load=f"{load_pf * 1e-12:.6e}",
        saves=" ".join(saves),
    )


def included_files(deck):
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
        visit(line, ROOT)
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


@dataclass
class Run:
    ok: bool
    value: dict
    reason: str = None
    cached: bool = False


@dataclass
class Bench:
    """A loaded deck with its key parts. One per worker process at a time."""
    deck: str
    files: list
    vdd: float
    load_pf: float
    reader: object = None           # a read-only Cache, or None
    written: list = field(default_factory=list)
    transients: int = 0
    hits: int = 0

    def __post_init__(self):
        self.session = spice.Session.get()
        if self.session.deck != self.deck:
            self.session.load(self.deck)

    def key(self, alters, analysis, measure):
        return cache_module.deck_key(self.deck, alters, analysis, self.files, self.session.version, measure)

    def run(self, alters, step_ns, stop_ns, max_step_ns, vectors, measure, evaluate):
        """One transient: cached figures, or a simulation measured by evaluate.

        evaluate(vectors) returns a dict of figures or raises; a raise is kept
        as a failure with its text, in the cache too.
        """
        analysis = f"tran {step_ns * 1e-9:.6e} {stop_ns * 1e-9:.9e} 0 {max_step_ns * 1e-9:.6e}"
        key = self.key(alters, analysis, measure)
        if self.reader is not None:
            hit = self.reader.get(key)
            if hit is not None:
                self.hits += 1
                ok, value, reason = hit
                return Run(ok, value, reason, cached=True)
        self.transients += 1
        if self.session.deck != self.deck:
            self.session.load(self.deck)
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
        return result
