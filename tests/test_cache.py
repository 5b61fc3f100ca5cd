import json
import re
import shutil
import sqlite3
from types import SimpleNamespace

import pytest

from vicorner import cache, cells, corners, kit, testbench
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


# damaged rows

ROWS = [
    ("setup", True, {"t_setup": 1.234e-10}, None),
    ("hold", True, {"t_hold": -4.5e-11}, None),
    ("failed", False, None, "no Q edge after the clock"),
]
GARBAGE = bytes(range(224, 256))


@pytest.fixture
def filled(tmp_path):
    store = Cache(tmp_path / "cache.sqlite")
    store.put_many(ROWS)
    store.close()
    return tmp_path / "cache.sqlite"


def execute(path, statement, *parameters):
    connection = sqlite3.connect(path)
    rows = connection.execute(statement, parameters).fetchall()
    connection.commit()
    connection.close()
    return rows


def stored_keys(path):
    return {key for (key,) in execute(path, "SELECT key FROM results")}


def test_each_row_carries_its_digest(filled):
    for key, ok, value, reason, digest in execute(filled, "SELECT key, ok, value, reason, digest FROM results"):
        assert digest == cache.row_digest(key, ok, value, reason)


# the first stores the bytes as a blob, the second as text that is not UTF-8
@pytest.mark.parametrize("stored_as", ["?", "CAST(? AS TEXT)"])
def test_garbage_in_a_value_is_reported_and_dropped(filled, stored_as):
    execute(filled, f"UPDATE results SET value = {stored_as} WHERE key = 'setup'", GARBAGE)
    messages = []
    store = Cache(filled, report=messages.append)
    assert store.get("setup") is None
    assert store.damaged == 1
    assert len(messages) == 1
    assert str(filled) in messages[0] and "setup" in messages[0]
    assert stored_keys(filled) == {"hold", "failed"}
    assert store.get("hold") == (True, {"t_hold": -4.5e-11}, None)
    assert store.get("failed") == (False, None, "no Q edge after the clock")
    assert store.damaged == 1
    store.close()


@pytest.mark.parametrize("key, statement", [
    ("setup", "UPDATE results SET value = replace(value, '1.234', '1.235') WHERE key = 'setup'"),
    ("setup", "UPDATE results SET ok = 0 WHERE key = 'setup'"),
    ("failed", "UPDATE results SET ok = 1 WHERE key = 'failed'"),
    ("failed", "UPDATE results SET reason = 'no Q edge after the data' WHERE key = 'failed'"),
    ("hold", "UPDATE results SET value = NULL WHERE key = 'hold'"),
    ("hold", "UPDATE results SET digest = '' WHERE key = 'hold'"),
])
def test_changed_row_is_reported_and_dropped(filled, key, statement):
    execute(filled, statement)
    messages = []
    store = Cache(filled, report=messages.append)
    assert store.get(key) is None
    assert store.damaged == 1
    assert len(messages) == 1
    assert str(filled) in messages[0] and key in messages[0]
    assert key not in stored_keys(filled)
    store.close()


def test_one_digit_change_keeps_valid_json_and_is_still_caught(filled):
    execute(filled, "UPDATE results SET value = replace(value, '1.234', '1.235') WHERE key = 'setup'")
    (value,), = execute(filled, "SELECT value FROM results WHERE key = 'setup'")
    assert json.loads(value) == {"t_setup": 1.235e-10}
    messages = []
    store = Cache(filled, report=messages.append)
    assert store.get("setup") is None
    assert "setup" in messages[0]
    store.close()


def test_read_only_cache_treats_a_damaged_row_as_a_miss(filled):
    execute(filled, "UPDATE results SET value = CAST(? AS TEXT) WHERE key = 'setup'", GARBAGE)
    messages = []
    reader = Cache(filled, writable=False, report=messages.append)
    assert reader.get("setup") is None
    assert reader.damaged == 1
    assert str(filled) in messages[0] and "setup" in messages[0]
    assert reader.get("hold") == (True, {"t_hold": -4.5e-11}, None)
    reader.close()
    assert "setup" in stored_keys(filled)

    # the parent writes the simulated row over the damaged one
    store = Cache(filled)
    store.put("setup", True, {"t_setup": 1.25e-10})
    store.close()
    reader = Cache(filled, writable=False, report=messages.append)
    assert reader.get("setup") == (True, {"t_setup": 1.25e-10}, None)
    assert reader.damaged == 0
    reader.close()


# files without the digest column

def older_file(path):
    execute(path, "CREATE TABLE results (key TEXT PRIMARY KEY, ok INTEGER NOT NULL, value TEXT, reason TEXT)")
    execute(path, "INSERT INTO results VALUES ('setup', 1, '1.234e-10', NULL)")
    return path


def test_older_file_is_reported_and_rebuilt(tmp_path):
    path = older_file(tmp_path / "cache.sqlite")
    messages = []
    store = Cache(path, report=messages.append)
    assert len(messages) == 1
    assert str(path) in messages[0] and "older schema" in messages[0]
    assert len(store) == 0
    store.put("setup", True, 1.25e-10)
    assert store.get("setup") == (True, 1.25e-10, None)
    store.close()


def test_older_file_opened_read_only_raises(tmp_path):
    path = older_file(tmp_path / "cache.sqlite")
    with pytest.raises(CacheError, match=re.escape(str(path))):
        Cache(path, writable=False)
    assert stored_keys(path) == {"setup"}


# keys of copied checkouts

CELL = "sky130_fd_sc_hd__dfxtp_4"
CORNER = corners.Corner.named("tt_025C_1v80")
LOAD_PF = 0.0005
NETLIST = (f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n"
           "M1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
           ".ends\n")


@pytest.fixture
def checkouts(tmp_path):
    """Two project trees with the same deck template and netlist."""
    roots = []
    for name in ("main", "copy"):
        root = tmp_path / name
        (root / "decks").mkdir(parents=True)
        shutil.copy(testbench.TEMPLATE, root / "decks" / "cell.sp")
        path = netlist_of(root)
        path.parent.mkdir(parents=True)
        path.write_text(NETLIST)
        roots.append(root)
    return roots


def netlist_of(root):
    return root / "build" / "netlists" / "extracted" / f"{CELL}.spice"


def deck_of(root):
    return testbench.render(cells.load(CELL), CORNER, "extracted", netlist_of(root), LOAD_PF, root)


def files_of(root):
    """The netlist and the models file, without following the kit's .lib sections."""
    models = kit.models_path()
    return [(str(netlist_of(root).resolve()), cache.file_sha(netlist_of(root))),
            (f"{models}#{CORNER.process}", cache.file_sha(models))]


def run_key(root, deck, files):
    return testbench.run_key(deck, files, VERSION, ALTERS, ANALYSIS, MEASURE, root)


def test_copied_checkout_gets_the_same_key(checkouts):
    main, copy = checkouts
    main_deck, copy_deck = deck_of(main), deck_of(copy)
    assert str(main) in main_deck and str(copy) in copy_deck
    main_files, copy_files = testbench.included_files(main_deck, main), testbench.included_files(copy_deck, copy)
    assert main_files != copy_files
    assert run_key(main, main_deck, main_files) == run_key(copy, copy_deck, copy_files)


def test_key_input_holds_no_root(checkouts):
    main, _ = checkouts
    deck, files = testbench.key_input(deck_of(main), files_of(main), main)
    for text in (deck, *(path for path, _ in files)):
        assert str(main) not in text
        assert str(kit.kit_root()) not in text
    assert f'"{testbench.PROJECT_TOKEN}/build/netlists/extracted/{CELL}.spice"' in deck
    assert f'"{testbench.KIT_TOKEN}/libs.tech/combined/sky130.lib.spice"' in deck


def test_one_byte_in_the_copied_netlist_changes_the_key(checkouts):
    main, copy = checkouts
    netlist_of(copy).write_text(NETLIST.replace("w=0.42", "w=0.43"))
    assert run_key(main, deck_of(main), files_of(main)) != run_key(copy, deck_of(copy), files_of(copy))


def test_root_is_replaced_as_written_and_resolved(checkouts, tmp_path):
    main, copy = checkouts
    link = tmp_path / "link"
    link.symlink_to(main, target_is_directory=True)
    written = deck_of(copy).replace(str(copy), str(link))
    resolved = deck_of(link)
    assert str(link) in written and str(main) in resolved
    expected = run_key(copy, deck_of(copy), files_of(copy))
    assert run_key(link, written, files_of(link)) == expected
    assert run_key(link, resolved, files_of(link)) == expected


def test_file_outside_both_roots_keeps_its_absolute_path(checkouts, tmp_path):
    main, _ = checkouts
    # a sibling whose name begins with the project root's own path
    (tmp_path / "main_models").mkdir()
    outside = write(tmp_path / "main_models" / "extra.spice", b".param extra=1\n")
    deck = deck_of(main) + f'.include "{outside}"\n'
    files = files_of(main) + [(str(outside), cache.file_sha(outside))]
    key_deck, key_files = testbench.key_input(deck, files, main)
    assert f'.include "{outside}"' in key_deck
    assert (str(outside), cache.file_sha(outside)) in key_files
    assert all(str(main) not in path for path, _ in key_files if path != str(outside))


def test_bench_key_goes_through_run_key(checkouts, monkeypatch):
    keys = []
    for root in checkouts:
        deck = deck_of(root)
        session = SimpleNamespace(deck=deck, version=VERSION)
        monkeypatch.setattr(testbench.spice.Session, "get", lambda: session)
        made = testbench.Bench(deck, files_of(root), CORNER.vdd, LOAD_PF, root=root)
        keys.append(made.key(ALTERS, ANALYSIS, MEASURE))
        assert keys[-1] == run_key(root, deck, files_of(root))
    assert keys[0] == keys[1]
    assert testbench.Bench.__dataclass_fields__["root"].default == testbench.ROOT
