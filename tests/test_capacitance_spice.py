import pytest

from test_spice_crosscheck import CORNER, LOAD_PF, batch, loaded, measured
from vicorner import delay
from vicorner.characterise import MAX_STEP_NS

pytestmark = pytest.mark.spice

CELL = "sky130_fd_sc_hd__edfxtp_1"
FRACTION = 0.6


def capacitance_runs(name):
    """The capacitance of D over every state, and in the state of the hand deck alone."""
    cell, made = loaded(name)
    found = delay.capacitance(made, cell, "D", MAX_STEP_NS, FRACTION, LOAD_PF)
    state = next(state for state in delay.pin_states(cell, "D") if state.label == "CLK=0 DE=1 Q=0")
    return found, delay.state_capacitance(made, cell, state, MAX_STEP_NS, FRACTION, LOAD_PF)


def test_edfxtp_1_d_matches_a_hand_deck_in_its_largest_state(decks, tmp_path):
    # the side-state tests of DE load the same deck after this one
    runs = decks.shared((CELL, CORNER.name), capacitance_runs, CELL)
    output = batch("capacitance_edfxtp_1.sp", tmp_path, cell=CELL)
    found, own = runs.result()
    assert abs(measured(output, "qheld")) < 0.18
    rise = abs(measured(output, "charge_rise")) / 1.8 * 1e12
    fall = abs(measured(output, "charge_fall")) / 1.8 * 1e12

    # the deck's state is within 0.5% of every DE = 1 state, and the DE = 0 states are 30% lower
    assert "DE=1" in found["rise_state"] and "DE=1" in found["fall_state"]
    assert own["rise_capacitance"] == pytest.approx(rise, rel=0.01)
    assert own["fall_capacitance"] == pytest.approx(fall, rel=0.01)
    assert found["rise_capacitance"] == pytest.approx(rise, rel=0.02)
    assert found["fall_capacitance"] == pytest.approx(fall, rel=0.02)

    # signoff's charge over swing at tt_n40C_1v80, 1.333 to 1.955 fF, within its factor of 1.35
    for value in (found["rise_capacitance"], found["fall_capacitance"]):
        assert 0.001333 / 1.35 < value < 0.001955 * 1.35
