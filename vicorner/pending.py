"""signoff/pending: reading it, and refusing a row that waives an accuracy gate."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "signoff" / "pending"
ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")

# words that name an accuracy gate's figure, in a key or a reason
GATE_WORDS = re.compile(
    r"kit_median|kit median|median error|reference|unseen|timed path|check:paths|\bpaths\b|goals",
    re.IGNORECASE,
)
UNBUILT = "unbuilt:"


class PendingError(ValueError):
    pass


def read(path=PATH):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path.name} line {number}: a row needs a key and a reason: {line!r}")
        rows.append((match["key"], match["reason"].strip()))
    keys = [key for key, _ in rows]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise PendingError(f"{path.name}: keys listed twice: {', '.join(repeated)}")
    return rows


def waived_gates(rows):
    """Rows that waive an accuracy gate: any row but an unbuilt part that names one.

    A part that does not exist yet may name the gate it will become; a row
    that waives the figure of a gate that runs is refused.
    """
    found = []
    for key, reason in rows:
        if key.startswith(UNBUILT):
            if GATE_WORDS.search(key) and "not written" not in reason:
                found.append((key, reason))
            continue
        if GATE_WORDS.search(key) or GATE_WORDS.search(reason):
            found.append((key, reason))
    return found


def covering(rows, name, corner=None):
    """The row that lists a cell, arc or item by name, or None.

    A row covers a name when the last segment of its key is the name or a
    leading part of it (a cell covers its arcs, an arc its items), or when it
    is signoff's CELL/CORNER/present row for the name's cell at this corner.
    """
    target = name.split("/")
    for key, reason in rows:
        parts = key.rsplit(":", 1)[-1].split("/")
        if parts == target[:len(parts)]:
            return key, reason
        if len(parts) == 3 and parts[2] == "present" and parts[0] == target[0] and corner in (None, parts[1]):
            return key, reason
    return None


def roadmap(path=ROOT / "doc" / "roadmap.rst"):
    """(part, content) rows of the later-release table."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no roadmap at {path}")
    rows = []
    rules = 0
    for line in path.read_text().splitlines():
        if re.fullmatch(r"=+(\s+=+)+\s*", line):
            rules += 1
            continue
        if rules == 2 and line.strip():
            fields = re.split(r"\s{2,}", line.strip(), maxsplit=1)
            if len(fields) != 2:
                raise PendingError(f"{path.name}: a row needs a part and its content: {line!r}")
            rows.append(tuple(fields))
    if not rows:
        raise PendingError(f"{path.name} lists no part")
    return rows


def command_pending(args):
    rows = read()
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:42s} {reason}")
    later = roadmap()
    print(f"later release (doc/roadmap.rst), not blocking this one: {len(later)} parts")
    for part, content in later:
        print(f"  {part:42s} {content}")
    waived = waived_gates(rows)
    for key, _ in waived:
        print(f"error: {key} waives an accuracy gate")
    return 1 if waived else 0
