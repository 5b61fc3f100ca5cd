"""Cell netlists: the extracted view from signoff extract and the kit's plain view."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import cells, kit

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("extracted", "plain")
CONFIG = "signoff/vicorner.toml"


class NetlistError(RuntimeError):
    pass


def path_of(cell, view, root=ROOT):
    if view not in VIEWS:
        raise NetlistError(f"view must be one of {', '.join(VIEWS)}, not {view!r}")
    return Path(root) / "build" / "netlists" / view / f"{cell}.spice"


def build(cell, view, root=ROOT):
    """Write build/netlists/VIEW/CELL.spice unless it exists; an existing file is kept."""
    path = path_of(cell, view, root)
    if path.is_file():
        check(path, cell)
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    if view == "extracted":
        text = extract(cell, root)
    else:
        text = plain(cell)

    # the partial file is checked before the rename, so a bad netlist is left
    # as CELL.partial for inspection and never becomes the kept file
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    check(partial, cell)
    partial.replace(path)
    return path


def extract(cell, root=ROOT):
    if shutil.which("signoff") is None:
        raise NetlistError("signoff is not on PATH; it writes the extracted netlists")
    with tempfile.TemporaryDirectory(dir=Path(root) / "build") as folder:
        result = subprocess.run(
            ["signoff", "extract", CONFIG, cell, "--to", folder],
            cwd=root, capture_output=True, text=True,
        )
        written = Path(folder) / f"{cell}.spice"
        if result.returncode != 0 or not written.is_file():
            raise NetlistError(f"signoff extract {cell} failed: {result.stdout[-400:]} {result.stderr[-400:]}")
        return written.read_text()


def plain(cell):
    source = kit.spice_library().read_text(errors="replace")
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", source, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NetlistError(f"the kit's SPICE has no subcircuit {cell}")
    return f"* {cell}, the kit's plain netlist\n" + match.group(0) + "\n"


def ports(text, cell, source="netlist"):
    """Port names in the order of the .subckt line."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            names = fields[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                names += follow[1:].split()
            return [name for name in names if "=" not in name]
    raise NetlistError(f"no .subckt {cell} in {source}")


def check(path, cell):
    """The ports of a built netlist, once its .subckt CELL is known to be closed."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"{path}: the netlist is empty")
    names = ports(text, cell, path)

    # subckt balance
    depth = 0
    opened = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if opened is not None:
                raise NetlistError(f"{path}: .subckt {cell} (line {opened}) has no .ends "
                                   f"before the .subckt on line {number}")
            if len(fields) >= 2 and fields[1] == cell:
                opened = number
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise NetlistError(f"{path}: .ends on line {number} closes no .subckt")
            depth -= 1
            opened = None
    if opened is not None:
        raise NetlistError(f"{path}: .subckt {cell} (line {opened}) has no .ends (the file may be cut short)")
    if depth:
        raise NetlistError(f"{path}: {depth} .subckt without .ends")
    return names


def command_netlist(args):
    for name in cells.full_names(args.cells):
        print(build(name, args.view))
    return 0
