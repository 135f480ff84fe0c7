# ----------------------------------------------------------------------------
# test_latch_check.py  the DC benches' level-shifter check
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def run(deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def faults(log):
    found = re.findall(r"(?m)^latch_faults = (\S+)", log)
    assert found, "the check printed no count"
    return float(found[-1])


def test_agreeing_latches_pass():
    log = run("latch_all_agree.sp")
    assert faults(log) == 0
    assert "Error" not in log


def test_one_wrong_latch_voids_the_run():
    log = run("latch_d5_wrong.sp")
    assert faults(log) == 1
    assert re.search(r"(?m)^Error: latch d5 disagrees with its input", log)


def test_unreadable_latches_void_the_run():
    log = run("latch_unreadable.sp")
    assert faults(log) == 13
    assert re.search(r"(?m)^Error: latch dis cannot be read", log)


def test_a_sweep_that_agrees_at_every_point_passes():
    log = run("latch_sweep_agree.sp")
    assert faults(log) == 0
    assert "Error" not in log


def test_a_sweep_with_one_wrong_latch_voids_the_run():
    log = run("latch_sweep_d5_wrong.sp")
    assert faults(log) == 1
    assert re.search(r"(?m)^Error: latch d5 disagrees with its input", log)
