"""Digests of the committed libraries, one line a cell, recomputed in CI without simulating."""

import hashlib
import json
import re
from pathlib import Path

from .. import characterise, constraint, corners, grids, kit, libread, liberty, measure, netlist, results, testbench
from .. import cache as cache_module
from .. import cells as cells_module
from .. import library as library_module

ROOT = Path(__file__).resolve().parents[2]
VIEW = "extracted"
# the writer and the readers it takes a corner's results and the committed library's groups from
WRITER = tuple(Path(module.__file__).resolve() for module in (liberty, libread, results))
LIBRARY_NAME = re.compile(r"^vicorner__(?P<corner>.+)\.lib$")
# what stops one cell's digest; anything else ends the command
INPUT_ERRORS = (cells_module.CellError, kit.KitError, corners.CornerError, netlist.NetlistError,
                testbench.BenchError, libread.LibertyError, OSError)


def inputs(cell_name, corner, root=ROOT, kit_root=None):
    """(label, text) pairs that a cell's digest covers, in their fixed order, with no machine path.

    The ngspice version of the cache key is left out, because reading it loads
    libngspice.
    """
    root = Path(root)
    cell = cells_module.load(cell_name, root / "cells")
    # the load comes from the kit whatever the grid source, so the committed library is not read again
    grid = grids.Grids(corner, [cell], root, source="kit")
    load_pf = grid.load_pf(cell)
    path = netlist.build(cell_name, VIEW, root)
    deck = testbench.render(cell, corner, VIEW, path, load_pf, root)
    files = testbench.included_files(deck, root)
    deck, files = testbench.key_input(deck, files, root, kit_root)
    # sorted after the roots become tokens: sorted by machine path, a root beside /opt moves the netlist
    files = sorted(files)
    setting = constraint.Setting(characterise.MAX_STEP_NS, kit.degrade_fraction(grid.kit_cells[cell_name]))
    settings = {**setting.as_dict(), "lattice_ps": setting.lattice_ps, "half_width_ps": setting.half_width_ps,
                "thresholds": corner.header().thresholds}
    return [
        ("deck", deck),
        ("files", "\n".join(f"{file}={sha}" for file, sha in files)),
        ("measure", measure.VERSION),
        ("settings", json.dumps(settings, sort_keys=True)),
        ("writer", "\n".join(f"{path.name}={cache_module.file_sha(path)}" for path in WRITER)),
        ("cell", cache_module.file_sha(root / "cells" / f"{cell_name}.toml")),
    ]


def digest(cell_name, corner, root=ROOT, kit_root=None):
    summed = hashlib.sha256()
    for label, text in inputs(cell_name, corner, root, kit_root):
        summed.update(f"{label}\n{text}".encode())
        summed.update(b"\0")
    return summed.hexdigest()


def write(corner, root=ROOT):
    """Write the manifest of the committed library of a corner; returns its path and cells."""
    root = Path(root)
    groups = library_module.library_groups(grids.sample_path(corner.name, root), root)
    digests = {name: library_module.Listed(digest(name, corner, root), group) for name, group in groups.items()}
    path = library_module.manifest_path(corner.name, root)
    partial = path.with_suffix(".partial")
    partial.write_text(library_module.render(corner.name, digests))
    partial.replace(path)
    return path, sorted(digests)


def committed_corners(root=ROOT):
    """Corner names of every committed library, from their file names."""
    found = []
    for path in sorted((Path(root) / "liberty").glob("vicorner__*.lib")):
        found.append(LIBRARY_NAME.match(path.name)["corner"])
    return found


def check(chosen=None, root=ROOT):
    """(finding lines, last line, passed) of the manifests of the committed libraries.

    chosen is a list of corners, or None for every committed library, whose
    corners are parsed here from the file names.
    """
    root = Path(root)
    corner_names = committed_corners(root) if chosen is None else [corner.name for corner in chosen]
    given = {corner.name: corner for corner in chosen or ()}
    findings = []
    cells_total = differing = unreadable = stray = 0
    for corner_name in corner_names:
        try:
            corner = given.get(corner_name) or corners.Corner.named(corner_name, root)
            groups = library_module.library_groups(grids.sample_path(corner_name, root), root)
        except (kit.KitError, corners.CornerError, library_module.ManifestError) as exc:
            findings.append(f"manifest: {corner_name}: {exc}")
            unreadable += 1
            continue
        names = list(groups)
        cells_total += len(names)
        try:
            listed = library_module.read(library_module.manifest_path(corner_name, root), corner_name, root)
        except library_module.ManifestError as exc:
            findings.append(f"manifest: {corner_name}: {exc}")
            differing += len(names)
            continue
        where = library_module.shown(library_module.manifest_path(corner_name, root), root)
        library = library_module.shown(grids.sample_path(corner_name, root), root)
        for name in sorted(set(listed) - set(names)):
            findings.append(f"manifest: {corner_name}/{name} is listed in {where} but the library has no such cell")
            stray += 1
        for name in names:
            if name not in listed:
                findings.append(f"manifest: {corner_name}/{name} is not listed in {where}")
                differing += 1
                continue
            before = len(findings)
            if groups[name] != listed[name].group:
                findings.append(f"manifest: {corner_name}/{name}: its group in {library} is not the one its "
                                "release run wrote, so the library was edited after it")
            try:
                found = digest(name, corner, root)
            except INPUT_ERRORS as exc:
                findings.append(f"manifest: {corner_name}/{name} cannot be recomputed: {str(exc).splitlines()[0]}")
            else:
                if found != listed[name].inputs:
                    findings.append(f"manifest: {corner_name}/{name} differs: rebuild the corner (release run)")
            differing += len(findings) > before
    libraries = len(corner_names)
    if not libraries:
        return findings, "manifest: FAIL, no committed library to check", False
    if findings:
        parts = []
        if cells_total or not unreadable:
            parts.append(f"{differing} of {cells_total} cells differ")
        if unreadable:
            parts.append(f"{unreadable} of {libraries} libraries unreadable")
        if stray:
            parts.append(f"{stray} listed {'cell' if stray == 1 else 'cells'} not in the library")
        return findings, "manifest: FAIL, " + ", ".join(parts), False
    counted = "library" if libraries == 1 else "libraries"
    return findings, f"manifest: PASS, {cells_total} cells of {libraries} {counted}", True


def command_manifest(args, root):
    path, names = write(args.corner, root)
    print(f"wrote {path.relative_to(root)} with {len(names)} cells: "
          + ", ".join(name.split("__")[-1] for name in names))
    return 0


def command_check_manifest(args, root):
    findings, last, passed = check(args.corner, root)
    for line in findings:
        print(line)
    print(last)
    return 0 if passed else 1
