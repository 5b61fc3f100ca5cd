import itertools
import re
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


# value types, read from a copy of a real description

def written(tmp_path, name, old, new):
    """The folder of a copy of the named description with one piece of its text replaced."""
    text = (cells.CELL_FOLDER / f"{name}.toml").read_text()
    assert old in text
    (tmp_path / f"{name}.toml").write_text(text.replace(old, new, 1))
    return tmp_path


DFX = "sky130_fd_sc_hd__dfxtp_4"
DLX = "sky130_fd_sc_hd__dlxtp_1"
EDF = "sky130_fd_sc_hd__edfxtp_1"
SUPPLIES = 'supplies = { VPWR = "primary_power", VGND = "primary_ground", VPB = "nwell", VNB = "pwell" }'
FIRST_CONSTRAINT = '[[constraint]]\npin = "D"\nrelated_pin = "CLK"\nedge = "rise"\n'


TABLE = "a table of name = string"
FUNCTION = r"a function \(a string\)"
PIN = r"a pin name \(a string\)"


@pytest.mark.parametrize("name, old, new, message", [
    (DFX, 'outputs = { Q = "IQ" }', "outputs = 5", f"outputs must be {TABLE}, not the integer 5"),
    (DFX, SUPPLIES, 'supplies = "VPWR"', f"supplies must be {TABLE}, not the string 'VPWR'"),
    (DFX, 'variables = ["IQ", "IQ_N"]', "variables = 3", "variables must be an array of 2 names, not the integer 3"),
    (DFX, 'inputs = ["CLK", "D"]', "inputs = 7", "inputs must be an array of names, not the integer 7"),
    (DFX, 'name = "sky130_fd_sc_hd__dfxtp_4"', "name = 42", "name must be a string, not the integer 42"),
    (DFX, 'name = "sky130_fd_sc_hd__dfxtp_4"', 'name = ""', "name must be a string, not the string ''"),
    (DFX, 'group = "ff"', 'group = ["ff"]', "group must be ff or latch, not an array"),
    (DFX, 'variables = ["IQ", "IQ_N"]', 'variables = ["IQ"]', "variables must be an array of 2 names"),
    (DFX, 'variables = ["IQ", "IQ_N"]', 'variables = ["IQ", 1]', "variables must be .* the integer 1 is no name"),
    (DFX, 'clock = "CLK"', "clock = 1", f"clock must be {PIN}, not the integer 1"),
    (DFX, 'next_state = "D"', "next_state = 1", f"next_state must be {FUNCTION}, not the integer 1"),
    (DFX, 'next_state = "D"', 'next_state = "D&"', "next_state: function 'D&' ends early"),
    (DFX, 'clocked_on = "CLK"', 'clocked_on = ["CLK"]', f"clocked_on must be {FUNCTION}, not an array"),
    (DFX, 'next_state = "D"', 'next_state = "D"\nclear = 0', f"clear must be {FUNCTION}, not the integer 0"),
    (DLX, 'enable = "GATE"', "enable = true", f"enable must be {FUNCTION}, not the boolean true"),
    (DLX, 'data_in = "D"', "data_in = 1.5", f"data_in must be {FUNCTION}, not the float 1.5"),
    (DFX, 'outputs = { Q = "IQ" }', "outputs = { Q = 1 }", f"outputs must be {TABLE}, and its Q is the integer 1"),
    (DFX, SUPPLIES, "supplies = { VPWR = 1 }", f"supplies must be {TABLE}, and its VPWR is the integer 1"),
    (DFX, 'edge = "rise"', "edge = 1", "constraint 1 edge must be rise or fall, not the integer 1"),
    (DFX, 'pin = "D"', "pin = 3", f"constraint 1 pin must be {PIN}, not the integer 3"),
    (DFX, 'related_pin = "CLK"', 'related_pin = ["CLK"]', f"constraint 1 related_pin must be {PIN}, not an array"),
    (DFX, 'edge = "rise"', 'edge = "rise"\nwhen = true', f"constraint 1 when must be {FUNCTION}, not the boolean true"),
    (DFX, 'edge = "rise"', 'edge = "rise"\nstates = "DE"',
     "constraint 1 states must be an array of tables, not the string 'DE'"),
    (EDF, "states = [{ DE = 1 }]", "states = [{ DE = true }]", "constraint D state 1 must map pins to 0 or 1"),
    (DFX, 'edge = "rise"', 'edge = "rise"\nside = 1', "constraint 1 has the unknown key side"),
    (DFX, FIRST_CONSTRAINT, 'constraint = "D"\n',
     r"constraint must be an array of tables \(\[\[constraint\]\]\), not the string 'D'"),
    (DFX, 'timing_type = "rising_edge"', "timing_type = 5", "delay 1 timing_type must be a string, not the integer 5"),
    (DFX, 'timing_sense = "non_unate"', 'timing_sense = ["non_unate"]',
     "delay 1 timing_sense must be a string, not an array"),
    (DFX, 'timing_type = "rising_edge"', 'timing_type = "rising_edge"\nwhen = "D"', "delay 1 has the unknown key when"),
    (DFX, 'clock = "CLK"', 'clock = "CLK"\nclera = "!D"', "unknown key clera for a ff cell"),
])
def test_a_value_of_the_wrong_type_is_named_with_the_file(tmp_path, name, old, new, message):
    folder = written(tmp_path, name, old, new)
    with pytest.raises(cells.CellError) as raised:
        cells.load(name, folder)
    text = str(raised.value)
    assert text.startswith(f"{folder / name}.toml: ")
    assert len(text.splitlines()) == 1
    assert re.search(message, text), text


def test_inputs_given_as_one_string_are_not_read_letter_by_letter(tmp_path):
    folder = written(tmp_path, DFX, 'inputs = ["CLK", "D"]', 'inputs = "CLK D"')
    with pytest.raises(cells.CellError, match=r"inputs must be an array of names, not the string 'CLK D'"):
        cells.load(DFX, folder)


@pytest.mark.parametrize("old, new, message", [
    ('inputs = ["CLK", "D"]', 'inputs = ["CLK", "D", "D"]', "inputs names a pin twice"),
    ('inputs = ["CLK", "D"]', 'inputs = ["CLK", "D Q"]', "'D Q' is no name"),
    ('clock = "CLK"', 'clock = "GATE"', "clock GATE is not an input"),
    ('outputs = { Q = "IQ" }', 'outputs = { Q = "IQX" }', "names no state variable"),
    ('outputs = { Q = "IQ" }', 'outputs = {}', "outputs must name at least one pin"),
    (SUPPLIES, SUPPLIES.replace('"nwell"', '"power"'), "VPB = 'power' is none of"),
    (SUPPLIES, SUPPLIES.replace('"primary_ground"', '"pwell"'), "name no primary_ground pin"),
    ('clocked_on = "CLK"', 'clocked_on = "GATE"', "clocked_on function names GATE"),
    ('pin = "Q"', 'pin = "D"', "delay 1 pin 'D' is not an output"),
    ('related_pin = "CLK"\ntiming', 'related_pin = "GATE"\ntiming', "delay 1 related_pin 'GATE' is not an input"),
])
def test_a_value_outside_the_description_is_named_with_the_file(tmp_path, old, new, message):
    folder = written(tmp_path, DFX, old, new)
    with pytest.raises(cells.CellError, match=re.escape(f"{folder / DFX}.toml: ") + ".*" + message):
        cells.load(DFX, folder)


def test_a_description_that_is_not_text_is_named(tmp_path):
    (tmp_path / f"{DFX}.toml").write_bytes(b"name = \"\xff\"\n")
    with pytest.raises(cells.CellError, match=re.escape(str(tmp_path / DFX))):
        cells.load(DFX, tmp_path)


def test_every_description_loads_from_a_copy(tmp_path):
    for path in cells.CELL_FOLDER.glob("*.toml"):
        (tmp_path / path.name).write_text(path.read_text())
        assert cells.load(path.stem, tmp_path) == cells.load(path.stem)
