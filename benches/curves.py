#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py  plots of the datasheet from bench runs
# ----------------------------------------------------------------------------
"""Plot one bench run of the Torvel stage as a curve of the datasheet."""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

WIDTH_IN = 7.0
DPI = 100
LOAD_ROW2 = 1800.0             # load of row (2), ohm
SUPPLIES = ("3.0", "3.3")      # VDDH of the load and zout benches, V


# ----------------------------------------------------------------------------
# Figures of the curves
# ----------------------------------------------------------------------------

def code_steps(currents):
    """DNL of each step in LSB (end-point LSB), one value per code 1 to 63."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (measure.CODES,):
        raise MeasureError(f"{currents.size} codes, expected {measure.CODES}")
    lsb = (currents[-1] - currents[0]) / (measure.CODES - 1)
    if not lsb > 0:
        raise MeasureError("full scale is not above code 0")
    return np.diff(currents) / lsb - 1.0


def stage_impedance(real, imaginary):
    """Magnitude (ohm) and phase (deg) of the stage's output impedance."""
    impedance = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if not impedance.real[0] > 0:
        raise MeasureError(f"output impedance has a real part of {impedance.real[0]:.3g} ohm at the first frequency")
    return np.abs(impedance), np.degrees(np.angle(impedance))


def loop_bode(real, imaginary):
    """Loop gain in dB and its phase in degrees, unwrapped from near 0."""
    gain = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if not np.all(np.abs(gain) > 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    return 20 * np.log10(np.abs(gain)), phase


def knee(load, current, reference_load=1000.0, drop=0.02):
    """Load (ohm) at which the current has fallen by drop below its value at
    reference_load, interpolated on the last falling crossing."""
    load = np.asarray(load, dtype=float)
    current = np.asarray(current, dtype=float)
    if load.size < 3 or np.any(np.diff(load) <= 0):
        raise MeasureError("the load sweep is too short or not rising")
    if not load[0] <= reference_load <= load[-1]:
        raise MeasureError(f"the load sweep does not reach {reference_load:g} ohm")
    threshold = (1 - drop) * np.interp(reference_load, load, current)
    above = current >= threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError("the current never falls below the threshold in the sweep")
    k = falls[-1]
    fraction = (current[k] - threshold) / (current[k] - current[k + 1])
    return float(load[k] + fraction * (load[k + 1] - load[k]))


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def find(run, name):
    """The one file of that name under a run folder."""
    found = sorted(Path(run).rglob(name))
    if not found:
        raise MeasureError(f"no {name} under {run}")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} files named {name} under {run}")
    return found[0]


def new_figure(rows, height):
    return plt.subplots(rows, 1, sharex=True, figsize=(WIDTH_IN, height), dpi=DPI, squeeze=False)


def finish(figure, axes, title, png):
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ----------------------------------------------------------------------------
# One plot a bench
# ----------------------------------------------------------------------------

def plot_codes(run, png, label):
    table = measure.read_columns(find(run, "codes.dat"), 2)
    codes, currents = table[:, 0], table[:, 1]
    if not np.array_equal(codes, np.arange(measure.CODES)):
        raise MeasureError("codes.dat: codes are not 0 to 63 in order")
    dnl = code_steps(currents)

    figure, axes = new_figure(2, 4.2)
    top, bottom = axes[:, 0]
    top.plot(codes, currents * 1e3, ".-", color="tab:blue", markersize=3, linewidth=0.8)
    top.set_ylabel("load current (mA)", fontsize=8)
    bottom.bar(codes[1:], dnl, width=0.7, color="tab:red")
    bottom.axhline(0, color="grey", linewidth=0.6)
    bottom.set_ylabel("DNL of the step\nto this code (LSB)", fontsize=8)
    bottom.set_xlabel(f"code; largest |DNL| {np.max(np.abs(dnl)):.4f} LSB without mismatch, "
                      "where row (6) allows 0.5 LSB", fontsize=8)
    finish(figure, [top, bottom], f"Current against code into 1 kOhm, cathodic, codes bench, {label}", png)


def plot_load(run, png, label):
    figure, axes = new_figure(2, 4.6)
    top, bottom = axes[:, 0]
    colours = {"3.0": "tab:red", "3.3": "tab:blue"}
    for supply in SUPPLIES:
        load, (current, snk) = measure.wrdata_signals(find(run, f"load_{supply}.dat"), 2)
        limit = knee(load, current)
        top.plot(load / 1e3, current * 1e3, ".-", color=colours[supply], markersize=3, linewidth=0.9,
                 label=f"VDDH {supply} V, 2% below at {limit / 1e3:.2f} kOhm")
        bottom.plot(load / 1e3, snk, ".-", color=colours[supply], markersize=3, linewidth=0.9,
                    label=f"VDDH {supply} V")
    for axis in (top, bottom):
        axis.axvline(1.0, color="grey", linewidth=0.6)
        axis.axvline(LOAD_ROW2 / 1e3, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("load current (mA)", fontsize=8)
    top.legend(fontsize=7, loc="lower left")
    bottom.set_ylabel("SNK (V)", fontsize=8)
    bottom.set_xlabel("load resistance (kOhm); lines at 1 kOhm and at 1.8 kOhm of row (2)", fontsize=8)
    bottom.legend(fontsize=7, loc="upper right")
    finish(figure, [top, bottom], f"Full-scale current against load, cathodic, load bench, {label}", png)


def plot_zout(run, png, label):
    figure, axes = new_figure(2, 4.4)
    top, bottom = axes[:, 0]
    colours = {"3.0": "tab:red", "3.3": "tab:blue"}
    for supply in SUPPLIES:
        frequency, (real, imaginary) = measure.wrdata_signals(find(run, f"zout_{supply}.dat"), 2)
        magnitude, phase = stage_impedance(real, imaginary)
        top.loglog(frequency, magnitude / 1e6, color=colours[supply], linewidth=1,
                   label=f"VDDH {supply} V, {magnitude[0] / 1e6:.0f} MOhm at {frequency[0]:g} Hz")
        bottom.semilogx(frequency, phase, color=colours[supply], linewidth=1)
    top.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    top.text(frequency[0], 13, "limit of row (3), read at 10 Hz", fontsize=7, color="grey")
    top.set_ylabel("|Zout| (MOhm)", fontsize=8)
    top.legend(fontsize=7, loc="lower left")
    bottom.set_ylabel("phase (deg)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    finish(figure, [top, bottom], f"Output impedance at full scale, SNK at its row (2) voltage, zout bench, {label}",
           png)


def plot_loop(run, png, label):
    figure, axes = new_figure(2, 4.6)
    top, bottom = axes[:, 0]
    colours = {1: "tab:red", 8: "tab:green", 63: "tab:blue"}
    for code, colour in colours.items():
        frequency, (real, imaginary) = measure.wrdata_signals(find(run, f"loop_code{code}.dat"), 2)
        ugf, margin = measure.phase_margin(frequency, real + 1j * imaginary)
        gain_db, phase = loop_bode(real, imaginary)
        top.semilogx(frequency, gain_db, color=colour, linewidth=1,
                     label=f"code {code}: unity gain at {ugf / 1e6:.2f} MHz, margin {margin:.1f} deg")
        bottom.semilogx(frequency, phase, color=colour, linewidth=1)
    top.axhline(0, color="grey", linewidth=0.6)
    bottom.axhline(-180, color="grey", linewidth=0.6)
    top.set_ylabel("loop gain (dB)", fontsize=8)
    top.legend(fontsize=7, loc="lower left")
    bottom.set_ylabel("phase (deg)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    finish(figure, [top, bottom], f"Loop gain of the regulated cascode, into 1 kOhm, loop bench, {label}", png)


def plot_psrr(run, png, label):
    table = measure.read_columns(find(run, "psrr.dat"), 2)
    frequency, load_ua = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(load_ua > 0):
        raise MeasureError("psrr.dat: frequencies not rising or a current that is not positive")
    figure, axes = new_figure(1, 3.2)
    axis = axes[0, 0]
    axis.loglog(frequency, load_ua, color="tab:blue", linewidth=1)
    axis.set_ylabel("load current per volt\nof VDDH ripple (uA/V)", fontsize=8)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    finish(figure, [axis], f"Supply rejection at full scale into 1 kOhm, psrr bench, {label}", png)


def plot_supply(run, png, label):
    time, (load, safe, vddh, vddl) = measure.wrdata_signals(find(run, "supply.dat"), 4)
    figure, axes = new_figure(2, 4.4)
    top, bottom = axes[:, 0]
    micro = time * 1e6
    top.plot(micro, vddh, color="tab:blue", linewidth=1, label="VDDH")
    top.plot(micro, vddl, color="tab:green", linewidth=1, label="VDDL")
    top.plot(micro, safe, color="tab:red", linewidth=0.8, label="SAFE")
    top.set_ylabel("voltage (V)", fontsize=8)
    top.legend(fontsize=7, loc="center right", ncol=3)
    bottom.plot(micro, -load * 1e3, color="tab:blue", linewidth=1)
    bottom.set_ylabel("cathodic load\ncurrent (mA)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    finish(figure, [top, bottom], f"Power-up, VDDL lost in a phase, slow VDDL ramps, supply bench, {label}", png)


PLOTS = {
    "codes": plot_codes,
    "load": plot_load,
    "zout": plot_zout,
    "loop": plot_loop,
    "psrr": plot_psrr,
    "supply": plot_supply,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(PLOTS))
    parser.add_argument("folder", help="out folder of signoff sim for that bench")
    parser.add_argument("png")
    parser.add_argument("--run", dest="label", default="tt", help="corner and commit of the run, for the title")
    arguments = parser.parse_args(argv)
    try:
        PLOTS[arguments.bench](arguments.folder, arguments.png, arguments.label)
    except MeasureError as error:
        print(f"curves.py: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
