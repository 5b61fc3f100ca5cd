import os
import re
import subprocess
from pathlib import Path

import pytest

from vicorner import kit

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).parent / "cases" / "kit_ss"
REPORT = ROOT / "runs" / "kit_ss_100C_1v60_inverter.md"
MEASURES = ("cell_fall", "cell_rise")


def measured(text):
    """The deck's cell_fall and cell_rise in ps from ngspice's printout."""
    found = {}
    for name in MEASURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise ValueError(f"ngspice printed no {name}")
        found[name] = float(match.group(1)) * 1e12
    return found


def report_rows():
    """(corner, table): (load in pF, ngspice ps, kit ps) from the committed report."""
    rows = {}
    for line in REPORT.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 6 and cells[2] in MEASURES:
            rows[(cells[0], cells[2])] = (float(cells[1]), float(cells[3]), float(cells[4]))
    return rows


def kit_entry(corner, table, load_pf):
    """The kit's inv_1 entry at the first slew index and the index of load_pf."""
    text = kit.liberty_path(corner).read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    group = text[text.index(f'{table} ("del_1_7_7")', start):]
    loads = [float(value) for value in re.search(r'index_2\("([^"]+)"', group).group(1).split(",")]
    values = re.search(r'values\("([^"]+)"', group).group(1).split(",")
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - load_pf))
    assert abs(loads[column] - load_pf) < 1e-6, f"{load_pf} pF is no load index of {corner}"
    return float(values[column]) * 1e3


def test_a_printout_without_a_measure_fails():
    with pytest.raises(ValueError, match="cell_rise"):
        measured("cell_fall           =  4.019651e-11 targ=  1.048530e-09 trig=  1.008333e-09\n")


def test_the_report_holds_both_tables_at_both_corners():
    assert set(report_rows()) == {(corner, table) for corner in ("tt_025C_1v80", "ss_100C_1v60")
                                  for table in MEASURES}


@pytest.mark.spice
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_the_inverter_decks_give_the_reported_delays_and_the_kit_its_own(corner):
    environment = dict(os.environ, PDK_ROOT=str(kit.kit_root().parent), PDK=kit.kit_root().name)
    run = subprocess.run(["ngspice", "-b", str(DECKS / f"inv_1_{corner}.sp")], capture_output=True, text=True,
                         env=environment, check=True)
    found = measured(run.stdout)
    rows = report_rows()
    for table in MEASURES:
        load_pf, reported_ps, kit_ps = rows[(corner, table)]
        assert found[table] == pytest.approx(reported_ps, abs=0.01)
        assert kit_entry(corner, table, load_pf) == pytest.approx(kit_ps, abs=0.01)
