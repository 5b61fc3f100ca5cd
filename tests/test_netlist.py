import re
import shutil

import pytest

from kit_files import CASES
from vicorner import netlist


def test_an_existing_netlist_is_never_rewritten(tmp_path):
    path = netlist.path_of("sky130_fd_sc_hd__dfxtp_4", "extracted", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("* edited by hand\n.subckt sky130_fd_sc_hd__dfxtp_4 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    before = path.read_text()
    assert netlist.build("sky130_fd_sc_hd__dfxtp_4", "extracted", tmp_path) == path
    assert path.read_text() == before


def test_plain_view_is_cut_from_the_kit(tmp_path):
    path = netlist.build("sky130_fd_sc_hd__dlxtp_1", "plain", tmp_path)
    assert netlist.ports(path.read_text(), "sky130_fd_sc_hd__dlxtp_1") == [
        "D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_unknown_view_and_cell_raise(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.path_of("sky130_fd_sc_hd__dfxtp_4", "rc", tmp_path)
    with pytest.raises(netlist.NetlistError):
        netlist.build("sky130_fd_sc_hd__nokit_1", "plain", tmp_path)


def test_netlist_without_the_subcircuit_raises():
    with pytest.raises(netlist.NetlistError, match="in build/netlists/plain/dfxtp_4.spice"):
        netlist.ports("* empty\n", "sky130_fd_sc_hd__dfxtp_4", "build/netlists/plain/dfxtp_4.spice")


# built netlists

def test_balanced_netlist_passes():
    path = CASES / "netlist_balanced.spice"
    assert netlist.check(path, "buffer_2") == ["A", "Y", "VPWR", "VGND"]
    assert netlist.check(path, "stage") == ["A", "Y", "VPWR", "VGND"]


@pytest.mark.parametrize("case, reason", [
    ("netlist_empty", "empty"),
    ("netlist_cut_before_ends", "has no .ends"),
    ("netlist_ends_after_next_subckt", "before the .subckt on line 5"),
    ("netlist_nokit", "no such netlist"),
])
def test_bad_netlist_raises(case, reason):
    path = CASES / f"{case}.spice"
    with pytest.raises(netlist.NetlistError) as error:
        netlist.check(path, "buffer_2")
    assert str(path) in str(error.value)
    assert reason in str(error.value)


def test_netlist_without_the_cell_names_the_file():
    path = CASES / "netlist_balanced.spice"
    with pytest.raises(netlist.NetlistError, match=re.escape(f"no .subckt inverter in {path}")):
        netlist.check(path, "inverter")


def test_cut_netlist_is_checked_but_kept(tmp_path):
    path = netlist.path_of("buffer_2", "extracted", tmp_path)
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "netlist_cut_before_ends.spice", path)
    with pytest.raises(netlist.NetlistError, match=re.escape(str(path))):
        netlist.build("buffer_2", "extracted", tmp_path)
    assert path.read_text() == (CASES / "netlist_cut_before_ends.spice").read_text()


def test_cut_new_netlist_is_not_kept(tmp_path, monkeypatch):
    cut = (CASES / "netlist_cut_before_ends.spice").read_text()
    monkeypatch.setattr(netlist, "plain", lambda cell: cut)
    path = netlist.path_of("buffer_2", "plain", tmp_path)
    with pytest.raises(netlist.NetlistError, match=re.escape(str(path.with_suffix(".partial")))):
        netlist.build("buffer_2", "plain", tmp_path)
    assert not path.exists()
