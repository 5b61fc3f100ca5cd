import pytest

from vicorner import cache, cells, corners, measure, netlist, spice, testbench

CORNER = corners.Corner.named("tt_025C_1v80")
LOAD_PF = 0.0005

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def loaded():
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    path = netlist.build(cell.name, "extracted")
    deck = testbench.render(cell, CORNER, "extracted", path, LOAD_PF)
    return testbench.Bench(deck, testbench.included_files(deck), CORNER.vdd, LOAD_PF)


def settled(data):
    return {"q_end": float(data["v(q)"][-1])}


def test_a_run_returns_vectors_and_is_keyed_by_its_alters(loaded):
    first = loaded.run(["alter cload = 5e-16"], 0.01, 1.0, 0.05, ("time", "v(q)"), {"kind": "test"}, settled)
    second = loaded.run(["alter cload = 6e-16"], 0.01, 1.0, 0.05, ("time", "v(q)"), {"kind": "test"}, settled)
    assert first.ok and second.ok
    assert loaded.written[-1][0] != loaded.written[-2][0]


def test_an_ngspice_error_is_a_failure_with_its_text(loaded):
    run = loaded.run(["alter @vnothere[pwl] = [ 0 0 1e-9 1.8 ]"], 0.01, 1.0, 0.05, ("time", "v(q)"),
                     {"kind": "test"}, settled)
    assert not run.ok
    assert "vnothere" in run.reason.lower() or "error" in run.reason.lower()


def test_a_missing_vector_is_a_failure(loaded):
    run = loaded.run([], 0.01, 1.0, 0.05, ("time", "v(nothere)"), {"kind": "test"}, settled)
    assert not run.ok
    assert "nothere" in run.reason


def test_a_failed_measurement_is_stored_and_returned_as_a_failure(loaded, tmp_path):
    def unmeasurable(data):
        raise measure.MeasureError("no output edge")

    run = loaded.run([], 0.01, 1.0, 0.05, ("time", "v(q)"), {"kind": "test-failure"}, unmeasurable)
    assert not run.ok and "no output edge" in run.reason

    store = cache.Cache(tmp_path / "cache.sqlite")
    store.put_many(loaded.written[-1:])
    store.close()
    loaded.reader = cache.Cache(tmp_path / "cache.sqlite", writable=False)
    again = loaded.run([], 0.01, 1.0, 0.05, ("time", "v(q)"), {"kind": "test-failure"}, unmeasurable)
    loaded.reader = None
    assert again.cached and not again.ok and "no output edge" in again.reason


def test_a_deck_that_does_not_load_raises():
    session = spice.Session.get()
    with pytest.raises(spice.SpiceError):
        session.load("* broken deck\nx1 a b nosuchcell\n")
