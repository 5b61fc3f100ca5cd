import pytest

from test_spice_crosscheck import CORNER, DFXTP_4, loaded
from vicorner import cache, measure, spice

pytestmark = pytest.mark.spice

VECTORS = ("time", "v(q)")


def settled(data):
    return {"q_end": float(data["v(q)"][-1])}


def unmeasurable(data):
    raise measure.MeasureError("no output edge")


def bench_runs(folder):
    """The runs of the tests below on one bench, the failed measurement again from a cache file in folder."""
    _, made = loaded(DFXTP_4)
    found = {
        "first": made.run(["alter cload = 5e-16"], 0.01, 1.0, 0.05, VECTORS, {"kind": "test"}, settled),
        "second": made.run(["alter cload = 6e-16"], 0.01, 1.0, 0.05, VECTORS, {"kind": "test"}, settled),
    }
    found["keys"] = [key for key, *_ in made.written[-2:]]
    found["refused"] = made.run(["alter @vnothere[pwl] = [ 0 0 1e-9 1.8 ]"], 0.01, 1.0, 0.05, VECTORS,
                                {"kind": "test"}, settled)
    found["missing"] = made.run([], 0.01, 1.0, 0.05, ("time", "v(nothere)"), {"kind": "test"}, settled)
    found["failed"] = made.run([], 0.01, 1.0, 0.05, VECTORS, {"kind": "test-failure"}, unmeasurable)

    store = cache.Cache(folder / "cache.sqlite")
    store.put_many(made.written[-1:])
    store.close()
    made.reader = cache.Cache(folder / "cache.sqlite", writable=False)
    found["again"] = made.run([], 0.01, 1.0, 0.05, VECTORS, {"kind": "test-failure"}, unmeasurable)
    return found


@pytest.fixture(scope="module")
def runs(decks, tmp_path_factory):
    # the deck of the points tests, still loaded in its process
    return decks.shared((DFXTP_4, CORNER.name), bench_runs, tmp_path_factory.mktemp("bench")).result()


def test_a_run_returns_vectors_and_is_keyed_by_its_alters(runs):
    assert runs["first"].ok and runs["second"].ok
    assert runs["keys"][0] != runs["keys"][1]


def test_an_ngspice_error_is_a_failure_with_its_text(runs):
    run = runs["refused"]
    assert not run.ok
    assert "vnothere" in run.reason.lower() or "error" in run.reason.lower()


def test_a_missing_vector_is_a_failure(runs):
    run = runs["missing"]
    assert not run.ok
    assert "nothere" in run.reason


def test_a_failed_measurement_is_stored_and_returned_as_a_failure(runs):
    run, again = runs["failed"], runs["again"]
    assert not run.ok and "no output edge" in run.reason
    assert again.cached and not again.ok and "no output edge" in again.reason


def test_a_deck_that_does_not_load_raises():
    session = spice.Session.get()
    with pytest.raises(spice.SpiceError):
        session.load("* broken deck\nx1 a b nosuchcell\n")
