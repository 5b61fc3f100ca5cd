from functools import cache

import pytest

from kit_files import CASES, DFXTP, dfxtp_kit_cell, kit_header, kit_liberty
from vicorner import kit

THIRTY_THREE = [0.01, 0.5, 1.5]


# header of the kit's tt file

def test_header_units():
    header = kit_header()
    assert header.units["time_unit"] == "1ns"
    assert header.units["capacitive_load_unit"] == (1.0, "pf")


def test_header_thresholds():
    header = kit_header()
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.thresholds["slew_derate_from_library"] == 1.0
    assert header.slew_fraction("rise") == pytest.approx(0.6)


def test_header_templates():
    header = kit_header()
    assert header.templates["vio_3_3_1"]["sizes"] == [3, 3]
    assert header.templates["vio_3_3_1"]["variables"] == ["related_pin_transition",
                                                               "constrained_pin_transition"]
    assert header.templates["constraint_3_0_1"]["sizes"] == [3]
    assert header.templates["del_1_7_7"]["sizes"] == [7, 7]


def test_header_operating_conditions():
    header = kit_header()
    assert header.operating["name"] == "tt_025C_1v80"
    assert header.vdd == 1.8
    assert header.temperature == 25.0


# small hand-written headers

def test_complete_case_header_reads():
    header = kit.read_header(CASES / "header_complete.lib")
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert set(header.templates) == {"vio_3_3_1", "constraint_3_0_1", "del_1_7_7"}


def test_header_without_threshold_names_it():
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_rise"):
        kit.read_header(CASES / "header_no_slew_upper_rise.lib")


def test_header_without_template_names_it():
    with pytest.raises(kit.KitError, match="vio_3_3_1"):
        kit.read_header(CASES / "header_no_vio_3_3_1.lib")


def test_header_with_unbalanced_braces_raises():
    with pytest.raises(kit.KitError, match="braces"):
        kit.read_header(CASES / "header_unbalanced.lib")


def test_header_with_text_threshold_raises():
    with pytest.raises(kit.KitError, match="input_threshold_pct_rise"):
        kit.read_header(CASES / "header_threshold_text.lib")


def test_header_of_missing_file_raises():
    with pytest.raises(kit.KitError):
        kit.read_header(CASES / "nokit.lib")


# threshold ranges

@pytest.mark.parametrize("case, attribute, value", [
    ("input_rise_100", "input_threshold_pct_rise", "100.0"),
    ("slew_lower_fall_0", "slew_lower_threshold_pct_fall", "0.0"),
    ("output_fall_negative", "output_threshold_pct_fall", "-50.0"),
    ("slew_lower_at_upper", "slew_lower_threshold_pct_rise", "80.0"),
    ("input_below_slew_lower", "input_threshold_pct_fall", "19.9"),
    ("output_above_slew_upper", "output_threshold_pct_rise", "80.1"),
    ("derate_0", "slew_derate_from_library", "0.0"),
    ("derate_1v01", "slew_derate_from_library", "1.01"),
])
def test_header_threshold_out_of_range_raises(case, attribute, value):
    path = CASES / f"header_{case}.lib"
    with pytest.raises(kit.KitError) as error:
        kit.read_header(path)
    message = str(error.value)
    assert attribute in message
    assert f" {value}," in message
    assert str(path) in message


def test_header_thresholds_at_the_slew_ends_read():
    header = kit.read_header(CASES / "header_thresholds_at_slew_ends.lib")
    assert header.thresholds["input_threshold_pct_rise"] == 20.0
    assert header.thresholds["output_threshold_pct_fall"] == 80.0


# one cell of the kit

def test_dfxtp_setup_index():
    cell = dfxtp_kit_cell()
    for table in ("rise_constraint", "fall_constraint"):
        index_1, index_2 = cell.index("D", "CLK", "setup_rising", table)
        assert [float(value) for value in index_1] == THIRTY_THREE
        assert [float(value) for value in index_2] == THIRTY_THREE


def test_dfxtp_degrade_fraction():
    cell = dfxtp_kit_cell()
    assert kit.degrade_fraction(cell) == pytest.approx(0.1)


def test_dfxtp_missing_arc_raises():
    cell = dfxtp_kit_cell()
    with pytest.raises(kit.KitError):
        cell.index("D", "CLK", "setup_falling", "rise_constraint")


def test_missing_cell_raises():
    with pytest.raises(kit.KitError, match="nokit_cell"):
        kit.read_cell(kit_liberty(), "nokit_cell")


def kit_cell(degrade):
    return kit.KitCell("nokit_cell", 1.0, {}, [], degrade, str(CASES / "nokit_cell.lib"))


def test_degrade_fraction_agreeing_values():
    assert kit.degrade_fraction(kit_cell([10.0, 10.0])) == pytest.approx(0.1)


def test_degrade_fraction_without_values_raises():
    with pytest.raises(kit.KitError, match="no violation_delay_degrade_pct"):
        kit.degrade_fraction(kit_cell([]))


@pytest.mark.parametrize("degrade", [[10.0, 20.0], [20.0, 10.0], [10.0, 10.0000001]])
def test_degrade_fraction_with_two_values_raises(degrade):
    with pytest.raises(kit.KitError, match="differs"):
        kit.degrade_fraction(kit_cell(degrade))


@pytest.mark.parametrize("value", [0.0, 100.0])
def test_degrade_fraction_out_of_range_raises(value):
    with pytest.raises(kit.KitError) as error:
        kit.degrade_fraction(kit_cell([value, value]))
    message = str(error.value)
    for part in ("violation_delay_degrade_pct", f" {value},", "nokit_cell", str(CASES / "nokit_cell.lib")):
        assert part in message


def test_degrade_fraction_just_inside_reads():
    assert kit.degrade_fraction(kit_cell([99.9])) == pytest.approx(0.999)


def test_kit_cell_names_its_file():
    assert dfxtp_kit_cell().path == str(kit_liberty().resolve())


# corners and area

@cache
def shipped():
    return kit.shipped_corners()


def test_shipped_corners():
    corners = shipped()
    names = [corner["name"] for corner in corners]
    assert "tt_025C_1v80" in names
    assert "ss_100C_1v60" in names
    assert len(names) == len(set(names))
    stems = {path.stem[len(kit.LIBRARY) + 2:] for path in kit.lib_folder().glob(f"{kit.LIBRARY}__*.lib")}
    assert set(names) <= stems
    for corner in corners:
        assert corner["file"] == f"{kit.LIBRARY}__{corner['name']}.lib"


def test_shipped_corner_conditions():
    corners = {corner["name"]: corner for corner in shipped()}
    assert (corners["ss_100C_1v60"]["process"], corners["ss_100C_1v60"]["vdd"],
            corners["ss_100C_1v60"]["temp"]) == ("ss", 1.6, 100.0)


def test_cell_area():
    assert kit.cell_area(DFXTP) == pytest.approx(8.74 * 2.72)
    assert kit.cell_area(DFXTP) == 23.7728


def test_cell_area_of_missing_macro_raises():
    with pytest.raises(kit.KitError, match="nokit_cell"):
        kit.cell_area("nokit_cell")
