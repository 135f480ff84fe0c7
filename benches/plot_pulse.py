#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_pulse.py  load current and SNK of one pulse run
# ----------------------------------------------------------------------------
"""Plot pulse_plot.dat of a pulse bench run: load current, SNK and controls."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="a run folder of the pulse bench, or a folder above it")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    found = sorted(Path(arguments.runs).rglob("pulse_plot.dat"))
    if not found:
        print(f"plot_pulse.py: error: no pulse_plot.dat under {arguments.runs}", file=sys.stderr)
        return 1
    data = found[-1]
    time, (load, snk, dummy, discharge) = measure.wrdata_signals(data, 4)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=110)
    top.plot(time * 1e6, load * 1e3, color="tab:blue", linewidth=1)
    top.set_ylabel("load current (mA)\nELA to ELB")
    top.axhline(0, color="grey", linewidth=0.5)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e6, snk, color="tab:red", linewidth=1, label="SNK")
    bottom.plot(time * 1e6, dummy, color="tab:green", linewidth=0.8, label="DUMMY (1.8 V logic)")
    bottom.plot(time * 1e6, discharge, color="tab:grey", linewidth=0.8, label="DIS (1.8 V logic)")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title(f"Torvel full-scale pulse into 1 kOhm ({data.parent.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png} from {data}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
