import pytest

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
    with pytest.raises(netlist.NetlistError):
        netlist.ports("* empty\n", "sky130_fd_sc_hd__dfxtp_4")
