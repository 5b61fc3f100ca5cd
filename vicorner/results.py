"""The results file of a corner: where it lies, reading it back and folding a run into it."""

import json
from pathlib import Path

from . import cells as cells_module

ROOT = Path(__file__).resolve().parent.parent


class ResultsError(RuntimeError):
    """A results file that cannot be read or does not belong to its corner and view."""


def results_path(corner, view, root=ROOT):
    return Path(root) / "build" / "results" / f"{corner}.{view}.json"


def read_results(corner, view, root=ROOT):
    """The corner's results, or None where none were written, with every cell's grid source and step.

    Files written before the results were kept per cell hold one grid source
    and one step for the whole run, and each of their cells takes those.
    """
    path = results_path(corner, view, root)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_bytes().decode())
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ResultsError(f"{path}: cannot be read ({exc})") from exc
    if not isinstance(data, dict):
        raise ResultsError(f"{path}: not a results file")
    for key, kind, shape in (("cells", list, "a list of cell names"), ("tables", dict, "an object of cells"),
                             ("failures", list, "a list"), ("contours", dict, "an object of files"),
                             ("cell_sources", dict, "an object of cells")):
        if key in ("cells", "tables") and key not in data:
            raise ResultsError(f"{path}: no {key}")
        if not isinstance(data.get(key, kind()), kind):
            raise ResultsError(f"{path}: {key} must be {shape}")
    if not all(isinstance(name, str) for name in data["cells"]):
        raise ResultsError(f"{path}: cells must be a list of cell names")
    for key, wanted in (("corner", corner), ("view", view)):
        if data.get(key, wanted) != wanted:
            raise ResultsError(f"{path}: holds the {key} {data[key]!r}, not {wanted}")
    if any(not isinstance(failure, dict) or not isinstance(failure.get("item"), str)
           for failure in data.get("failures", [])):
        raise ResultsError(f"{path}: a failure names no item")
    data.setdefault("corner", corner)
    data.setdefault("view", view)
    data.setdefault("failures", [])
    data.setdefault("contours", {})
    sources = data.setdefault("cell_sources", {})
    for name in data["cells"]:
        entry = sources.setdefault(name, {"grid_source": data.get("grid_source", "unknown"),
                                          "max_step_ns": data.get("max_step_ns")})
        if not isinstance(entry, dict) or not {"grid_source", "max_step_ns"} <= set(entry):
            raise ResultsError(f"{path}: cell_sources of {name} must hold grid_source and max_step_ns")
    return data


def in_order(names):
    """Cell names once each: the project's cells in their own order, then any other in the order seen."""
    seen = list(dict.fromkeys(names))
    return [name for name in cells_module.DEFAULT_CELLS if name in seen] + \
        [name for name in seen if name not in cells_module.DEFAULT_CELLS]


def merged(previous, data):
    """The corner's results after a run: the run's cells take their new results and every other cell keeps its own.

    A re-run cell loses its old tables, failures and contour entries. The
    grid source and step of the whole file are shared by every cell or given
    as "mixed" and None, and each cell's own stand in cell_sources. The
    stats are the last run's, whose cells are run_cells.
    """
    ran = set(data["cells"])
    earlier = previous or {"cells": [], "tables": {}, "failures": [], "contours": {}, "cell_sources": {}}
    kept = [name for name in earlier["cells"] if name not in ran]
    names = in_order([*earlier["cells"], *data["cells"]])
    tables = {**{name: earlier["tables"][name] for name in kept if name in earlier["tables"]}, **data["tables"]}
    sources = {**{name: earlier["cell_sources"][name] for name in kept},
               **{name: {"grid_source": data["grid_source"], "max_step_ns": data["max_step_ns"]}
                  for name in data["cells"]}}
    grid_sources = {entry["grid_source"] for entry in sources.values()}
    steps = {entry["max_step_ns"] for entry in sources.values()}
    return {
        "corner": data["corner"],
        "view": data["view"],
        "cells": names,
        "grid_source": grid_sources.pop() if len(grid_sources) == 1 else "mixed",
        "max_step_ns": steps.pop() if len(steps) == 1 else None,
        "cell_sources": {name: sources[name] for name in names},
        "tables": {name: tables[name] for name in names if name in tables},
        "failures": [failure for failure in earlier["failures"] if failure["item"].split("/")[0] not in ran]
        + data["failures"],
        "contours": {**{path: count for path, count in earlier["contours"].items()
                        if Path(path).parent.name not in ran}, **data["contours"]},
        "run_cells": list(data["cells"]),
        "stats": data["stats"],
    }
