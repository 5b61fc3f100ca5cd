import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kit_files import parsed_corner
from vicorner import characterise, cli, libread, liberty, pending
from vicorner import results as results_module

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtp_1"]


# errors reach the user as one line

def vicorner(*args, **env):
    return subprocess.run([sys.executable, "-m", "vicorner", *args], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **env}, timeout=120)


def test_an_error_is_one_line_and_exits_non_zero():
    done = vicorner("kit", PDK_ROOT="/nonexistent")
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == ["vicorner: error: no kit at /nonexistent/sky130A"]


def test_debug_shows_the_traceback():
    done = vicorner("kit", "--debug", PDK_ROOT="/nonexistent")
    assert done.returncode == 1
    assert "Traceback" in done.stderr
    assert done.stderr.strip().splitlines()[-1] == "vicorner: error: no kit at /nonexistent/sky130A"


# a run with failed items

def canned(failures):
    def characterise_stub(corner, names, view, jobs, progress=None, contours="none", override=None):
        stats = {"transients": 0, "hits": 0, "wall_seconds": 0.0}
        data = {"stats": stats, "failures": failures, "contours": {}}
        return data, ROOT / "build" / "results" / "stub.json"
    return characterise_stub


@pytest.mark.parametrize("rows, code", [
    ([], 1),
    ([("miss:sky130_fd_sc_hd__dlxtp_1/D-GATE", "bisection not bracketed at 1.5 ns")], 0),
    ([("miss:sky130_fd_sc_hd__dfxtp_4/D-CLK", "another arc")], 1),
])
def test_characterise_fails_on_an_unlisted_failure(monkeypatch, capsys, rows, code):
    failure = {"item": "sky130_fd_sc_hd__dlxtp_1/D-GATE/setup/1/1.5", "reason": "bisection not bracketed"}
    monkeypatch.setattr(characterise, "characterise", canned([failure]))
    monkeypatch.setattr(pending, "read", lambda: rows)
    assert cli.main(["characterise", "dlxtp_1", "--jobs", "1"]) == code
    assert failure["item"] in capsys.readouterr().out


def test_characterise_passes_with_no_failure(monkeypatch):
    monkeypatch.setattr(characterise, "characterise", canned([]))
    monkeypatch.setattr(pending, "read", lambda: [])
    assert cli.main(["characterise", "dlxtp_1", "--jobs", "1"]) == 0


# a library that lacks a cell of the run

@pytest.fixture
def empty_run(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", root / "cells")
    results = results_module.results_path("tt_025C_1v80", "extracted", root)
    results.parent.mkdir(parents=True)
    results.write_text(json.dumps({"cells": CELLS, "view": "extracted", "grid_source": "test", "tables": {}}))
    previous = libread.output_path("tt_025C_1v80", root)
    previous.parent.mkdir(parents=True)
    previous.write_text("/* the previous library */\n")
    return root, previous


def test_liberty_refuses_a_library_without_a_cell_of_the_run(empty_run):
    root, previous = empty_run
    with pytest.raises(liberty.LibertyError, match="previous file is kept") as raised:
        liberty.write_corner(parsed_corner(), root=root, pending_rows=[])
    assert "sky130_fd_sc_hd__dfxtp_4 (no results)" in str(raised.value)
    assert previous.read_text() == "/* the previous library */\n"


def test_liberty_refuses_while_one_cell_is_unlisted(empty_run):
    root, previous = empty_run
    rows = [("vicorner:liberty:sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/present", "no results")]
    with pytest.raises(liberty.LibertyError, match="dfxtp_4") as raised:
        liberty.write_corner(parsed_corner(), root=root, pending_rows=rows)
    assert "dlxtp_1" not in str(raised.value)
    assert previous.read_text() == "/* the previous library */\n"


def test_liberty_writes_when_every_cell_left_out_is_listed(empty_run):
    root, previous = empty_run
    rows = [(f"vicorner:liberty:{cell}/tt_025C_1v80/present", "no results") for cell in CELLS]
    path, written, left_out = liberty.write_corner(parsed_corner(), root=root, pending_rows=rows)
    assert written == []
    assert path == previous
    assert "library" in path.read_text()
    assert [row[0] for _, _, row in left_out] == [key for key, _ in rows]


def test_liberty_without_results_names_the_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no results at .*tt_025C_1v80.extracted.json"):
        liberty.write_corner(parsed_corner(), root=tmp_path, pending_rows=[])


def test_jobs_default_to_the_cores_the_process_may_use():
    script = ("import os; os.sched_setaffinity(0, {min(os.sched_getaffinity(0))}); "
              "from vicorner import cli; print(cli.usable_cores())")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.stdout.split() == ["1"]
