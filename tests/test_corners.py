import dataclasses
import pickle
from dataclasses import dataclass

import pytest

from kit_files import DFXTP, kit_header
from test_liberty import results
from vicorner import cells, corners, grids, liberty, netlist, testbench

SHIPPED = [
    {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100.0},
    {"name": "ss_n40C_1v60", "process": "ss", "vdd": 1.6, "temp": -40.0},
    {"name": "ss_100C_1v40", "process": "ss", "vdd": 1.4, "temp": 100.0},
    {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25.0},
    {"name": "tt_100C_1v80", "process": "tt", "vdd": 1.8, "temp": 100.0},
]


# names

@pytest.mark.parametrize("name, expected", [
    ("ss_n40C_1v60", ("ss", -40.0, 1.6)),
    ("tt_025C_1v80", ("tt", 25.0, 1.8)),
    ("ff_100C_1v95", ("ff", 100.0, 1.95)),
])
def test_split_name(name, expected):
    process, temperature, vdd = corners.split_name(name)
    assert (process, temperature) == expected[:2]
    assert vdd == pytest.approx(expected[2])


@pytest.mark.parametrize("name", ["nokit", "tt_025_1v80", "tt_025C_1.80", "tt_-40C_1v80", "TT_025C_1v80",
                                  "tt_025C_1v80_ccsnoise", ""])
def test_garbled_corner_name_raises(name):
    with pytest.raises(corners.CornerError, match="is not of the form pp_TTTC_VvVV"):
        corners.split_name(name)
    with pytest.raises(corners.CornerError):
        corners.Corner.named(name)


# the corner object

def test_a_shipped_corner_takes_its_own_kit_file():
    corner = corners.Corner.named("tt_025C_1v80")
    assert corner == corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0, True, False, "tt_025C_1v80")
    assert str(corner) == f"{corner}" == "tt_025C_1v80"
    assert corner.note is None
    assert corner.kit_liberty().name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_a_corner_the_kit_does_not_ship_takes_the_nearest_shipped_grid():
    corner = corners.Corner.named("ss_125C_1v60")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.6, 125.0)
    assert not corner.shipped and not corner.extrapolated
    assert corner.kit_corner == "ss_100C_1v60"


def test_an_extrapolated_corner_says_so():
    corner = corners.Corner.named("tt_n41C_1v80")
    assert corner.extrapolated and corner.kit_corner == "tt_025C_1v80"
    assert corner.note == "extrapolation: -41 C lies outside -40 to 125 C"


def test_a_process_the_kit_lacks_has_no_corner():
    with pytest.raises(corners.CornerError, match="ships no zz corner"):
        corners.Corner.named("zz_025C_1v80")


def test_a_corner_crosses_to_a_worker_and_keys_a_set():
    corner = corners.Corner.named("ss_125C_1v60")
    assert pickle.loads(pickle.dumps(corner)) == corner
    assert {corner, corners.Corner.named("ss_125C_1v60")} == {corner}
    with pytest.raises(dataclasses.FrozenInstanceError):
        corner.temp = 25.0


@dataclass(frozen=True)
class FourFields:
    """The corner as the cell bench took it before the corner object."""
    name: str
    process: str
    vdd: float
    temp: float


@pytest.mark.parametrize("fields", [FourFields("tt_025C_1v80", "tt", 1.8, 25.0),
                                    FourFields("ss_125C_1v60", "ss", 1.6, 125.0)])
def test_the_deck_through_the_object_is_the_deck_of_the_four_fields(fields):
    cell = cells.load(DFXTP)
    corner = corners.Corner.named(fields.name)
    load_pf = grids.Grids(corner, [cell], source="kit").load_pf(cell)
    path = netlist.build(DFXTP, "extracted")
    deck = testbench.render(cell, corner, "extracted", path, load_pf)
    assert deck == testbench.render(cell, fields, "extracted", path, load_pf)
    assert f"at {fields.name}\n" in deck.splitlines(keepends=True)[0]
    files = testbench.included_files(deck)
    assert testbench.key_input(deck, files) == testbench.key_input(
        testbench.render(cell, fields, "extracted", path, load_pf), files)


# extrapolation

@pytest.mark.parametrize("temp, outside", [(-40, False), (-41, True), (125, False), (126, True),
                                           (-40.5, True), (124.9, False)])
def test_extrapolation_limits(temp, outside):
    assert corners.extrapolated(temp) is outside
    note = corners.extrapolation_note(temp)
    assert (note is not None) is outside
    if outside:
        assert f"{temp:g} C lies outside -40 to 125 C" in note


@pytest.mark.parametrize("corner, temp", [("tt_n41C_1v80", -41.0), ("ss_126C_1v60", 126.0)])
def test_liberty_says_extrapolation(corner, temp):
    header = dataclasses.replace(kit_header(), operating={**kit_header().operating, "name": corner,
                                                          "temperature": temp})
    text, _, _ = liberty.render(corners.Corner.named(corner), results(), header)
    assert f"/* extrapolation: {temp:g} C lies outside -40 to 125 C */" in text.splitlines()[1]


@pytest.mark.parametrize("corner, temp", [("tt_n40C_1v80", -40.0), ("ss_125C_1v60", 125.0)])
def test_liberty_inside_the_range_says_nothing(corner, temp):
    header = dataclasses.replace(kit_header(), operating={**kit_header().operating, "name": corner,
                                                          "temperature": temp})
    text, _, _ = liberty.render(corners.Corner.named(corner), results(), header)
    assert "extrapolation" not in text


# kit corner of a corner the kit does not ship

@pytest.mark.parametrize("corner, chosen", [("ss_125C_1v60", "ss_100C_1v60"), ("ss_n41C_1v60", "ss_n40C_1v60"),
                                            ("ss_100C_1v45", "ss_100C_1v40"), ("tt_n40C_1v80", "tt_025C_1v80"),
                                            ("tt_070C_1v80", "tt_100C_1v80")])
def test_nearest_shipped(corner, chosen):
    assert corners.nearest_shipped(corner, SHIPPED) == chosen
    assert corners.nearest_shipped(corner, list(reversed(SHIPPED))) == chosen


def test_nearest_shipped_breaks_a_tie_the_same_way_in_both_orders():
    # 25 C lies 25 C from both; the colder one is taken
    tie = [{"name": "tt_000C_1v80", "process": "tt", "vdd": 1.8, "temp": 0.0},
           {"name": "tt_050C_1v80", "process": "tt", "vdd": 1.8, "temp": 50.0}]
    assert corners.nearest_shipped("tt_025C_1v80", tie) == "tt_000C_1v80"
    assert corners.nearest_shipped("tt_025C_1v80", tie[::-1]) == "tt_000C_1v80"


def test_nearest_shipped_needs_the_process():
    with pytest.raises(corners.CornerError, match="ships no ff corner"):
        corners.nearest_shipped("ff_125C_1v95", SHIPPED)


def test_header_of_an_unshipped_corner_carries_its_own_conditions():
    corner = corners.Corner.named("ss_125C_1v60")
    header = corner.header()
    assert header.operating == {**header.operating, "name": "ss_125C_1v60", "voltage": 1.6, "temperature": 125.0}
    assert header.nominal["nom_temperature"] == 125.0 and header.nominal["nom_voltage"] == 1.6
    assert header.voltage_map["VPWR"] == 1.6 and header.voltage_map["VPB"] == 1.6
    assert header.voltage_map["VGND"] == 0.0
    assert corner.kit_liberty().name.endswith("ss_100C_1v60.lib")
    shipped = corners.Corner.named("ss_100C_1v60").header()
    assert header.thresholds == shipped.thresholds and header.units == shipped.units


def test_header_of_a_shipped_corner_is_the_kit_file():
    assert corners.Corner.named("tt_025C_1v80").header().operating == kit_header().operating


def test_paths_asks_by_name_for_the_same_header_and_kit_file():
    corner = corners.Corner.named("ss_125C_1v60")
    assert corners.header("ss_125C_1v60") == corner.header()
    assert corners.kit_liberty("ss_125C_1v60") == corner.kit_liberty()


# the specification's corners

def limits(tmp_path, text):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vicorner.limits.toml").write_text(text)
    return tmp_path


def test_project_corners_from_the_locked_file():
    found = corners.project_corners()
    assert [corner.name for corner in found] == ["tt_025C_1v80", "ss_100C_1v60", "ss_125C_1v60", "tt_n40C_1v80"]
    assert found[2] == corners.Corner.named("ss_125C_1v60")


def test_project_corner_whose_figures_disagree_with_its_name(tmp_path):
    root = limits(tmp_path, '[[corner]]\nname = "ss_125C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    with pytest.raises(corners.CornerError, match="temp"):
        corners.project_corners(root)


def test_a_corner_the_lock_lists_is_checked_against_it_and_another_is_not(tmp_path):
    root = limits(tmp_path, '[[corner]]\nname = "ss_125C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    with pytest.raises(corners.CornerError, match="corner ss_125C_1v60 gives temp = 100, its name says 125.0"):
        corners.Corner.named("ss_125C_1v60", root)
    assert corners.Corner.named("ss_100C_1v60", root) == corners.Corner.named("ss_100C_1v60")


@pytest.mark.parametrize("text", ["[[corner]\nname = 'x'", "", "[[corner]]\nprocess = 'tt'\n"])
def test_project_corners_garbled_or_empty(tmp_path, text):
    with pytest.raises(corners.CornerError):
        corners.project_corners(limits(tmp_path, text))


def test_project_corners_missing_file(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.project_corners(tmp_path)
