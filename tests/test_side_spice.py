import json
import subprocess
import sys
from pathlib import Path

import pytest

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent

# one process a cell, because libngspice slows with every further deck in one process
RUNS = """
import json, sys
from vicorner import cells, constraint, corners, netlist, testbench
from vicorner.characterise import MAX_STEP_NS

name, pin, clock_slew, data_slew = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
corner = corners.Corner.named("tt_025C_1v80")
cell = cells.load(name)
path = netlist.build(name, "extracted")
deck = testbench.render(cell, corner, "extracted", path, 0.0005)
made = testbench.Bench(deck, testbench.included_files(deck), corner.vdd, 0.0005)
setting = constraint.Setting(MAX_STEP_NS, 0.1)
arc = next(arc for arc in cell.constraints if arc.pin == pin)
found = []
for side in cell.side_states(arc):
    for test, level in (("setup", 1), ("setup", 0), ("hold", 0)):
        states = constraint.start_values(cell, arc, level, side)
        result, d_ref = constraint.independent(made, cell, arc, test, level, clock_slew, data_slew, setting, side)
        half = constraint.frame_ns(result.half_width_ps)
        at = constraint.passes(made, cell, arc, test, level, clock_slew, data_slew, result.value_ps / 1e3, half,
                               d_ref, setting, side)
        short = constraint.passes(made, cell, arc, test, level, clock_slew, data_slew, result.fail_ps / 1e3, half,
                                  d_ref, setting, side)
        found.append({"side": dict(side), "test": test, "level": level, "value_ps": result.value_ps,
                      "bracket_ps": result.bracket_ps, "must_change": states.must_change, "passes": at,
                      "fails_short": not short, "d_ref_ns": d_ref})
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def side_runs():
    cases = {("sky130_fd_sc_hd__sdfxtp_1", "SCE"): None, ("sky130_fd_sc_hd__edfxtp_1", "DE"): None}
    started = {key: subprocess.Popen([sys.executable, "-c", RUNS, *key, "0.5", "0.5"], cwd=ROOT,
                                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
               for key in cases}
    for key, process in started.items():
        out, err = process.communicate(timeout=900)
        if process.returncode != 0:
            raise RuntimeError(f"{key}: {err[-2000:]}")
        cases[key] = json.loads(out.strip().splitlines()[-1])
    return cases


@pytest.mark.parametrize("cell, pin", [("sky130_fd_sc_hd__sdfxtp_1", "SCE"), ("sky130_fd_sc_hd__edfxtp_1", "DE")])
def test_every_side_state_of_a_select_pin_brackets_and_passes(side_runs, cell, pin):
    runs = side_runs[(cell, pin)]
    assert len(runs) == 6
    for run in runs:
        assert run["bracket_ps"] == 0.25, run
        assert run["passes"] and run["fails_short"], run
        # a value near a bracket end of the first try means the run never found the boundary
        assert -900 < run["value_ps"] < 900, run


def test_de_falling_keeps_q_and_is_judged_by_the_rail_window(side_runs):
    runs = side_runs[("sky130_fd_sc_hd__edfxtp_1", "DE")]
    assert {(run["level"], run["must_change"]) for run in runs} == {(1, True), (0, False)}
    # d_ref of a held arc is the capture of the other level, a clock to Q delay
    for run in runs:
        assert 0.2 < run["d_ref_ns"] < 0.8, run
