# ----------------------------------------------------------------------------
# test_layout_repeat.py  the drawn layout repeats under any hash seed
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/core.py"


def build(work, seed):
    python = os.environ.get("PYTHON_EXE", "python3")
    env = {**os.environ, "PYTHONHASHSEED": str(seed)}
    done = subprocess.run([python, str(SCRIPT)], cwd=work, env=env, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    found = {path.name: path.read_bytes() for path in sorted((work / "build/gds").glob("*.gds"))}
    if not found:
        pytest.fail("the layout script wrote no GDS")
    return found


def test_two_hash_seeds_give_equal_bytes(tmp_path):
    first = tmp_path / "seed7"
    second = tmp_path / "seed99"
    first.mkdir()
    second.mkdir()
    a = build(first, 7)
    b = build(second, 99)
    assert sorted(a) == sorted(b)
    differ = [name for name in a if a[name] != b[name]]
    assert not differ, f"GDS bytes differ between hash seeds: {differ}"


def test_a_rebuild_gives_equal_bytes(tmp_path):
    # no time stamp in the file, so one seed twice gives the same bytes
    first = tmp_path / "once"
    second = tmp_path / "twice"
    first.mkdir()
    second.mkdir()
    assert build(first, 7) == build(second, 7)
