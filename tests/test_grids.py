import dataclasses

import pytest

from kit_files import CASES, DFXTP, parsed_corner
from vicorner import cells, grids, kit, libread

KIT_INDEX = [0.01, 0.5, 1.5]


def dfxtp():
    return cells.load(DFXTP)


def test_table_for_matches_the_writer():
    for (test, level), table_name in libread.PAIRING.items():
        assert grids.table_for(test, level) == table_name


def test_sample_grid_comes_first():
    cell = dfxtp()
    grid = grids.Grids(parsed_corner(), [cell], root=CASES / "grids")
    assert grid.source == "liberty/vicorner__tt_025C_1v80.lib"
    arc = cell.constraints[0]
    assert grid.constraint(cell, arc, "setup", 1) == ([0.01, 1.5], [0.01, 0.25, 1.5])
    assert grid.constraint(cell, arc, "setup", 0) == ([0.02, 1.4], [0.02, 0.25, 1.4])


def test_kit_grid_fills_what_the_sample_lacks():
    cell = dfxtp()
    grid = grids.Grids(parsed_corner(), [cell], root=CASES / "grids")
    assert grid.constraint(cell, cell.constraints[0], "hold", 1) == (KIT_INDEX, KIT_INDEX)
    slews, loads = grid.delay(cell, cell.delays[0])
    assert len(slews) == len(loads) == 7


def test_kit_source_ignores_the_sample():
    cell = dfxtp()
    grid = grids.Grids(parsed_corner(), [cell], root=CASES / "grids", source="kit")
    assert grid.source == "kit"
    assert grid.constraint(cell, cell.constraints[0], "setup", 1) == (KIT_INDEX, KIT_INDEX)
    assert grid.load_pf(cell) == pytest.approx(0.0005)


def test_grid_of_a_missing_corner_raises():
    corner = dataclasses.replace(parsed_corner(), kit_corner="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        grids.Grids(corner, [dfxtp()], root=CASES / "grids")
