import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kit_files import CASES
from vicorner import cells, characterise, netlist, workers

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dlxtp_1"

pytestmark = pytest.mark.spice


def hold_rows(count):
    netlist.build(CELL, "extracted")
    items, _, _ = characterise.plan("tt_025C_1v80", [CELL], ROOT)
    rows = [item for item in items if item.kind == "constraint" and item.test == "hold" and item.level == 1]
    return rows[:count]


def values(outcomes):
    return [(outcome.item.name, outcome.values, outcome.errors) for outcome in outcomes]


def test_rows_do_not_depend_on_the_worker_count(tmp_path):
    items = hold_rows(2)
    single = characterise.run(items, characterise.Job("tt_025C_1v80", "extracted", str(ROOT),
                                                      str(tmp_path / "one.sqlite")), jobs=1)
    shared = characterise.run(items, characterise.Job("tt_025C_1v80", "extracted", str(ROOT),
                                                      str(tmp_path / "two.sqlite")), jobs=2)
    assert values(single) == values(shared)
    assert all(error is None for outcome in single for error in outcome.errors)

    # the kit's latch hold is negative on these rows, and so is the bisected one
    assert min(value for outcome in single for value in outcome.values) < 0


def test_a_cell_that_never_captures_gets_no_value(tmp_path):
    # a flop tested at the clock's falling edge never loads D, so no run passes
    items, _, _ = characterise.plan("tt_025C_1v80", ["sky130_fd_sc_hd__dfxtp_4"], ROOT)
    row = next(item for item in items if item.kind == "constraint" and item.test == "setup")
    wrong = characterise.Item(**{**row.__dict__, "edge": "fall", "columns": row.columns[:1]})
    netlist.build(row.cell, "extracted")
    outcome, = characterise.run([wrong], characterise.Job("tt_025C_1v80", "extracted", str(ROOT),
                                                          str(tmp_path / "cache.sqlite")), jobs=1)
    assert outcome.values == [None]
    assert outcome.errors[0]


# a run that can not go on

def broken_root(tmp_path, netlist_file):
    root = tmp_path / "copy"
    for folder in ("cells", "decks"):
        shutil.copytree(ROOT / folder, root / folder)
    target = root / "build" / "netlists" / "extracted" / f"{CELL}.spice"
    target.parent.mkdir(parents=True)
    shutil.copy(netlist_file, target)
    return root, target


def test_a_deck_that_does_not_load_stops_the_run_naming_the_netlist(tmp_path):
    root, target = broken_root(tmp_path, CASES / "netlist_unknown_device.spice")
    items = hold_rows(2)
    job = characterise.Job("tt_025C_1v80", "extracted", str(root), str(tmp_path / "cache.sqlite"))
    with pytest.raises(workers.RunAborted, match=str(target)):
        characterise.run(items, job, jobs=1)


def test_a_cut_netlist_stops_the_run_before_any_worker(tmp_path):
    root, target = broken_root(tmp_path, ROOT / "build" / "netlists" / "extracted" / f"{CELL}.spice")
    text = target.read_text().splitlines()
    target.write_text("\n".join(text[:len(text) // 2]) + "\n")
    job = characterise.Job("tt_025C_1v80", "extracted", str(root), str(tmp_path / "cache.sqlite"))
    with pytest.raises(netlist.NetlistError, match=str(target)):
        characterise.preflight(job, [CELL])


SESSION = """
import json, sys
sys.path.insert(0, {root!r})
from vicorner import spice
session = spice.Session.get()
found = []
for attempt in range(2):
    try:
        session.load(open({deck!r}).read())
        found.append("loaded")
    except spice.SessionLost as exc:
        found.append("lost: " + str(exc))
    except spice.SpiceError as exc:
        found.append("error: " + str(exc))
    # a lost session must refuse without calling libngspice again
    session.lib = None
print(json.dumps(found))
"""


def test_ngspice_that_can_not_recover_is_never_used_again():
    script = SESSION.format(root=str(ROOT), deck=str(CASES / "deck_unbalanced.sp"))
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
    first, second = json.loads(done.stdout.splitlines()[-1])
    assert first.startswith("lost: ") and "cannot recover" in first
    assert second == first
