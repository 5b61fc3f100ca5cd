import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent


def test_the_small_case_of_the_nearest_first_fault_converges_inside_its_budget():
    # the fault's own command, run on the project and its cache, so that signoff's clean copy of the fault
    # finds every run of it there
    config = tomllib.loads((ROOT / "signoff" / "vicorner.toml").read_text())
    command = next(entry for entry in config["fault"] if entry["name"] == "nearest_first")["command"].split()
    assert command[:3] == ["python", "-m", "vicorner"]
    done = subprocess.run([sys.executable, *command[1:]], cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    out = done.stdout
    assert "hsmc: CONVERGED" in out and "budget exhausted" not in out
    counts = re.search(r"simulated (\d+) points: (\d+) start, (\d+) audit, (\d+) in predicted order \(budget 60\), "
                       r"0 without a value", out)
    assert counts and int(counts[4]) <= 60 and int(counts[2]) == 20 and int(counts[3]) == 10
    assert re.search(r"3rd worst setup of 2,000: \d+\.\d\d ps at point \d+, 95% exact binomial interval \d+\.\d\d to "
                     r"\d+\.\d\d ps \(ranks 7 and 1\)", out)
