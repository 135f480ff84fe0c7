#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extract.py  parameters of the real-number model from block runs
# ----------------------------------------------------------------------------
"""Parameters of stim_core_rn from the runs of model/dac_block.sp and
model/bridge_block.sp, and the model's parameter file.

A missing, short or garbled input raises measure.MeasureError.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasureError, crossings, integral, wrdata_signals  # noqa: E402

IREF = 29.8e-6                   # A, drawn from the pin by every bench
SETTLE = 0.3e-6                  # s, window of a settled value
LN9 = math.log(9.0)

# Order of the model's parameter file
NAMES = [
    "dac_zero", "dac_weight0", "dac_weight1", "dac_weight2", "dac_weight3", "dac_weight4",
    "dac_weight5", "dac_on_delay", "dac_on_tau", "dac_off_delay", "dac_off_tau",
    "sink_ratio", "sink_slope", "sink_vref", "sink_compliance",
    "top_resistance", "bottom_resistance", "dummy_resistance", "discharge_resistance",
    "first_on_delay", "first_on_tau", "first_off_delay", "first_off_tau",
    "second_on_delay", "second_on_tau", "second_off_delay", "second_off_tau",
    "overhead_idle", "overhead_dac", "gain_cathodic", "gain_anodic",
]

# Times of the DAC block run (model/dac_block.sp), s
DAC_OFF_READ = 9.5e-6
DAC_ON_EDGE = 10.0005e-6
DAC_FULL_READ = 29.5e-6
DAC_LOW_READ = 39.5e-6           # SNK 0.5 V lower
DAC_LOW_STEP = 0.5
DAC_RAMP = (45e-6, 84.9e-6)
DAC_BIT_READ = [97.5e-6 + 8e-6 * bit for bit in range(6)]
DAC_ZERO_READ = 145.5e-6
DAC_OFF_EDGE = 156.0005e-6
DAC_END = 166e-6

# Times of the bridge block run (model/bridge_block.sp), s: ARM, FIRST, GAP,
# SECOND and TAIL, edges at the middle of the 1 ns control edges
BRIDGE_EDGES = [0.5005e-6, 1.5005e-6, 2.5005e-6, 3.5005e-6]
BRIDGE_END = 4.5e-6


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settled(time, signal, stop, span=SETTLE):
    """Mean of signal over the span that ends at stop."""
    inside = (time > stop - span) & (time <= stop)
    if np.count_nonzero(inside) < 1:
        raise MeasureError(f"no samples in the {span:.3g} s before {stop:.4g} s")
    return float(np.mean(signal[inside]))


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    return float(np.interp(moment, time, signal))


def edge_fit(time, signal, edge, stop, span=SETTLE):
    """Delay and time constant of a step response that starts at edge.

    The time constant comes from the 10% and 90% points, and the delay is
    what is left of the charge missing against an ideal step at edge, so the
    first-order model moves the same charge as the waveform.
    """
    before = settled(time, signal, edge, span)
    after = settled(time, signal, stop, span)
    step = after - before
    if not abs(step) > 1e-6 * max(abs(before), abs(after)):
        raise MeasureError(f"no step at {edge:.4g} s: {before:.4g} before and {after:.4g} after")
    response = (signal - before) / step

    # crossings from the last sample at or before the edge
    first = max(int(np.searchsorted(time, edge, side="right")) - 1, 0)
    lower = crossings(time[first:], response[first:], 0.1, True)
    lower = lower[lower <= stop]
    if lower.size == 0:
        raise MeasureError(f"the step at {edge:.4g} s never reaches 10%")
    upper = crossings(time[first:], response[first:], 0.9, True)
    upper = upper[(upper >= lower[0]) & (upper <= stop)]
    if upper.size == 0:
        raise MeasureError(f"the step at {edge:.4g} s never reaches 90%")
    tau = float(upper[0] - lower[0]) / LN9
    missing = (stop - edge) - integral(time, response, edge, stop)
    delay = missing - tau
    if delay < 0:
        delay, tau = 0.0, max(missing, 0.0)
    return delay, tau


def compliance_voltage(voltage, current, reference, drop=0.01):
    """Highest voltage of a falling sweep at which current is drop below reference."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or np.any(np.diff(voltage) > 1e-9):
        raise MeasureError("the compliance sweep is not a falling voltage")
    if not reference > 0:
        raise MeasureError(f"reference current {reference:.4g} A is not positive")
    limit = (1.0 - drop) * reference
    below = np.nonzero(current < limit)[0]
    if below.size == 0:
        raise MeasureError(f"the current never falls {drop:.0%} below {reference:.4g} A in the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("the current is below its limit at the start of the sweep")
    v0, v1, i0, i1 = voltage[k - 1], voltage[k], current[k - 1], current[k]
    return float(v0 + (limit - i0) * (v1 - v0) / (i1 - i0))


def crossing_time(time, signal, level, rising, after):
    found = crossings(time, signal, level, rising)
    found = found[found >= after]
    if found.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g} s")
    return float(found[0])


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def dac_parameters(path, iref=IREF):
    """DAC, sink, supply and discharge parameters from a DAC block run."""
    time, (dac, sink, supply, discharge, snk, _enable) = wrdata_signals(path, 6)
    if time[-1] < DAC_END * 0.999:
        raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, before {DAC_END:.4g} s")

    zero = value_at(time, dac, DAC_ZERO_READ)
    bits = [value_at(time, dac, moment) - zero for moment in DAC_BIT_READ]
    full = value_at(time, dac, DAC_FULL_READ)
    sink_full = value_at(time, sink, DAC_FULL_READ)
    sink_low = value_at(time, sink, DAC_LOW_READ)
    if not full > 0 or not sink_full > 0:
        raise MeasureError(f"{path}: no full-scale current ({full:.4g} A, {sink_full:.4g} A)")

    ramp = (time >= DAC_RAMP[0]) & (time <= DAC_RAMP[1])
    idle = value_at(time, supply, DAC_OFF_READ)
    on_delay, on_tau = edge_fit(time, sink, DAC_ON_EDGE, DAC_FULL_READ)
    off_delay, off_tau = edge_fit(time, sink, DAC_OFF_EDGE, DAC_END)
    resistance = 0.1 / settled(time, discharge, DAC_END, DAC_END)

    parameters = {"dac_zero": zero / iref}
    parameters.update({f"dac_weight{bit}": value / iref for bit, value in enumerate(bits)})
    parameters.update({
        "dac_on_delay": on_delay,
        "dac_on_tau": on_tau,
        "dac_off_delay": off_delay,
        "dac_off_tau": off_tau,
        "sink_ratio": sink_full / full,
        "sink_slope": (sink_full - sink_low) / (DAC_LOW_STEP * sink_full),
        "sink_vref": value_at(time, snk, DAC_FULL_READ),
        "sink_compliance": compliance_voltage(snk[ramp], sink[ramp], value_at(time, sink, DAC_RAMP[0])),
        "discharge_resistance": resistance,
        "overhead_idle": idle / iref,
        "overhead_dac": (value_at(time, supply, DAC_FULL_READ) - idle) / iref,
    })
    return parameters


def bridge_parameters(path, vddl):
    """Handovers, switch resistances and control delays from a bridge block run."""
    time, (load, ela, elb, snk, control, shifted, vddh) = wrdata_signals(path, 7)
    if time[-1] < BRIDGE_END * 0.999:
        raise MeasureError(f"{path}: the run ends at {time[-1]:.4g} s, before {BRIDGE_END:.4g} s")
    first_on, first_off, second_on, second_off = BRIDGE_EDGES
    stops = BRIDGE_EDGES[1:] + [BRIDGE_END]

    cathodic = settled(time, load, stops[0])
    anodic = settled(time, load, stops[2])
    if not (cathodic < 0 < anodic):
        raise MeasureError(f"{path}: phase currents {cathodic:.4g} A and {anodic:.4g} A have the wrong signs")
    current = 0.5 * (anodic - cathodic)
    top = settled(time, vddh - elb, stops[0]) / -cathodic + settled(time, vddh - ela, stops[2]) / anodic
    bottom = settled(time, ela - snk, stops[0]) / -cathodic + settled(time, elb - snk, stops[2]) / anodic

    parameters = {
        "top_resistance": 0.5 * top,
        "bottom_resistance": 0.5 * bottom,
        "dummy_resistance": settled(time, vddh - snk, stops[1]) / current,
        "gain_cathodic": 1.0,
        "gain_anodic": anodic / -cathodic,
    }
    for name, edge, stop in zip(["first_on", "first_off", "second_on", "second_off"], BRIDGE_EDGES, stops):
        delay, tau = edge_fit(time, load, edge, stop)
        parameters[f"{name}_delay"] = delay
        parameters[f"{name}_tau"] = tau

    # Buffer and level shifter of BOT_A, which the DAC's enable passes too
    half = 0.5 * float(np.median(vddh))
    rise = crossing_time(time, shifted, half, True, first_on) - crossing_time(time, control, 0.5 * vddl, True, 0)
    fall = crossing_time(time, shifted, half, False, first_off) - crossing_time(time, control, 0.5 * vddl, False, 0)
    return parameters, rise, fall


def stage_parameters(dac_path, bridge_path, vddl):
    """Every parameter of the model, the control delays added to the DAC's."""
    parameters = dac_parameters(dac_path)
    bridge, rise, fall = bridge_parameters(bridge_path, vddl)
    parameters.update(bridge)
    parameters["dac_on_delay"] += rise
    parameters["dac_off_delay"] += fall
    return parameters


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, parameters, heading):
    missing = [name for name in NAMES if name not in parameters]
    if missing or len(parameters) != len(NAMES):
        raise MeasureError(f"parameters missing or unknown: {missing or sorted(set(parameters) - set(NAMES))}")
    for name in NAMES:
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"parameter {name} is not finite")
    lines = [f"# {line}" for line in heading.splitlines()]
    lines += [f"{name:22s} {parameters[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in parameters:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line.strip()[:60]}")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {words[1]}") from None
    if len(parameters) != len(NAMES):
        raise MeasureError(f"{path}: {len(parameters)} of the {len(NAMES)} parameters")
    return parameters
