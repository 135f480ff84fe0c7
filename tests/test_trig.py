# ----------------------------------------------------------------------------
# test_trig.py  trigger cases of the sequencer in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_trigger_cases(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "trig_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, ROOT / "rtl/stim_seq.sv", ROOT / "tests/rtl/trig_tb.sv"],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    failures = re.findall(r"(?m)^failures = (\d+)$", log)
    checks = re.findall(r"(?m)^checks = (\d+)$", log)
    assert failures and checks, f"the bench printed no totals:\n{log}"
    assert int(checks[0]) == 5
    assert int(failures[0]) == 0, log
