from pathlib import Path

import pytest

from vicorner import cells, characterise, netlist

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
