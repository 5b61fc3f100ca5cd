import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kit_files import CASES, parsed_corner
from vicorner import bisection, characterise, netlist, workers

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dlxtp_1"
FLOP = "sky130_fd_sc_hd__dfxtp_4"

pytestmark = pytest.mark.spice


def hold_tables(size=2, committed=False):
    """The hold tables of both captured values, cut to size by size points.

    Without committed, the values are seeded from the table alone, not from
    the committed sample.
    """
    netlist.build(CELL, "extracted")
    items, _, _ = characterise.plan(parsed_corner(), [CELL], ROOT)
    found = []
    for item in items:
        if item.kind != "constraint":
            continue
        (test, clock_slews, data_slews), = [table for table in item.tables if table[0] == "hold"]
        found.append(dataclasses.replace(item, tables=((test, clock_slews[:size], data_slews[:size]),),
                                         seeds=item.seeds if committed else ()))
    return found


def values(outcomes):
    return [(outcome.item.name, outcome.tables, outcome.errors) for outcome in outcomes]


@pytest.fixture(scope="module")
def cold_run(tmp_path_factory):
    """One cold run on one worker at a time, and the cache it filled.

    The latch's 2 by 2 hold tables of both captured values stand between
    the flop's capacitance items, and a flop constraint at the wrong edge
    comes last, so that one run serves the tests of both decks.
    """
    cache = tmp_path_factory.mktemp("single") / "one.sqlite"
    latch = hold_tables()
    netlist.build(FLOP, "extracted")
    items, _, _ = characterise.plan(parsed_corner(), [FLOP], ROOT)
    capacitance = [item for item in items if item.kind == "capacitance"]

    # a flop tested at the clock's falling edge never loads D, so no run passes
    item = next(item for item in items if item.kind == "constraint")
    test, clock_slews, data_slews = item.tables[0]
    wrong = dataclasses.replace(item, edge="fall", tables=((test, clock_slews[:1], data_slews[:1]),))

    mixed = [latch[0], capacitance[0], latch[1], capacitance[1], wrong]
    outcomes = characterise.run(mixed, characterise.Job(parsed_corner(), "extracted", str(ROOT), str(cache)), jobs=1)
    return mixed, outcomes, cache


@pytest.fixture(scope="module")
def single_worker(cold_run):
    """The latch's hold tables, their outcomes on one worker, cold, and the cache they filled."""
    mixed, outcomes, cache = cold_run
    latch = [(item, outcome) for item, outcome in zip(mixed, outcomes) if item.cell == CELL]
    return [item for item, _ in latch], [outcome for _, outcome in latch], cache


def test_tables_do_not_depend_on_the_worker_count(single_worker, tmp_path):
    items, single, _ = single_worker
    shared = characterise.run(items, characterise.Job(parsed_corner(), "extracted", str(ROOT),
                                                      str(tmp_path / "two.sqlite")), jobs=2)
    assert values(single) == values(shared)
    assert all(not outcome.errors for outcome in single)

    # the kit's latch hold is negative on these points, and so is the bisected one
    found = [value for outcome in single for row in outcome.tables["hold"]["values"] for value in row]
    assert len(found) == 8 and min(found) < 0

    # the last point is seeded from the value before and the row before
    windows = [extra["seed_window_ps"] for outcome in single for row in outcome.tables["hold"]["extra"]
               for extra in row]
    assert windows == [None, bisection.ROW_WINDOW_PS, bisection.COLUMN_WINDOW_PS, bisection.PLANE_WINDOW_PS] * 2

    # a rebuild seeded from the committed sample finds the same values
    committed = characterise.run(hold_tables(committed=True),
                                 characterise.Job(parsed_corner(), "extracted", str(ROOT),
                                                  str(tmp_path / "committed.sqlite")), jobs=1)
    assert [outcome.tables["hold"]["values"] for outcome in committed] == \
        [outcome.tables["hold"]["values"] for outcome in single]
    windows = [extra["seed_window_ps"] for outcome in committed for row in outcome.tables["hold"]["extra"]
               for extra in row]
    assert windows == [bisection.SAMPLE_WINDOW_PS] * 8


def test_a_cell_that_never_captures_gets_no_value(cold_run):
    mixed, outcomes, _ = cold_run
    (test, clock_slews, data_slews), = mixed[-1].tables
    outcome = outcomes[-1]
    assert outcome.tables[test]["values"] == [[None]]
    assert outcome.errors[0].startswith(f"{test} at clock {clock_slews[0]:g} ns, data {data_slews[0]:g} ns: ")


def test_a_worker_never_loads_a_second_deck(cold_run):
    _, outcomes, _ = cold_run
    decks = {}
    for outcome in outcomes:
        decks.setdefault(outcome.worker, set()).add(outcome.item.cell)
    assert sorted(len(cells) for cells in decks.values()) == [1, 1]
    assert sum(outcome.loads for outcome in outcomes) == 2


def test_a_warm_rerun_loads_no_deck(single_worker, tmp_path):
    # the cold run is the fixture's own, so its runs are simulated once for both tests
    items, cold, cache = single_worker
    warm_cache = tmp_path / "warm.sqlite"
    shutil.copy(cache, warm_cache)
    warm = characterise.run(items, characterise.Job(parsed_corner(), "extracted", str(ROOT), str(warm_cache)), jobs=1)
    assert [outcome.loads for outcome in cold] == [1, 0]
    assert [outcome.loads for outcome in warm] == [0, 0]
    assert sum(outcome.transients for outcome in warm) == 0
    assert values(warm) == values(cold)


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
    items = hold_tables()
    job = characterise.Job(parsed_corner(), "extracted", str(root), str(tmp_path / "cache.sqlite"))
    with pytest.raises(workers.RunAborted, match=str(target)):
        characterise.run(items, job, jobs=1)


def test_a_cut_netlist_stops_the_run_before_any_worker(tmp_path):
    root, target = broken_root(tmp_path, ROOT / "build" / "netlists" / "extracted" / f"{CELL}.spice")
    text = target.read_text().splitlines()
    target.write_text("\n".join(text[:len(text) // 2]) + "\n")
    job = characterise.Job(parsed_corner(), "extracted", str(root), str(tmp_path / "cache.sqlite"))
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
