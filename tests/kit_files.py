from functools import cache
from pathlib import Path

from vicorner import corners, kit

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
DFXTP = "sky130_fd_sc_hd__dfxtp_4"


@cache
def parsed_corner(name=CORNER):
    return corners.Corner.named(name)


@cache
def kit_liberty():
    return kit.liberty_path(CORNER)


@cache
def kit_header():
    return kit.read_header(kit_liberty())


@cache
def dfxtp_kit_cell():
    return kit.read_cell(kit_liberty(), DFXTP)
