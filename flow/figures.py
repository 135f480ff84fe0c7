# ----------------------------------------------------------------------------
# figures.py  slack and routing figures of a flow run
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
BASE = "sky130hd/stim_seq/base"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def slack(text, kind, source):
    found = re.findall(rf"(?m)^corner_{kind}_slack_ns = (\S+)$", text)
    if len(found) != 1:
        raise FlowError(f"{source} gives {len(found)} {kind} slacks, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{source} gives a {kind} slack of {found[0]!r}")
    return value


def route_violations(run):
    # The report lists one 'violation type' line an entry, and must agree with
    # the count that the router logged last.
    listed = len(re.findall(r"(?m)^\s*violation type:", read(run / "reports" / BASE / "5_route_drc.rpt")))
    logged = re.findall(r"Number of violations = (\d+)", read(run / "logs" / BASE / "5_2_route.log"))
    if not logged:
        raise FlowError("the router's log gives no count of violations")
    if int(logged[-1]) != listed:
        raise FlowError(f"the router logged {logged[-1]} violations and listed {listed}")
    return listed


def figures(run):
    worst = {}
    for corner in CORNERS:
        path = run / f"sta_{corner}.log"
        text = read(path)
        for kind in ("setup", "hold"):
            value = slack(text, kind, path)
            print(f"{corner}_{kind}_slack_ns = {value:.3f}")
            worst[kind] = min(worst.get(kind, value), value)
    return worst["setup"], worst["hold"], route_violations(run)


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(Path(argv[1]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
