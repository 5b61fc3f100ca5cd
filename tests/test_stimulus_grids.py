import json
from pathlib import Path

import pytest

from vicorner import cells, constraint, corners, grids, stimulus

ROOT = Path(__file__).resolve().parent.parent
SETTING = constraint.Setting(0.05, 0.1)
# the bracket's first half width and the widest after two doublings
HALVES_NS = (constraint.FRAME_NS, 4 * constraint.FRAME_NS)


def committed_grids():
    """(corner, cell, arc, level, clock slews, data slews) of every hold table of every committed grid."""
    described = [cells.load(path.stem, ROOT / "cells") for path in sorted((ROOT / "cells").glob("*.toml"))]
    found = []
    for path in sorted((ROOT / "liberty").glob("vicorner__*.lib")):
        corner = path.stem.split("__", 1)[1]
        grid = grids.Grids(corners.Corner.named(corner), described, ROOT)
        for cell in described:
            for arc in cell.constraints:
                for level in (0, 1):
                    found.append((corner, cell, arc, level, *grid.constraint(cell, arc, "hold", level)))
    for path in sorted((ROOT / "grids").glob("*.json")):
        data = json.loads(path.read_text())
        for cell in described:
            for arc in cell.constraints:
                for level in (0, 1):
                    label = f"{cell.name}/{arc.pin}/{arc.related_pin}/{arc.hold_type}/{grids.table_for('hold', level)}"
                    if label in data["grids"]:
                        found.append((data["corner"], cell, arc, level, *data["grids"][label]))
    return found


def check_hold(cell, arc, level, clock_slew, data_slew, side):
    """Problems of every hold stimulus at the bracket's ends; an empty list when all are sound."""
    problems = []
    for half in HALVES_NS:
        for value in (-half, half):
            try:
                timing, _ = constraint.timing(cell, arc, "hold", level, clock_slew, data_slew, value, half, 0.5,
                                              SETTING, side)
                for pin, wave in timing.waves.items():
                    wave.points(1.8, pin)
            except stimulus.StimulusError as exc:
                problems.append(f"{half:g} ns, hold {value:g} ns: {exc}")
                continue
            clock = timing.waves[arc.related_pin].ramps
            arrival = timing.waves[arc.pin].ramps[-2]
            settled = max([clock[0].end] + [wave.ramps[0].end for pin, wave in timing.waves.items()
                                            if pin not in (arc.pin, arc.related_pin) and wave.ramps])
            if arrival.start < settled:
                problems.append(f"{half:g} ns, hold {value:g} ns: the data reaches v at {arrival.start:.3f} ns, "
                                f"before the state is set at {settled:.3f} ns")
            if cell.group == "ff" and arrival.start < clock[1].end:
                problems.append(f"{half:g} ns, hold {value:g} ns: the data moves before the clock is idle")
    return problems


def test_every_hold_stimulus_of_every_committed_grid_is_sound():
    tables = committed_grids()
    corners = {corner for corner, *_ in tables}
    assert {"tt_025C_1v80", "ss_100C_1v60"} <= corners
    problems = []
    checked = 0
    for corner, cell, arc, level, clock_slews, data_slews in tables:
        for side in cell.side_states(arc):
            for clock_slew in clock_slews:
                for data_slew in data_slews:
                    checked += 1
                    problems += [f"{corner} {cell.short} {arc.pin} v={level} {dict(side)} at {clock_slew:g}, "
                                 f"{data_slew:g} ns, {text}"
                                 for text in check_hold(cell, arc, level, clock_slew, data_slew, side)]
    assert checked > 1000
    assert not problems, "\n".join(problems[:20])


def test_the_check_finds_a_stimulus_whose_data_reaches_v_early(monkeypatch):
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4", ROOT / "cells")
    monkeypatch.setattr(constraint, "GAP_NS", -3.0)
    assert check_hold(cell, cell.constraints[0], 1, 1.5, 1.5, ())


def test_the_check_finds_a_pwl_error(monkeypatch):
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4", ROOT / "cells")
    monkeypatch.setattr(constraint, "SETTLE_NS", -5.0)
    assert any("PWL" in text for text in check_hold(cell, cell.constraints[0], 1, 1.5, 1.5, ()))
