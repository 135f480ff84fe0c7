# ----------------------------------------------------------------------------
# test_seq_reset.py  the reset test catches an output left unknown
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tests/rtl/icarus_run.sh"
BENCH = ROOT / "tests/rtl/seq_reset_tb.sv"


def run(top, totals, sources, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    return subprocess.run(["bash", RUN, top, totals, *sources], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SIGNOFF_DIR": str(work)})


def patched_copy(tmp_path, case):
    """A copy of the sequencer with one of the cases applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl/stim_seq.sv", copy)
    subprocess.run(["patch", "-s", "-p1", "-d", tmp_path, "-i", ROOT / "tests/cases" / case],
                   check=True, capture_output=True, text=True)
    return copy / "stim_seq.sv"


def test_output_left_out_of_reset_is_counted(tmp_path):
    source = patched_copy(tmp_path, "busy_unreset.patch")
    line = "busy   <= 1'b0;"
    assert source.read_text().count(line) == (ROOT / "rtl/stim_seq.sv").read_text().count(line) - 1
    done = run("seq_reset_tb", "unknown_outputs", [source, BENCH], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    # busy of each sequencer, the one reset by rst_n and the one by safe
    assert re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout) == ["2"], done.stdout
    assert re.search(r"(?m)^unknown busy .* reset by rst_n,", done.stdout), done.stdout
    assert re.search(r"(?m)^unknown busy .* reset by safe,", done.stdout), done.stdout


def test_safe_left_out_of_reset_is_counted(tmp_path):
    source = patched_copy(tmp_path, "safe_unreset.patch")
    assert "rst_n & ~safe" not in source.read_text()
    done = run("seq_reset_tb", "unknown_outputs", [source, BENCH], tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout) == ["14"], done.stdout
    assert not re.search(r"(?m)^unknown .* reset by rst_n,", done.stdout), done.stdout


def test_missing_source_fails(tmp_path):
    done = run("seq_reset_tb", "unknown_outputs", [tmp_path / "absent.sv", BENCH], tmp_path)
    assert done.returncode != 0


def test_missing_total_fails(tmp_path):
    done = run("trig_tb", "unknown_outputs", [ROOT / "rtl/stim_seq.sv", ROOT / "tests/rtl/trig_tb.sv"], tmp_path)
    assert re.search(r"(?m)^failures = 0$", done.stdout), done.stdout
    assert done.returncode != 0
