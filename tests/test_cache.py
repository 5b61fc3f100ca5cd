import pytest

from vicorner import cache
from vicorner.cache import Cache, CacheError

DECK = "* dfxtp_4 bench\n.include netlist.spice\n.end\n"
ALTERS = ["alter @vd[pwl] = [ 0 0 1e-9 1.8 ]"]
ANALYSIS = "tran 1p 5n"
VERSION = "** ngspice-45 : Circuit level simulation program"
MEASURE = {"kind": "constraint", "version": "0123456789abcdef", "fraction": 0.1}


def write(path, data):
    path.write_bytes(data)
    return path


@pytest.fixture
def files(tmp_path):
    """A netlist and a model file, each with a twin one byte apart."""
    netlist = write(tmp_path / "netlist.spice", b"M1 q d vgnd vnb nfet W=0.42 L=0.15\n")
    netlist_twin = write(tmp_path / "netlist_twin.spice", b"M1 q d vgnd vnb nfet W=0.43 L=0.15\n")
    models = write(tmp_path / "models.spice", b".param toxe=4.148e-09\n")
    models_twin = write(tmp_path / "models_twin.spice", b".param toxe=4.149e-09\n")
    return {name: cache.file_sha(path) for name, path in
            (("netlist", netlist), ("netlist_twin", netlist_twin), ("models", models), ("models_twin", models_twin))}


def key(files, deck=DECK, alters=ALTERS, analysis=ANALYSIS, version=VERSION, measure=MEASURE,
        netlist="netlist", models="models"):
    hashes = [("netlist.spice", files[netlist]), ("models.spice", files[models])]
    return cache.deck_key(deck, alters, analysis, hashes, version, measure)


# keys

def test_file_sha_sees_one_byte(files):
    assert files["netlist"] != files["netlist_twin"]
    assert files["models"] != files["models_twin"]
    assert len(files["netlist"]) == 64


def test_same_inputs_give_the_same_key(files):
    assert key(files) == key(files)
    assert key(files, measure=dict(reversed(list(MEASURE.items())))) == key(files)


def test_key_ignores_the_order_of_file_hashes(files):
    hashes = [("netlist.spice", files["netlist"]), ("models.spice", files["models"])]
    forward = cache.deck_key(DECK, ALTERS, ANALYSIS, hashes, VERSION, MEASURE)
    backward = cache.deck_key(DECK, ALTERS, ANALYSIS, hashes[::-1], VERSION, MEASURE)
    assert forward == backward


@pytest.mark.parametrize("change", [
    {"netlist": "netlist_twin"},
    {"models": "models_twin"},
    {"alters": ["alter @vd[pwl] = [ 0 0 1e-9 1.79 ]"]},
    {"alters": ALTERS + ["alter @vclk[pwl] = [ 0 0 1e-9 1.8 ]"]},
    {"deck": DECK.replace("bench", "bench ")},
    {"analysis": "tran 1p 6n"},
    {"version": "** ngspice-46 : Circuit level simulation program"},
    {"measure": dict(MEASURE, fraction=0.11)},
    {"measure": dict(MEASURE, version="0123456789abcdee")},
])
def test_key_changes_with_any_input(files, change):
    assert key(files, **change) != key(files)


def test_key_keeps_deck_and_alters_apart(files):
    # the separator keeps text moved between two parts from giving the same key
    assert key(files, deck=DECK + "x", alters=["a"]) != key(files, deck=DECK, alters=["xa"])


def test_file_sha_of_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        cache.file_sha(tmp_path / "nokit.spice")


# stored results

def test_stored_failure_comes_back_as_failure(tmp_path):
    store = Cache(tmp_path / "cache.sqlite")
    store.put("failed", False, None, "no Q edge after the clock")
    store.put("passed", True, {"t_q": 1.2e-9}, None)
    assert store.get("failed") == (False, None, "no Q edge after the clock")
    assert store.get("passed") == (True, {"t_q": 1.2e-9}, None)
    assert store.get("nokit") is None
    store.close()


def test_stored_failure_survives_reopening(tmp_path):
    store = Cache(tmp_path / "cache.sqlite")
    store.put_many([("failed", False, None, "no Q edge"), ("passed", True, 3.5, None)])
    store.close()
    reader = Cache(tmp_path / "cache.sqlite", writable=False)
    assert reader.get("failed") == (False, None, "no Q edge")
    assert len(reader) == 2
    reader.close()


def test_put_replaces_an_entry(tmp_path):
    store = Cache(tmp_path / "cache.sqlite")
    store.put("point", False, None, "no Q edge")
    store.put("point", True, 0.5, None)
    assert store.get("point") == (True, 0.5, None)
    assert len(store) == 1
    store.close()


# damaged or read-only database

def test_corrupt_database_is_reported_and_rebuilt(tmp_path):
    path = write(tmp_path / "cache.sqlite", b"\x00garbage, not a database\xff" * 40)
    messages = []
    store = Cache(path, report=messages.append)
    assert len(messages) == 1
    assert "unreadable" in messages[0]
    assert len(store) == 0
    store.put("point", False, None, "no Q edge")
    assert store.get("point") == (False, None, "no Q edge")
    store.close()


def test_corrupt_database_opened_read_only_raises(tmp_path):
    path = write(tmp_path / "cache.sqlite", b"\x00garbage, not a database\xff" * 40)
    with pytest.raises(CacheError, match="unreadable"):
        Cache(path, writable=False)
    assert path.read_bytes().startswith(b"\x00garbage")


def test_put_on_read_only_cache_raises(tmp_path):
    Cache(tmp_path / "cache.sqlite").close()
    reader = Cache(tmp_path / "cache.sqlite", writable=False)
    with pytest.raises(CacheError):
        reader.put_many([("point", True, 1.0, None)])
    with pytest.raises(CacheError):
        reader.put("point", True, 1.0)
    reader.close()


def test_put_on_missing_read_only_cache_raises(tmp_path):
    reader = Cache(tmp_path / "nokit.sqlite", writable=False)
    assert reader.get("point") is None
    with pytest.raises(CacheError):
        reader.put_many([("point", True, 1.0, None)])
    assert not (tmp_path / "nokit.sqlite").exists()
