# ----------------------------------------------------------------------------
# test_flow_figures.py  figures of a flow run from known logs
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/flow_run"
ROUTE_LOG = "logs/sky130hd/stim_seq/base/5_2_route.log"
DRC_REPORT = "reports/sky130hd/stim_seq/base/5_route_drc.rpt"


def run(folder):
    done = subprocess.run([sys.executable, ROOT / "flow/figures.py", folder], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures


def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_worst_of_both_corners(tmp_path):
    status, figures = run(copy(tmp_path))
    assert status == 0
    assert figures["setup_slack_ns"] == "2.500"
    assert figures["hold_slack_ns"] == "-0.120"
    assert figures["route_violations"] == "2"


def test_worst_with_corners_swapped(tmp_path):
    folder = copy(tmp_path)
    slow = (folder / "sta_slow.log").read_text()
    (folder / "sta_slow.log").write_text((folder / "sta_fast.log").read_text())
    (folder / "sta_fast.log").write_text(slow)
    status, figures = run(folder)
    assert status == 0
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == ("2.500", "-0.120")
    assert (figures["slow_setup_slack_ns"], figures["fast_hold_slack_ns"]) == ("7.000", "0.800")


def test_missing_corner_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "sta_fast.log").unlink()
    assert run(folder)[0] != 0


def test_garbled_slack_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "sta_slow.log"
    path.write_text(path.read_text().replace("corner_hold_slack_ns = 0.800", "corner_hold_slack_ns = INF"))
    assert run(folder)[0] != 0


def test_missing_drc_report_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / DRC_REPORT).unlink()
    assert run(folder)[0] != 0


def test_report_and_log_disagree_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / ROUTE_LOG
    path.write_text(path.read_text() + "[INFO DRT-0199]   Number of violations = 0.\n")
    assert run(folder)[0] != 0


def test_clean_route_counts_zero(tmp_path):
    folder = copy(tmp_path)
    (folder / DRC_REPORT).write_text("")
    path = folder / ROUTE_LOG
    path.write_text(path.read_text() + "[INFO DRT-0199]   Number of violations = 0.\n")
    status, figures = run(folder)
    assert status == 0
    assert figures["route_violations"] == "0"
