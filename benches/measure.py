#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  figures that one .meas line cannot give
# ----------------------------------------------------------------------------
"""Linearity, settling, charge and loop-gain figures of the Torvel benches.

Each command reads what a deck wrote with wrdata and prints "name = value"
lines. A missing, short or garbled file raises MeasureError, so the command
exits non-zero and the run fails.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

LSB_LOAD = 1.17e-3 / 63          # 1 LSB at the load, A
CODES = 64
TAIL_CYCLES = 2
EDGE_SPAN = 1e-6                 # window of the phase-edge figures, s


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """Rows of a wrdata file, as an array with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table


def wrdata_signals(path, count):
    """wrdata writes (x, y) pairs side by side; keep the common x and each y."""
    table = read_columns(path, 2 * count)
    x = table[:, 0]
    for k in range(1, count):
        if not np.allclose(table[:, 2 * k], x, rtol=0, atol=1e-15 + 1e-9 * np.max(np.abs(x))):
            raise MeasureError(f"{path}: the columns do not share one sweep")
    return x, [table[:, 2 * k + 1] for k in range(count)]


# ----------------------------------------------------------------------------
# DAC linearity
# ----------------------------------------------------------------------------

def linearity(currents, nominal=LSB_LOAD):
    """Largest |DNL| and |INL| in LSB, end-point fit, codes 0 to 63 in order.

    A sweep whose full scale is not above code 0 has no end-point LSB, so it
    is judged against the nominal one and fails by a wide margin.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"{currents.size} codes, expected {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        lsb = nominal
    steps = np.diff(currents) / lsb
    dnl = steps - 1.0
    line = currents[0] + lsb * np.arange(CODES)
    inl = (currents - line) / lsb
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def codes_command(arguments):
    table = read_columns(arguments.data, 2)
    codes = table[:, 0]
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"{arguments.data}: codes are not 0 to 63 in order")
    dnl, inl = linearity(table[:, 1])
    print(f"dnl_lsb = {dnl:.6g}")
    print(f"inl_lsb = {inl:.6g}")


# ----------------------------------------------------------------------------
# Pulse: phase edges, charge, settling, supply overhead
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, y0, y1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def clock_edge_before(clock_edges, moment):
    earlier = clock_edges[clock_edges <= moment]
    if earlier.size == 0:
        raise MeasureError(f"no clock edge before the control edge at {moment:.4g} s")
    return float(earlier[-1])


def integral(time, current, start, stop):
    """Charge between start and stop, trapezoids on the simulator's own steps."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t) if hasattr(np, "trapezoid") else np.trapz(i, t))


def settle_time(time, current, edge, final, limit, tolerance=LSB_LOAD):
    """Time from edge until current stays within tolerance of final, up to limit."""
    inside = (time >= edge) & (time <= limit)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples after the edge at {edge:.4g} s")
    t, error = time[inside], np.abs(current[inside] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return float(limit - edge)
    # Interpolate the last exit from the band.
    e0, e1 = error[last], error[last + 1]
    return float(t[last] + (e0 - tolerance) * (t[last + 1] - t[last]) / (e0 - e1) - edge)


def edge_figures(time, current, start, final, span=EDGE_SPAN):
    """Peak |current| in mA and charge beyond |final| in pC over span after start.

    The charge is the integral of |i| - |final|, so overshoot counts positive
    and a slow rise negative.
    """
    if not (time[0] <= start and start + span <= time[-1]):
        raise MeasureError(f"no samples over {span:.3g} s after the phase edge at {start:.4g} s")
    inside = (time >= start) & (time <= start + span)
    peak = max(float(np.max(np.abs(current[inside]))),
               abs(float(np.interp(start, time, current))), abs(float(np.interp(start + span, time, current))))
    excess = integral(time, np.abs(current), start, start + span) - abs(final) * span
    return peak * 1e3, excess * 1e12


def pulse_figures(time, load, supply, clock, first, second, level, tail=10e-6):
    """Figures of one biphasic pulse.

    load is the current from ELA to ELB, negative in the cathodic phase.
    first and second are the switch controls of the first (cathodic) and
    second (anodic) diagonal, at logic level; their edges mark the phases.
    """
    clock_edges = crossings(time, clock, level, True)
    marks = []
    for control in (first, second):
        on = crossings(time, control, level, True)
        off = crossings(time, control, level, False)
        if on.size != 1 or off.size != 1 or not on[0] < off[0]:
            raise MeasureError(f"expected one phase per diagonal, found {on.size} rising and {off.size} falling edges")
        marks += [clock_edge_before(clock_edges, on[0]), clock_edge_before(clock_edges, off[0])]
    first_on, first_off, second_on, second_off = marks
    if not first_off < second_on:
        raise MeasureError("the second phase starts before the first ends")

    # The pulse ends where DISCHARGE begins, after the two TAIL cycles, so the
    # net charge leaves out what the discharge switch moves.
    period = float(np.median(np.diff(clock_edges)))
    end = second_off + TAIL_CYCLES * period

    # Signs: a cathodic charge is drawn from ELB to ELA, so it counts
    # positive when the load current is negative.
    first_charge = -integral(time, load, first_on, second_on)
    second_charge = integral(time, load, second_on, end)
    net = integral(time, load, first_on, end)
    phase = 0.5 * (abs(first_charge) + abs(second_charge))
    net_pct = abs(net) / phase * 100 if phase > 0 else math.inf

    first_final = float(np.mean(load[(time > first_off - tail) & (time < first_off)]))
    second_final = float(np.mean(load[(time > second_off - tail) & (time < second_off)]))
    settle = [
        settle_time(time, load, first_on, first_final, first_off),
        settle_time(time, load, first_off, 0.0, second_on),
        settle_time(time, load, second_on, second_final, second_off),
        settle_time(time, load, second_off, 0.0, min(time[-1], second_off + (second_on - first_off) + 20e-6)),
    ]

    edges = [edge_figures(time, load, first_on, first_final), edge_figures(time, load, second_on, second_final)]

    window = (time > first_on + 0.2 * (first_off - first_on)) & (time < first_off - 0.1 * (first_off - first_on))
    overhead = integral(time, supply - np.abs(load), time[window][0], time[window][-1])
    overhead /= time[window][-1] - time[window][0]
    return {
        "phase_charge_nc": [first_charge * 1e9, second_charge * 1e9],
        "net_charge_pct": [net_pct],
        "settle_ns": [value * 1e9 for value in settle],
        "overhead_ua": [overhead * 1e6],
        "peak_ma": [peak for peak, _ in edges],
        "edge_charge_pc": [charge for _, charge in edges],
    }


def whole_pulse_figures(time, load, busy, level, first_on):
    """Net charge through the load from ARM to the end of DISCHARGE, in pC.

    busy rises as ARM begins and falls as DISCHARGE ends. The charge is
    signed as the load current, from ELA to ELB, and so is the share of it
    that flows in ARM, before the first phase starts at first_on.
    """
    start = crossings(time, busy, level, True)
    stop = crossings(time, busy, level, False)
    if start.size != 1 or stop.size != 1 or not start[0] < first_on < stop[0]:
        raise MeasureError(f"expected one pulse on busy around the first phase, found {start.size} rising "
                           f"and {stop.size} falling edges")
    return {
        "whole_net_charge_pc": [integral(time, load, start[0], stop[0]) * 1e12],
        "arm_charge_pc": [integral(time, load, start[0], first_on) * 1e12],
    }


def pulse_command(arguments):
    time, (load, supply, clock, first, second) = wrdata_signals(arguments.data, 5)
    figures = pulse_figures(time, load, supply, clock, first, second, arguments.level)
    if arguments.busy:
        busy_time, (busy_load, busy) = wrdata_signals(arguments.busy, 2)
        first_on = clock_edge_before(crossings(time, clock, arguments.level, True),
                                     crossings(time, first, arguments.level, True)[0])
        figures.update(whole_pulse_figures(busy_time, busy_load, busy, arguments.level, first_on))
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Supply sequences: SAFE trip, release and turn-off
# ----------------------------------------------------------------------------

def first_crossing(time, signal, rising, start, stop):
    """First crossing of zero in one direction between start and stop, or None."""
    found = crossings(time, signal, 0.0, rising)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) if found.size else None


def safe_edges(time, safe, vddh, loss, ramp, powered=1.0):
    """The power-up release of SAFE, and the trip and release of each later sequence.

    The run holds a power-up (VDDH first, then VDDL) until loss, VDDL lost and
    restored until ramp, and a slow VDDL ramp down and up after ramp. SAFE is
    high where it stands above half of VDDH, read only while VDDH is above
    powered. Returns the time VDDH is up, the power-up release, and a (trip,
    release) pair for each of the two sequences.
    """
    if not 0 < loss < ramp < time[-1]:
        raise MeasureError(f"sequence marks {loss:.4g} s and {ramp:.4g} s do not fit a run of {time[-1]:.4g} s")
    up = np.nonzero(vddh > powered)[0]
    if up.size == 0:
        raise MeasureError(f"VDDH never rises above {powered} V")
    level = np.where(vddh > powered, safe - 0.5 * vddh, 0.0)
    powered_at = float(time[up[0]])

    release = first_crossing(time, level, False, powered_at, loss)
    if release is None:
        raise MeasureError("SAFE never releases after power-up")
    sequences = []
    for start, stop in ((loss, ramp), (ramp, time[-1])):
        trip = first_crossing(time, level, True, start, stop)
        if trip is None:
            raise MeasureError(f"SAFE never trips after {start:.4g} s")
        back = first_crossing(time, level, False, trip, stop)
        if back is None:
            raise MeasureError(f"SAFE never releases after the trip at {trip:.4g} s")
        sequences.append((trip, back))
    return powered_at, release, sequences


def window_peak(time, signal, start, stop):
    """Largest |signal| from start to stop, the interpolated ends included."""
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"the run does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, signal)
    return float(max(np.max(np.abs(signal[inside]), initial=0.0), np.max(np.abs(ends))))


def phase_before(time, load, trip, least, span=1e-6):
    """Mean |load| over span before a trip, which must be at least least."""
    before = (time >= trip - span) & (time < trip)
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"no samples in the {span:.3g} s before the trip at {trip:.4g} s")
    current = float(np.mean(np.abs(load[before])))
    if current < least:
        raise MeasureError(f"{current * 1e3:.4g} mA through the load before the trip at {trip:.4g} s, "
                           f"so no phase runs there (at least {least * 1e3:.4g} mA)")
    return current


def supply_figures(time, load, safe, vddh, vddl, loss, ramp, allowance=10e-6, powered=1.0, phase=None,
                   span=1e-6):
    """Figures of the three supply sequences of the supply bench.

    The load current must be under 1 LSB while SAFE is high, except for the
    allowance after each trip. The release peak is the largest |load| within
    span of each release of SAFE. Where phase is given, the load must carry at
    least that current just before each trip, so that a phase runs there.
    """
    powered_at, release, sequences = safe_edges(time, safe, vddh, loss, ramp, powered)

    # Power-up: SAFE must be high once VDDH is up, until VDDL releases it.
    currents = [float(np.max(np.abs(load[time <= release])))]
    releases = [release]
    trips, offs, before = [], [], []
    for trip, back in sequences:
        if phase is not None:
            before.append(phase_before(time, load, trip, phase))
        offs.append(settle_time(time, load, trip, 0.0, back))
        late = (time >= trip + allowance) & (time <= back)
        currents.append(float(np.max(np.abs(load[late]))) if np.any(late) else 0.0)
        trips.append(float(np.interp(trip, time, vddl)))
        releases.append(back)
    release_voltages = [float(np.interp(moment, time, vddl)) for moment in releases]
    peaks = [window_peak(time, load, moment - span, moment + span) for moment in releases]

    # The slow ramp gives the static thresholds; the fast steps are printed too.
    figures = {
        "safe_current_ua": [value * 1e6 for value in currents],
        "off_ns": [value * 1e9 for value in offs],
        "trip_v": [trips[1]],
        "release_v": [release_voltages[2]],
        "trip_loss_v": [trips[0]],
        "release_powerup_v": [release_voltages[0]],
        "release_peak_ua": [value * 1e6 for value in peaks],
    }
    if phase is not None:
        figures["trip_load_ma"] = [value * 1e3 for value in before]
    return figures


def held_release_figures(time, load, safe, vddh, loss, ramp, span=1e-6, tail=10e-6, powered=1.0):
    """Peak and charge above the final current at each release, phase held.

    The peak is the largest |load| within span of each release of SAFE. The
    final current of a release is the mean |load| over tail before the next
    trip, or before the end of the run, and the charge counts only where
    |load| stands above it, over span after the release.
    """
    _, release, sequences = safe_edges(time, safe, vddh, loss, ramp, powered)
    releases = [release] + [back for _, back in sequences]
    ends = [trip for trip, _ in sequences] + [float(time[-1])]
    peaks, excesses, finals = [], [], []
    for moment, end in zip(releases, ends):
        if not moment + span + tail <= end:
            raise MeasureError(f"less than {(span + tail) * 1e6:.3g} us from the release at {moment:.4g} s "
                               f"to the next trip or the end")
        settled = (time >= end - tail) & (time < end)
        final = float(np.mean(np.abs(load[settled])))
        above = np.clip(np.abs(load) - final, 0.0, None)
        peaks.append(window_peak(time, load, moment - span, moment + span))
        excesses.append(integral(time, above, moment, moment + span))
        finals.append(final)
    return {
        "release_peak_ma": [value * 1e3 for value in peaks],
        "release_excess_pc": [value * 1e12 for value in excesses],
        "release_final_ma": [value * 1e3 for value in finals],
    }


def supply_command(arguments):
    time, (load, safe, vddh, vddl) = wrdata_signals(arguments.data, 4)
    phase = arguments.phase_ma * 1e-3 if arguments.phase_ma is not None else None
    figures = supply_figures(time, load, safe, vddh, vddl, arguments.loss, arguments.ramp, phase=phase)
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")


def supply_held_command(arguments):
    time, (load, safe, vddh, _) = wrdata_signals(arguments.data, 4)
    figures = held_release_figures(time, load, safe, vddh, arguments.loss, arguments.ramp)
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a complex loop gain T.

    T is taken positive at low frequency for negative feedback, so the margin
    is 180 degrees plus the phase of T at the last unity crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency sweep is too short or not rising")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so there is no unity crossing")
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one in the sweep")
    k = below[-1]
    log_f = np.log10(frequency)
    fraction = (0 - np.log10(magnitude[k])) / (np.log10(magnitude[k + 1]) - np.log10(magnitude[k]))
    ugf = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase = np.unwrap(np.angle(gain))
    # A loop that is positive at low frequency starts at -180 degrees, so its
    # margin comes out at zero or below.
    start = math.remainder(phase[0], 2 * np.pi)
    if start > np.pi / 2:
        start -= 2 * np.pi
    phase += start - phase[0]
    at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(ugf), float(180 + np.degrees(at_ugf))


def loop_command(arguments):
    frequency, (real, imaginary) = wrdata_signals(arguments.data, 2)
    ugf, margin = phase_margin(frequency, real + 1j * imaginary)
    print(f"ugf_mhz = {ugf * 1e-6:.6g}")
    print(f"pm_deg = {margin:.6g}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="DNL and INL of a code sweep")
    codes.add_argument("data")
    codes.set_defaults(run=codes_command)
    pulse = commands.add_parser("pulse", help="charge, settling and overhead of one pulse")
    pulse.add_argument("data")
    pulse.add_argument("--level", type=float, default=0.9, help="logic threshold of clock and controls, V")
    pulse.add_argument("--busy", help="wrdata file of the load current and busy, for the whole pulse")
    pulse.set_defaults(run=pulse_command)
    supply = commands.add_parser("supply", help="SAFE thresholds and turn-off of the supply sequences")
    supply.add_argument("data")
    supply.add_argument("--loss", type=float, default=150e-6, help="start of the VDDL loss sequence, s")
    supply.add_argument("--ramp", type=float, default=270e-6, help="start of the slow VDDL ramp, s")
    supply.add_argument("--phase-ma", type=float, default=None,
                        help="least load current just before each trip, mA, where a phase must run")
    supply.set_defaults(run=supply_command)
    held = commands.add_parser("supply_held", help="peak and charge at each SAFE release, phase held")
    held.add_argument("data")
    held.add_argument("--loss", type=float, default=150e-6, help="start of the VDDL loss sequence, s")
    held.add_argument("--ramp", type=float, default=270e-6, help="start of the slow VDDL ramp, s")
    held.set_defaults(run=supply_held_command)
    loop = commands.add_parser("loop", help="unity-gain frequency and phase margin of a loop gain")
    loop.add_argument("data")
    loop.set_defaults(run=loop_command)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
