import shutil
import subprocess
from pathlib import Path

import pytest
from test_spice_crosscheck import measured

from vicorner import cells, constraint, corners, netlist, testbench

ROOT = Path(__file__).resolve().parent.parent
LATCH = "sky130_fd_sc_hd__dlxtp_1"
# the middle node of the two feedback special nfets keeps its charge while the gate is open
FEEDBACK = "xdut.a_659_47"
LOAD_PF = 0.0005

pytestmark = pytest.mark.spice


def released_corners():
    names = sorted(path.stem.removeprefix("vicorner__") for path in (ROOT / "liberty").glob("vicorner__*.lib"))
    return [name for name in names if f'cell ("{LATCH}")' in (ROOT / "liberty" / f"vicorner__{name}.lib").read_text()]


def start_state(corner, tmp_path, solver="klu"):
    """Q and the feedback node as the first ramp starts, from the bench with D at 1 and the gate closed."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    cell = cells.load(LATCH)
    deck = testbench.render(cell, corner, "extracted", netlist.build(LATCH, "extracted"), LOAD_PF)
    held = f"vd d 0 pwl(0 {corner.vdd:g} 1 {corner.vdd:g})"
    if "vd d 0 pwl(0 0 1 0)" not in deck or " klu " not in deck:
        raise RuntimeError("the bench no longer has the D source or the solver option this test sets")
    deck = deck.replace("vd d 0 pwl(0 0 1 0)", held)
    if solver != "klu":
        deck = deck.replace(" klu ", " ")
    at = f"{constraint.SETTLE_NS}n"
    deck += (f".save v({FEEDBACK})\n.control\ntran 10p {constraint.SETTLE_NS + 0.1}n\n"
             f"meas tran qstart find v(q) at={at}\nmeas tran feedback find v({FEEDBACK}) at={at}\n.endc\n.end\n")
    path = tmp_path / f"start_{corner}_{solver}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    return read_state(result.stdout + result.stderr)


def read_state(output):
    return measured(output, "qstart"), measured(output, "feedback")


def stored(q, feedback, vdd):
    """1 or 0 where Q and the feedback node agree, else an error."""
    if q > 0.9 * vdd and feedback > vdd / 2:
        return 1
    if q < 0.1 * vdd and feedback < vdd / 2:
        return 0
    raise ValueError(f"Q {q:.3f} V and the feedback node {feedback:.3f} V hold no stored value")


def test_every_released_corner_holds_a_latch():
    assert "tt_025C_1v80" in released_corners()


@pytest.mark.parametrize("name", released_corners())
def test_the_bench_starts_the_latch_holding_1(name, tmp_path):
    # the library's setup of D falling is the larger one only while the latch held 1 before its gate opened
    corner = corners.Corner.named(name)
    assert stored(*start_state(corner, tmp_path), corner.vdd) == 1


def test_the_sparse_solver_leaves_it_unsettled(tmp_path):
    # the operating point depends on the solver: Sparse finds the metastable one, which decays to 0 later
    corner = corners.Corner.named("tt_025C_1v80")
    with pytest.raises(ValueError, match="hold no stored value"):
        stored(*start_state(corner, tmp_path, solver="sparse"), corner.vdd)


@pytest.mark.parametrize("q, feedback, expected", [(1.8, 1.39, 1), (0.0, 0.0, 0), (1.63, 0.91, 1), (0.17, 0.89, 0)])
def test_stored_value_just_inside_each_limit(q, feedback, expected):
    assert stored(q, feedback, 1.8) == expected


@pytest.mark.parametrize("q, feedback", [(1.61, 1.39), (0.19, 0.0), (1.8, 0.89), (0.0, 0.91), (1.44, 0.76)])
def test_stored_value_fails_just_past_each_limit(q, feedback):
    with pytest.raises(ValueError, match="hold no stored value"):
        stored(q, feedback, 1.8)


def test_a_run_without_its_measures_fails():
    with pytest.raises(RuntimeError, match="no .meas feedback"):
        read_state("qstart = 1.8\nfeedback = failed\n")
