import copy

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kit_files import CORNER, DFXTP, kit_header, parsed_corner
from vicorner import cells, kit, libread, liberty

CLOCK_SLEWS = [0.01, 0.5]
DATA_SLEWS = [0.02, 1.5]
INPUT_SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.0165]

# every entry differs, so a swapped table, row or column shows
CONSTRAINTS = {
    ("setup", 1): [[0.1, 0.125], [0.05, 0.0775]],
    ("setup", 0): [[0.2, 0.225], [0.15, 0.1775]],
    ("hold", 1): [[-0.03, -0.0525], [-0.01, -0.0025]],
    ("hold", 0): [[-0.04, -0.0625], [-0.02, -0.0125]],
}
DELAYS = {
    "cell_rise": [[0.30, 0.32], [0.41, 0.43]],
    "rise_transition": [[0.025, 0.036], [0.047, 0.058]],
    "cell_fall": [[0.33, 0.35], [0.44, 0.46]],
    "fall_transition": [[0.027, 0.039], [0.049, 0.061]],
}
CAPACITANCE = {
    "CLK": {"rise_capacitance": 0.00204, "fall_capacitance": 0.00202},
    "D": {"rise_capacitance": 0.00169, "fall_capacitance": 0.00167},
}


def constraint_table(values):
    # rows go in backwards so that the writer has to sort them by clock slew
    rows = {}
    for clock_slew, row in reversed(list(zip(CLOCK_SLEWS, values))):
        rows[repr(clock_slew)] = {"index_2": list(DATA_SLEWS), "values": list(row)}
    return {"rows": rows, "extra": {}}


def delay_table():
    rows = {}
    for number, slew in enumerate(INPUT_SLEWS):
        points = [{name: DELAYS[name][number][column] for name in DELAYS} for column in range(len(LOADS))]
        rows[repr(slew)] = {"index_2": list(LOADS), "values": points}
    return {"rows": rows}


def results():
    constraints = {f"D|CLK|rise|{test}|{level}": constraint_table(values)
                   for (test, level), values in CONSTRAINTS.items()}
    return {
        "corner": CORNER,
        "view": "extracted",
        "cells": [DFXTP],
        "grid_source": "kit",
        "tables": {DFXTP: {
            "constraints": constraints,
            "delays": {"Q|CLK|rising_edge|non_unate": delay_table()},
            "capacitance": copy.deepcopy(CAPACITANCE),
        }},
    }


def render(data):
    text, left_out, _ = liberty.render(parsed_corner(), data, kit_header())
    return parse_liberty(text), left_out


def only(groups):
    assert len(groups) == 1
    return groups[0]


def cell_of(library):
    return only([group for group in library.get_groups("cell") if kit.text(group.args[0]) == DFXTP])


def pin_of(library, name):
    return only([group for group in cell_of(library).get_groups("pin") if kit.text(group.args[0]) == name])


def timing_of(pin, timing_type):
    return only([group for group in pin.get_groups("timing") if kit.text(group["timing_type"]) == timing_type])


def grid(group, table_name):
    table = only(group.get_groups(table_name))
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values"))


# pairing

def test_pairing():
    assert libread.PAIRING == {
        ("setup", 1): "rise_constraint",
        ("setup", 0): "fall_constraint",
        ("hold", 1): "fall_constraint",
        ("hold", 0): "rise_constraint",
    }


# a full cell

def test_render_reads_back():
    library, left_out = render(results())
    assert left_out == []
    assert kit.text(library.args[0]) == f"vicorner__{CORNER}"
    assert kit.text(library["time_unit"]) == "1ns"
    assert cell_of(library)["area"] == pytest.approx(23.7728)


@pytest.mark.parametrize("test, level, table_name", [
    ("setup", 1, "rise_constraint"),
    ("setup", 0, "fall_constraint"),
    ("hold", 1, "fall_constraint"),
    ("hold", 0, "rise_constraint"),
])
def test_constraint_tables_land_in_their_groups(test, level, table_name):
    library, _ = render(results())
    timing = timing_of(pin_of(library, "D"), f"{test}_rising")
    assert kit.text(timing["related_pin"]) == "CLK"
    index_1, index_2, values = grid(timing, table_name)
    assert index_1 == CLOCK_SLEWS
    assert index_2 == DATA_SLEWS
    assert values == pytest.approx(np.array(CONSTRAINTS[(test, level)]), abs=1e-9)


def test_constraint_templates():
    library, _ = render(results())
    timing = timing_of(pin_of(library, "D"), "setup_rising")
    assert kit.text(only(timing.get_groups("rise_constraint")).args[0]) == "vio_2_2_1"
    template = only([group for group in library.get_groups("lu_table_template")
                     if kit.text(group.args[0]) == "vio_2_2_1"])
    assert kit.text(template["variable_1"]) == "related_pin_transition"
    assert kit.text(template["variable_2"]) == "constrained_pin_transition"


@pytest.mark.parametrize("table_name", list(DELAYS))
def test_delay_tables(table_name):
    library, _ = render(results())
    timing = timing_of(pin_of(library, "Q"), "rising_edge")
    assert kit.text(timing["related_pin"]) == "CLK"
    assert kit.text(timing["timing_sense"]) == "non_unate"
    index_1, index_2, values = grid(timing, table_name)
    assert index_1 == INPUT_SLEWS
    assert index_2 == LOADS
    assert values == pytest.approx(np.array(DELAYS[table_name]), rel=1e-6)


@pytest.mark.parametrize("pin", list(CAPACITANCE))
def test_capacitance(pin):
    library, _ = render(results())
    group = pin_of(library, pin)
    rise, fall = CAPACITANCE[pin]["rise_capacitance"], CAPACITANCE[pin]["fall_capacitance"]
    assert group["rise_capacitance"] == pytest.approx(rise)
    assert group["fall_capacitance"] == pytest.approx(fall)
    assert group["capacitance"] == pytest.approx((rise + fall) / 2)


def test_clock_pin_is_marked():
    library, _ = render(results())
    assert kit.text(pin_of(library, "CLK")["clock"]) == "true"
    assert pin_of(library, "D").get("clock") is None


# tables left out

def test_table_with_a_failed_entry_is_left_out():
    data = results()
    data["tables"][DFXTP]["constraints"]["D|CLK|rise|setup|0"]["rows"]["0.5"]["values"][1] = None
    library, left_out = render(data)
    assert (f"{DFXTP}/D-CLK/setup_rising/fall_constraint", "a bisection had no value") in left_out
    pin = pin_of(library, "D")
    assert [kit.text(group["timing_type"]) for group in pin.get_groups("timing")] == ["hold_rising"]
    assert grid(timing_of(pin, "hold_rising"), "rise_constraint")[2] == pytest.approx(np.array(CONSTRAINTS[("hold", 0)]))


def test_missing_constraint_table_is_named():
    data = results()
    del data["tables"][DFXTP]["constraints"]["D|CLK|rise|hold|1"]
    library, left_out = render(data)
    assert (f"{DFXTP}/D-CLK/hold_rising/fall_constraint", "not characterised") in left_out
    assert [kit.text(group["timing_type"]) for group in pin_of(library, "D").get_groups("timing")] == ["setup_rising"]


def test_failed_delay_point_leaves_the_cell_out():
    data = results()
    data["tables"][DFXTP]["delays"]["Q|CLK|rising_edge|non_unate"]["rows"]["1.5"]["values"][0] = None
    library, left_out = render(data)
    assert (f"{DFXTP}/CLK-Q", "a delay point failed") in left_out
    assert (DFXTP, "no delay arc") in left_out
    assert library.get_groups("cell") == []


def test_missing_capacitance_leaves_the_cell_out():
    data = results()
    data["tables"][DFXTP]["capacitance"]["D"] = None
    library, left_out = render(data)
    assert left_out == [(DFXTP, "no capacitance for D")]
    assert library.get_groups("cell") == []


def test_cell_without_results_is_named():
    data = results()
    del data["tables"][DFXTP]
    data["tables"]["nokit_cell"] = {"constraints": {}, "delays": {}, "capacitance": {}}
    library, left_out = render(data)
    assert left_out == [(DFXTP, "no results")]
    assert library.get_groups("cell") == []


def test_rows_with_different_index_2_raise():
    data = results()
    data["tables"][DFXTP]["constraints"]["D|CLK|rise|setup|1"]["rows"]["0.5"]["index_2"] = [0.02, 1.4]
    with pytest.raises(liberty.LibertyError):
        liberty.render(parsed_corner(), data, kit_header())


def test_unknown_cell_raises():
    data = results()
    data["cells"] = ["nokit_cell"]
    with pytest.raises(cells.CellError, match="nokit_cell"):
        liberty.render(parsed_corner(), data, kit_header())


def test_withheld_cells_are_those_with_a_present_row_at_the_corner():
    rows = [("vicorner:liberty:sky130_fd_sc_hd__edfxtp_1/tt_n40C_1v80/present", "misses"),
            ("vicorner:liberty:sky130_fd_sc_hd__dfrtp_2/ss_100C_1v60/present", "misses"),
            ("vicorner:liberty:ss_125C_1v60/present", "not built"),
            ("frame:tt_n40C_1v80/sdfxtp_1", "not converged")]
    assert liberty.withheld_cells(rows, "tt_n40C_1v80") == {"sky130_fd_sc_hd__edfxtp_1"}
    assert liberty.withheld_cells(rows, "ss_100C_1v60") == {"sky130_fd_sc_hd__dfrtp_2"}
    assert liberty.withheld_cells(rows, CORNER) == set()


def test_a_withheld_cell_is_left_out_and_named():
    text, left_out, written = liberty.render(parsed_corner(), results(), kit_header(), withheld={DFXTP})
    assert written == [] and f'cell ("{DFXTP}")' not in text
    assert left_out == [(DFXTP, "its model misses at this corner (signoff/pending)")]
    text, left_out, written = liberty.render(parsed_corner(), results(), kit_header())
    assert written == [DFXTP] and left_out == []
