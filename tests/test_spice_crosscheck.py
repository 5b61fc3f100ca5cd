import re
import shutil
import string
import subprocess
from pathlib import Path

import pytest

from vicorner import cells, constraint, corners, kit, netlist, testbench
from vicorner.characterise import MAX_STEP_NS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = corners.Corner.named("tt_025C_1v80")
LOAD_PF = 0.0005
DFXTP_4, DLXTP_1 = "sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1"

pytestmark = pytest.mark.spice


def batch(deck_name, tmp_path, **fields):
    """Run a deck of tests/cases in batch ngspice and return what it printed."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    cell = fields.pop("cell")
    text = string.Template((CASES / deck_name).read_text()).substitute(
        models=kit.models_path(), netlist=netlist.build(cell, "extracted").resolve(), **fields)
    deck = tmp_path / deck_name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise RuntimeError(f"batch ngspice failed:\n{output[-2000:]}")
    return output


def measured(output, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no .meas {name} in the batch output")
    return float(match.group(1))


def loaded(name):
    cell = cells.load(name)
    path = netlist.build(name, "extracted")
    deck = testbench.render(cell, CORNER, "extracted", path, LOAD_PF)
    return cell, testbench.Bench(deck, testbench.included_files(deck), CORNER.vdd, LOAD_PF)


def d_ref_run(name):
    cell, made = loaded(name)
    setting = constraint.Setting(MAX_STEP_NS, 0.1)
    return constraint.reference(made, cell, cell.constraints[0], 1, 0.01, 0.5, setting)


def test_d_ref_matches_batch_meas(decks, tmp_path):
    # the deck of the points tests, still loaded in its process
    found = decks.shared((DFXTP_4, CORNER.name), d_ref_run, DFXTP_4)
    output = batch("dref_dfxtp_4.sp", tmp_path, cell=DFXTP_4)
    expected = measured(output, "dref") * 1e9
    d_ref = found.result()

    # a swapped edge (CLK to Q fall) is 20 ps away, a factor of 2 is 300 ps
    assert abs(d_ref - expected) < 0.002, (d_ref, expected)


def latch_steps(tmp_path, cell, reference, offsets):
    """td and tq of the reference step, and td, tq and Q at the window end of each offset."""
    output = batch("setup_dlxtp_1.sp", tmp_path, cell=cell, reference=f"{reference:.6f}n",
                   offsets=" ".join(f"{t:.6f}n" for t in offsets))
    found = re.search(r"reference\s+td\s+(\S+)\s+tq\s+(\S+)", output)
    if not found:
        raise RuntimeError(f"the reference step was not measured:\n{output[-2000:]}")
    steps = {}
    for match in re.finditer(r"step\s+(\S+)\s+td\s+(\S+)\s+tq\s+(\S+)\s+qend\s+(\S+)", output):
        steps[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    if len(steps) != len(offsets):
        raise RuntimeError(f"{len(steps)} of {len(offsets)} steps measured:\n{output[-2000:]}")
    return tuple(float(value) for value in found.groups()), [steps[f"{t:.6f}n"] for t in offsets]


def latch_setup(name):
    cell, made = loaded(name)
    setting = constraint.Setting(MAX_STEP_NS, 0.1)
    result, _ = constraint.independent(made, cell, cell.constraints[0], "setup", 1, 0.01, 0.01, setting)
    return result.value_ps / 1e3


def test_latch_setup_matches_hand_stepped_deck(decks, tmp_path):
    setup = decks.fresh(latch_setup, DLXTP_1).result()

    # one batch run: the reference step gives d_ref, and the deck ends its window 4 d_ref after the close
    close = 6.0
    margin = 0.002
    offsets = [close - (setup + margin), close - (setup - margin)]
    (td, tq), ((td_pass, tq_pass, q_pass), (td_fail, tq_fail, q_fail)) = latch_steps(tmp_path, DLXTP_1, close - 3.0,
                                                                                     offsets)
    d_ref = (tq - td) * 1e9

    # push-out timed from the D edge, as the criterion has it
    assert (tq_pass - td_pass) * 1e9 <= 1.1 * d_ref and q_pass > 0.9 * 1.8
    assert (tq_fail - td_fail) * 1e9 > 1.1 * d_ref or q_fail < 0.9 * 1.8

    # timed from GATE falling instead, the failing step would pass (finding 2)
    assert tq_fail * 1e9 - close <= 1.1 * d_ref
