"""Reading the committed files of the statistics: whole lines, header fields and values of fixed decimals."""

import math
import re
from datetime import datetime, timezone
from pathlib import Path

from .. import reporting

WHOLE = re.compile(r"^\d+$")
# decimals of every value in ps of the Monte Carlo and search CSVs
DECIMALS = 2


def whole_lines(path, error):
    """The lines of a file, refused unless its last line ends in a newline.

    Every writer ends its last line, so a file without that newline was cut
    short, and its last value may read as a different number.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise error(f"{path} cannot be read: {exc.strerror or exc}") from None
    lines = text.splitlines()
    if not lines:
        raise error(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise error(f"{path}:{len(lines)}: the last line has no newline, so the file is cut short")
    return lines


def fields(path, lines, prefix, keys, error, missing=""):
    """({key: value}, count) of the leading lines 'PREFIX key: value', count being the number of leading lines.

    Only the keys named are kept. A key given twice or not at all raises,
    naming the file, with missing appended to the second message.
    """
    found = {}
    count = 0
    for count, line in enumerate(lines):
        if not line.startswith(prefix):
            break
        key, colon, value = line[len(prefix):].strip().partition(":")
        if colon and key in keys:
            if key in found:
                raise error(f"{path}: '{key}' is given twice")
            found[key] = value.strip()
    else:
        count = len(lines)
    absent = [key for key in keys if key not in found]
    if absent:
        raise error(f"{path}: the header has no '{absent[0]}'{missing}")
    return found, count


def number(path, found, key, kind, error):
    """A header field as an int or a finite float; raises naming the file and the key."""
    try:
        value = kind(found[key])
    except ValueError:
        raise error(f"{path}: {key} '{found[key]}' is not a {'whole ' if kind is int else ''}number") from None
    if kind is float and not math.isfinite(value):
        raise error(f"{path}: {key} '{found[key]}' is not a finite number")
    return value


def fixed(text, decimals):
    """Whether text is a number written with exactly that many decimals, as the writers write them."""
    return re.fullmatch(rf"-?\d+\.\d{{{decimals}}}", text) is not None


def facts(target, load_pf, population, seed, count, nominal_ps, root):
    """The header fields that a search's and a Monte Carlo's CSV share, the commit and date of this run among them."""
    return {"cell": target.cell, "corner": target.corner.name, "arc": target.arc,
            "clock_slew_ns": repr(target.clock_slew), "data_slew_ns": repr(target.data_slew),
            "load_pf": repr(load_pf), "population": population, "seed": seed, "count": count,
            "nominal_ps": repr(nominal_ps), "commit": reporting.git_state(root),
            "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")}


def value_text(value):
    """A value in ps as the writers write it, empty for a point that failed."""
    return "" if value is None else f"{value:.{DECIMALS}f}"


def write(path, note, header, keys, columns, rows):
    """A CSV of '# key: value' header lines and rows, written whole to a side file first, so a cut run leaves none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {note}", *(f"# {key}: {header[key]}" for key in keys), columns, *rows]
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path
