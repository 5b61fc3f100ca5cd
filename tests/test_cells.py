import itertools
import tomllib

import pytest

from kit_files import CASES
from vicorner import cells

FUNCTIONS = {
    "D": (("D",), lambda D: D),
    "(D&!SCE) | (SCD&SCE)": (("D", "SCE", "SCD"), lambda D, SCE, SCD: (D and not SCE) or (SCD and SCE)),
    "(D&DE) | (IQ&!DE)": (("D", "DE", "IQ"), lambda D, DE, IQ: (D and DE) or (IQ and not DE)),
}


def dfxtp_data():
    return tomllib.loads((cells.CELL_FOLDER / "sky130_fd_sc_hd__dfxtp_4.toml").read_text())


# functions

@pytest.mark.parametrize("expression", list(FUNCTIONS))
def test_evaluate_truth_table(expression):
    names, truth = FUNCTIONS[expression]
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        assert cells.evaluate(expression, values) == int(bool(truth(*bits))), values


def test_evaluate_postfix_not_and_constants():
    assert cells.evaluate("D'", {"D": 1}) == 0
    assert cells.evaluate("D ^ 1", {"D": 1}) == 0
    assert cells.evaluate("!(D | 0)", {"D": 0}) == 1


@pytest.mark.parametrize("expression", ["", "!", "(D", "(D&", "D)", "()", "D SCE", "D + SCE", "D&&SCE",
                                        "D|", "((D)"])
def test_garbled_expression_raises(expression):
    with pytest.raises(cells.CellError):
        cells.evaluate(expression, {"D": 1, "SCE": 0})


@pytest.mark.parametrize("values", [{"D": 1}, {"SCE": 1, "SCD": 0}, {}])
def test_missing_value_raises(values):
    with pytest.raises(cells.CellError, match="no value for"):
        cells.evaluate("(D&!SCE) | (SCD&SCE)", values)


# descriptions

def test_load_dfxtp():
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    assert cell.group == "ff"
    assert cell.clock == "CLK"
    assert cell.inputs == ("CLK", "D")
    assert cell.output == "Q"
    assert cell.constraints == [cells.ConstraintArc(cell.name, "D", "CLK", "rise")]
    assert cell.constraints[0].setup_type == "setup_rising"
    assert cell.constraints[0].hold_type == "hold_rising"
    assert [arc.timing_type for arc in cell.delays] == ["rising_edge"]
    assert cell.next_state({"D": 1, "CLK": 0}) == 1
    assert cell.next_state({"D": 0, "CLK": 1}) == 0


def test_load_dlxtp():
    cell = cells.load("sky130_fd_sc_hd__dlxtp_1")
    assert cell.group == "latch"
    assert cell.clock == "GATE"
    assert cell.state_function == "D"
    assert cell.constraints[0].edge == "fall"
    assert cell.constraints[0].setup_type == "setup_falling"
    assert cell.constraints[0].hold_type == "hold_falling"
    assert {arc.related_pin for arc in cell.delays} == {"GATE", "D"}


def test_load_garbled_description_raises():
    with pytest.raises(cells.CellError, match="nokit_garbled"):
        cells.load("nokit_garbled", CASES)


def test_load_missing_description_raises():
    with pytest.raises(cells.CellError, match="nokit"):
        cells.load("nokit")


@pytest.mark.parametrize("key", ["inputs", "clock", "constraint", "delay", "next_state", "clocked_on"])
def test_missing_key_is_named(key):
    data = dfxtp_data()
    del data[key]
    with pytest.raises(cells.CellError, match=key):
        cells.from_dict(data)


@pytest.mark.parametrize("group", ["flop", None, "FF"])
def test_bad_group_raises(group):
    data = dfxtp_data()
    if group is None:
        del data["group"]
    else:
        data["group"] = group
    with pytest.raises(cells.CellError, match="group"):
        cells.from_dict(data)


@pytest.mark.parametrize("key, value", [("pin", "Q"), ("related_pin", "RESET_B")])
def test_constraint_pin_outside_inputs_is_named(key, value):
    data = dfxtp_data()
    data["constraint"][0][key] = value
    with pytest.raises(cells.CellError, match=f"{key} '{value}'"):
        cells.from_dict(data)


def test_constraint_edge_must_be_rise_or_fall():
    data = dfxtp_data()
    data["constraint"][0]["edge"] = "rising"
    with pytest.raises(cells.CellError, match="edge"):
        cells.from_dict(data)


def test_delay_arc_without_key_is_named():
    data = dfxtp_data()
    del data["delay"][0]["timing_sense"]
    with pytest.raises(cells.CellError, match="timing_sense"):
        cells.from_dict(data)


def test_state_function_naming_no_input_raises():
    data = dfxtp_data()
    data["next_state"] = "SCD"
    with pytest.raises(cells.CellError, match="SCD"):
        cells.from_dict(data)
