import pytest

from test_spice_crosscheck import CORNER, loaded
from vicorner import constraint
from vicorner.characterise import MAX_STEP_NS

pytestmark = pytest.mark.spice

CASES = (("sky130_fd_sc_hd__sdfxtp_1", "SCE"), ("sky130_fd_sc_hd__edfxtp_1", "DE"))


def runs_of(name, pin, clock_slew, data_slew):
    """Setup of both levels and hold of 0 at every side state of a pin, with the runs at and short of each value."""
    cell, made = loaded(name)
    setting = constraint.Setting(MAX_STEP_NS, 0.1)
    arc = next(arc for arc in cell.constraints if arc.pin == pin)
    found = []
    for side in cell.side_states(arc):
        for test, level in (("setup", 1), ("setup", 0), ("hold", 0)):
            states = constraint.start_values(cell, arc, level, side)
            result, d_ref = constraint.independent(made, cell, arc, test, level, clock_slew, data_slew, setting, side)
            half = constraint.frame_ns(result.half_width_ps)
            at = constraint.passes(made, cell, arc, test, level, clock_slew, data_slew, result.value_ps / 1e3, half,
                                   d_ref, setting, side)
            short = constraint.passes(made, cell, arc, test, level, clock_slew, data_slew, result.fail_ps / 1e3, half,
                                      d_ref, setting, side)
            found.append({"side": dict(side), "test": test, "level": level, "value_ps": result.value_ps,
                          "bracket_ps": result.bracket_ps, "must_change": states.must_change, "passes": at,
                          "fails_short": not short, "d_ref_ns": d_ref})
    return found


@pytest.fixture(scope="module")
def side_runs(decks):
    (scan, scan_pin), (enable, enable_pin) = CASES
    # edfxtp_1 is the deck of the capacitance test, still loaded in its process
    started = {CASES[0]: decks.fresh(runs_of, scan, scan_pin, 0.5, 0.5),
               CASES[1]: decks.shared((enable, CORNER.name), runs_of, enable, enable_pin, 0.5, 0.5)}
    return {key: future.result() for key, future in started.items()}


@pytest.mark.parametrize("cell, pin", CASES)
def test_every_side_state_of_a_select_pin_brackets_and_passes(side_runs, cell, pin):
    runs = side_runs[(cell, pin)]
    assert len(runs) == 6
    for run in runs:
        assert run["bracket_ps"] == 0.25, run
        assert run["passes"] and run["fails_short"], run
        # a value near a bracket end of the first try means the run never found the boundary
        assert -900 < run["value_ps"] < 900, run


def test_de_falling_keeps_q_and_is_judged_by_the_rail_window(side_runs):
    runs = side_runs[("sky130_fd_sc_hd__edfxtp_1", "DE")]
    assert {(run["level"], run["must_change"]) for run in runs} == {(1, True), (0, False)}
    # d_ref of a held arc is the capture of the other level, a clock to Q delay
    for run in runs:
        assert 0.2 < run["d_ref_ns"] < 0.8, run
