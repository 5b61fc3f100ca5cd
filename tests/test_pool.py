import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from vicorner import workers

ROOT = Path(__file__).resolve().parent.parent


# stand-ins for the ngspice worker, imported by each spawned process

def start(number):
    pass


def double(item):
    if item == "die":
        os.kill(os.getpid(), signal.SIGKILL)
    if item == "fatal":
        raise workers.Fatal("deck did not load: build/netlists/extracted/broken.spice")
    if item == "bug":
        return {}["missing"]
    return item * 2


def test_outcomes_come_back_in_item_order():
    seen = []
    outcomes = workers.run(list(range(12)), start, double, jobs=3, on_outcome=seen.append)
    assert outcomes == [2 * n for n in range(12)]
    assert sorted(seen) == outcomes


def test_more_workers_than_items():
    assert workers.run([5], start, double, jobs=4) == [10]


def test_a_killed_worker_names_its_item():
    kept = []
    items = [1, 2, "die", 3]
    with pytest.raises(workers.WorkerLost, match="'die'|die"):
        workers.run(items, start, double, jobs=1, on_outcome=kept.append, name=repr)
    # the items finished before it are kept by the caller
    assert kept == [2, 4]


def test_a_fatal_error_stops_the_run_with_its_cause():
    with pytest.raises(workers.RunAborted, match="broken.spice"):
        workers.run([1, "fatal", 2, 3, 4], start, double, jobs=2)


def test_an_unexpected_error_stops_the_run():
    with pytest.raises(workers.RunAborted, match="KeyError"):
        workers.run(["bug", 1], start, double, jobs=1)


# one group a worker

def tagged(item):
    return item, os.getpid()


@pytest.mark.parametrize("jobs", [1, 2, 3, 5])
def test_a_worker_serves_one_group_for_its_life(jobs):
    items = [f"{deck}{number}" for deck in "abc" for number in range(4)] + ["a9", "c9"]
    outcomes = workers.run(items, start, tagged, jobs=jobs, group=lambda item: item[0])
    assert [item for item, _ in outcomes] == items
    groups = {}
    for item, pid in outcomes:
        groups.setdefault(pid, set()).add(item[0])
    assert all(len(found) == 1 for found in groups.values())
    # no group is served by more processes than there are workers
    served = {}
    for pid, found in groups.items():
        served.setdefault(found.pop(), set()).add(pid)
    assert all(len(pids) <= jobs for pids in served.values())


def test_one_worker_takes_the_groups_in_turn():
    outcomes = workers.run(["a1", "b1", "a2", "b2"], start, tagged, jobs=1, group=lambda item: item[0])
    pids = [pid for _, pid in outcomes]
    assert pids[0] == pids[2] != pids[1] == pids[3]


# a pool kept from one run to the next

def test_a_pool_hands_a_later_run_to_the_workers_of_its_group():
    with workers.Pool(start, tagged, jobs=2, group=lambda item: item[0]) as pool:
        first = pool.run(["a1", "a2", "a3", "a4"])
        second = pool.run(["a5", "a6", "a7"])
    assert [item for item, _ in second] == ["a5", "a6", "a7"]
    assert {pid for _, pid in second} <= {pid for _, pid in first}


def test_a_pool_ends_an_idle_worker_of_another_group_when_it_needs_the_place():
    with workers.Pool(start, tagged, jobs=1, group=lambda item: item[0]) as pool:
        (_, first), = pool.run(["a1"])
        (_, second), = pool.run(["b1"])
        (_, third), = pool.run(["b2"])
        assert len(pool.workers) == 1
    assert first != second == third


def test_a_pool_starts_afresh_after_a_failure():
    with workers.Pool(start, double, jobs=2) as pool:
        assert pool.run([1, 2]) == [2, 4]
        with pytest.raises(workers.RunAborted, match="broken.spice"):
            pool.run([1, "fatal"])
        assert pool.workers == [] and pool.idle == []
        assert pool.run([3]) == [6]


# a parent killed while its workers run

def record_pid(number):
    Path(os.environ["POOL_PIDS"], str(os.getpid())).touch()


def spin(item):
    while True:
        time.sleep(0.05)


PARENT = """
import sys
sys.path[:0] = [{tests!r}, {root!r}]
import test_pool
from vicorner import workers
workers.run([1, 2], test_pool.record_pid, test_pool.spin, jobs=2)
"""


def test_workers_end_quietly_with_their_parent(tmp_path):
    folder = tmp_path / "pids"
    folder.mkdir()
    parent = subprocess.Popen([sys.executable, "-c", PARENT.format(tests=str(ROOT / "tests"), root=str(ROOT))],
                              env={**os.environ, "POOL_PIDS": str(folder)}, stderr=subprocess.PIPE, text=True)
    for _ in range(200):
        if len(list(folder.iterdir())) == 2:
            break
        time.sleep(0.05)
    pids = [int(path.name) for path in folder.iterdir()]
    assert len(pids) == 2
    parent.kill()
    parent.wait()
    for _ in range(100):
        if not any(Path(f"/proc/{pid}").exists() and "zombie" not in state(pid) for pid in pids):
            break
        time.sleep(0.05)
    assert [pid for pid in pids if Path(f"/proc/{pid}").exists() and "zombie" not in state(pid)] == []
    assert "Error" not in parent.stderr.read()


def state(pid):
    try:
        return Path(f"/proc/{pid}/status").read_text().split("State:")[1].splitlines()[0].lower()
    except (OSError, IndexError):
        return "gone"
