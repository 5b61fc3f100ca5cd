from pathlib import Path

import pytest

from vicorner import interp, kit
from vicorner.checks import flow, paths

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty" / "vicorner__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
REPORT = Path(__file__).parent / "fixtures" / "sta_reg2reg_dfxtp_4.rpt"
NET = "stage[3]"
# the report prints five decimals of ns; its slews are rounded as well
REPORT_TOLERANCE_NS = 2e-5

DESIGNS = [("shift_register", "sky130_fd_sc_hd__dfxtp_4"), ("shift_register_reset", "sky130_fd_sc_hd__dfrtp_2")]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    return {design: flow.synthesise(design, LIBERTY, folder) for design, _ in DESIGNS}


# yosys

@pytest.mark.parametrize("design, cell", DESIGNS)
def test_dfflibmap_maps_every_register_onto_the_written_cell(mapped, design, cell):
    counts = mapped[design].cells
    assert counts == {cell: flow.REGISTERS}
    assert not flow.mapping_problems(counts, cell)
    assert "$_DFF_" not in mapped[design].netlist.read_text()


def test_mapping_left_with_a_yosys_flop_is_refused():
    problems = flow.mapping_problems({"sky130_fd_sc_hd__dfxtp_4": 7, "$_DFF_P_": 1}, "sky130_fd_sc_hd__dfxtp_4")
    assert any("7 sky130_fd_sc_hd__dfxtp_4" in problem for problem in problems)
    assert any("$_DFF_P_" in problem and "unmapped" in problem for problem in problems)


def test_mapping_onto_another_cell_is_refused():
    problems = flow.mapping_problems({"sky130_fd_sc_hd__sdfxtp_1": 8}, "sky130_fd_sc_hd__dfxtp_4")
    assert len(problems) == 2


def test_mapping_with_one_register_too_many_is_refused():
    assert flow.mapping_problems({"sky130_fd_sc_hd__dfxtp_4": 9}, "sky130_fd_sc_hd__dfxtp_4")


def test_garbled_yosys_netlist_fails(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"modules": {"shift_register": {"cells": ')
    with pytest.raises(flow.FlowError, match="no cells"):
        flow.mapped_cells(broken, "shift_register")
    with pytest.raises(flow.FlowError, match="wrote no netlist"):
        flow.mapped_cells(tmp_path / "absent.json", "shift_register")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("VICORNER_YOSYS", str(tmp_path / "no-such-yosys"))
    with pytest.raises(flow.FlowError, match="not installed"):
        flow.synthesise("shift_register", LIBERTY, tmp_path)


def test_missing_liberty_fails_before_yosys_runs(tmp_path):
    with pytest.raises(flow.FlowError, match="no Liberty"):
        flow.synthesise("shift_register", tmp_path / "absent.lib", tmp_path)


def test_yosys_error_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="yosys exited"):
        flow.synthesise("no_such_module", LIBERTY, tmp_path)


# opensta

def report_of(mapped, design, tmp_path, clock_slew, net_load):
    return flow.time_register_path(LIBERTY, mapped[design].netlist, design, NET, clock_slew, net_load,
                                   paths.STA_PERIOD_NS, tmp_path / "sta.log")


def table_value(liberty, cell, timing_type, edge, clock_slew, data_slew):
    table = kit.read_cell(liberty, cell).tables("D", "CLK", timing_type)[f"{edge}_constraint"]
    return interp.bilinear(table.index_1, table.index_2, table.values, clock_slew, data_slew)


def used_value(path):
    """The setup or hold that OpenSTA took from the library, in the table's own sense."""
    return -path.check if path.path_type == "max" else path.check


@pytest.mark.parametrize("design, cell, clock_slew, net_load", [
    ("shift_register", "sky130_fd_sc_hd__dfxtp_4", 0.05, 0.0),
    ("shift_register_reset", "sky130_fd_sc_hd__dfrtp_2", 0.1, 0.05),
])
def test_opensta_uses_the_written_setup_and_hold_at_the_path_slews(mapped, tmp_path, design, cell, clock_slew,
                                                                    net_load):
    launch, capture, timed = report_of(mapped, design, tmp_path, clock_slew, net_load)
    assert (launch, capture) == ("stage[3]_reg/Q", "stage[4]_reg/D")
    kit_liberty = kit.liberty_path(CORNER)
    seen = set()
    for path in timed:
        edge = path.data_row(capture).edge
        data_slew = path.data_row(capture).values["Slew"]
        capture_clock = path.clock_row(capture.replace("/D", "/CLK")).values["Slew"]
        assert capture_clock == pytest.approx(clock_slew)
        timing_type = "setup_rising" if path.path_type == "max" else "hold_rising"
        own = table_value(LIBERTY, cell, timing_type, edge, capture_clock, data_slew)
        shipped = table_value(kit_liberty, cell, timing_type, edge, capture_clock, data_slew)
        assert used_value(path) == pytest.approx(own, abs=REPORT_TOLERANCE_NS), (timing_type, edge)
        assert abs(used_value(path) - shipped) > 10 * REPORT_TOLERANCE_NS, (timing_type, edge, shipped)
        seen.add((path.path_type, edge))
    assert seen == {("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall")}


def test_setup_by_hand_at_one_point(mapped, tmp_path):
    _, capture, timed = report_of(mapped, "shift_register", tmp_path, 0.05, 0.0)
    path = next(path for path in timed if path.path_type == "max" and path.data_row(capture).edge == "rise")
    x = path.clock_row("stage[4]_reg/CLK").values["Slew"]
    y = path.data_row(capture).values["Slew"]
    table = kit.read_cell(LIBERTY, "sky130_fd_sc_hd__dfxtp_4").tables("D", "CLK", "setup_rising")["rise_constraint"]

    # by hand: the clock slew of 0.05 ns lies between the first two rows, and the data slew near 0.03 ns
    # between the first two columns
    assert table.index_1[0] < x < table.index_1[1] and table.index_2[0] < y < table.index_2[1]
    (x0, x1), (y0, y1) = table.index_1[:2], table.index_2[:2]
    (v00, v01), (v10, v11) = table.values[0][:2], table.values[1][:2]
    along_x = (x - x0) / (x1 - x0)
    along_y = (y - y0) / (y1 - y0)
    by_hand = (v00 * (1 - along_x) * (1 - along_y) + v01 * (1 - along_x) * along_y
               + v10 * along_x * (1 - along_y) + v11 * along_x * along_y)
    assert -path.check == pytest.approx(by_hand, abs=REPORT_TOLERANCE_NS)

    # period less slack is the data arrival plus the setup
    assert path.period == pytest.approx(path.arrival + by_hand, abs=2 * REPORT_TOLERANCE_NS)


def test_missing_opensta_fails(mapped, tmp_path, monkeypatch):
    monkeypatch.setenv("VICORNER_STA", str(tmp_path / "no-such-sta"))
    with pytest.raises(flow.FlowError, match="not installed"):
        report_of(mapped, "shift_register", tmp_path, 0.05, 0.0)


def test_opensta_error_fails(mapped, tmp_path):
    with pytest.raises(flow.FlowError, match="sta exited|needs one driver"):
        flow.time_register_path(LIBERTY, mapped["shift_register"].netlist, "shift_register", "no_such_net", 0.05,
                                0.0, paths.STA_PERIOD_NS, tmp_path / "sta.log")


# report parsing

def test_report_fixture_reads_four_paths():
    timed = flow.parse_report(REPORT.read_text())
    assert [(path.path_type, path.data_row("stage[4]_reg/D").edge) for path in timed] == \
        [("max", "rise"), ("min", "rise"), ("max", "fall"), ("min", "fall")]
    setup = timed[0]
    assert setup.startpoint == "stage[3]_reg" and setup.endpoint == "stage[4]_reg"
    assert setup.arrival == pytest.approx(setup.data_row("stage[4]_reg/D").values["Time"])
    assert setup.period == pytest.approx(setup.capture_edge_time - setup.slack)
    assert setup.capture_edge_time == pytest.approx(paths.STA_PERIOD_NS)
    assert timed[1].capture_edge_time == 0.0


def test_report_line_that_does_not_parse_fails():
    lines = REPORT.read_text().splitlines()
    position = next(number for number, line in enumerate(lines) if "library setup time" in line)
    lines[position] = "                        about a setup time"
    with pytest.raises(flow.FlowError, match="does not parse"):
        flow.parse_report("\n".join(lines))


def test_report_number_under_no_column_fails():
    lines = REPORT.read_text().splitlines()
    position = next(number for number, line in enumerate(lines) if "data arrival time" in line)
    lines[position] = " " + lines[position]
    with pytest.raises(flow.FlowError, match="under no column"):
        flow.parse_report("\n".join(lines))


def test_report_without_slack_fails():
    text = "\n".join(line for line in REPORT.read_text().splitlines() if "slack" not in line)
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.parse_report(text)


def test_report_with_a_warning_fails():
    with pytest.raises(flow.FlowError, match="outside a path|before any"):
        flow.parse_report("Warning: liberty.lib line 3, unknown attribute\n" + REPORT.read_text())


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_report("launch a/Q capture b/D\n")
