import json
import subprocess
import sys
from pathlib import Path

import pytest

from vicorner.checks import flow, paths

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent
REPORT = Path(__file__).parent / "fixtures" / "sta_reg2reg_dfxtp_4.rpt"
CAPTURE = "stage[4]_reg/D"

# its own process, because libngspice slows with every further deck in one process
RUNS = """
import json
from vicorner import cells, corners, kit, netlist, testbench
from vicorner.checks import paths

corner = corners.Corner.named("tt_025C_1v80")
cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
path = netlist.build(cell.name, "extracted")
deck = paths.render(cell, corner, "extracted", path)
made = testbench.Bench(deck, testbench.included_files(deck), corner.vdd, 0.0)
header = kit.read_header(kit.liberty_path(corner.name))
thresholds = tuple(sorted(header.thresholds.items()))
found = {}
for level in (1, 0):
    item = paths.Item(0, cell.name, corner.name, "extracted", 0.05, 0.0, level, 0.1, 0.6, thresholds)
    found[level] = paths.reference(made, item, corner.vdd, dict(thresholds))
print(json.dumps(found))
"""


@pytest.fixture(scope="module")
def reference_runs():
    done = subprocess.run([sys.executable, "-c", RUNS], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise RuntimeError(done.stderr[-2000:])
    found = json.loads(done.stdout.strip().splitlines()[-1])
    return {int(level): figures for level, figures in found.items()}


def test_path_arrival_matches_the_single_cell_tables_edge_by_edge(reference_runs):
    # the fixture is OpenSTA on the committed library at a 0.05 ns clock and no wire load, the first path
    # of sta/paths.toml; its rise and fall arrivals differ by 6.6%, so a swapped edge misses by far more
    # than the 1% asked here
    timed = flow.parse_report(REPORT.read_text())
    for level, edge in ((1, "rise"), (0, "fall")):
        sta = paths.setup_path(timed, CAPTURE, edge)
        assert reference_runs[level]["arrival_ns"] == pytest.approx(sta.arrival, rel=0.01), edge
        assert reference_runs[level]["data_slew_ns"] == pytest.approx(sta.data_row(CAPTURE).values["Slew"],
                                                                       rel=0.1), edge
    rise, fall = (paths.setup_path(timed, CAPTURE, edge).arrival for edge in ("rise", "fall"))
    assert abs(rise - fall) / min(rise, fall) > 0.03


def test_capturing_stage_sees_the_launching_stage_load(reference_runs):
    # both stages drive one D pin and the same wire, so their clock to Q agree
    for figures in reference_runs.values():
        assert figures["d_ref_ns"] == pytest.approx(figures["arrival_ns"], rel=0.002)
