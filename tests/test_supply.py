# ----------------------------------------------------------------------------
# test_supply.py  known-answer tests of the supply-sequence figures
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FULL_SCALE = 1.17e-3
LOSS, RAMP = 150e-6, 270e-6
TRIP, RELEASE = 1.45, 1.54


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def synthetic_run(tau=1e-6, stuck=0.0, residue=(0.0, 0.0), step=50e-9):
    """Supply run with SAFE from an ideal detector and a current that decays
    with tau after each trip; stuck is the share of full scale that SAFE
    fails to turn off, and residue a current left in each sequence."""
    time = np.arange(0, 2400e-6 + step / 2, step)
    vddh = ramp(time, [(0, 0), (5e-6, 0), (55e-6, 3.3), (1, 3.3)])
    vddl = ramp(time, [(0, 0), (80e-6, 0), (130e-6, 1.8), (180e-6, 1.8), (181e-6, 0), (230e-6, 0),
                       (240e-6, 1.8), (300e-6, 1.8), (1300e-6, 1.25), (1350e-6, 1.25),
                       (2350e-6, 1.8), (1, 1.8)])
    safe_high = np.ones_like(time, dtype=bool)
    state = True
    for index, level in enumerate(vddl):
        if state and level > RELEASE:
            state = False
        elif not state and level < TRIP:
            state = True
        safe_high[index] = state
    safe = np.where(safe_high, vddh, 0.0)

    load = np.zeros_like(time)
    on = ~safe_high
    load[on] = -FULL_SCALE
    trips = time[1:][safe_high[1:] & ~safe_high[:-1]]
    for trip, left in zip(trips, residue):
        after = (time >= trip) & safe_high
        load[after] = -FULL_SCALE * (stuck + (1 - stuck) * np.exp(-(time[after] - trip) / tau)) - left
    return time, load, safe, vddh, vddl


def figures(**options):
    return measure.supply_figures(*synthetic_run(**options), LOSS, RAMP)


def test_supply_known_answer():
    result = figures(tau=1e-6)
    assert result["trip_v"][0] == pytest.approx(TRIP, abs=2e-3)
    assert result["release_v"][0] == pytest.approx(RELEASE, abs=2e-3)
    assert result["release_powerup_v"][0] == pytest.approx(RELEASE, abs=2e-3)
    # 1.17 mA decays to 1 LSB (a 63rd) after tau ln 63
    for off in result["off_ns"]:
        assert off == pytest.approx(1e3 * math.log(63), abs=100)
    assert max(result["safe_current_ua"]) < 0.1


def test_a_slower_turn_off_reads_longer():
    assert figures(tau=3e-6)["off_ns"][0] == pytest.approx(3e3 * math.log(63), abs=200)


def test_current_that_safe_does_not_stop_fails_both_figures():
    result = figures(stuck=0.5)
    assert min(result["off_ns"]) > 50e3
    assert min(result["safe_current_ua"][1:]) == pytest.approx(585, rel=1e-3)


@pytest.mark.parametrize("residue", [(30e-6, 5e-6), (5e-6, 30e-6)])
def test_the_largest_residue_is_read_in_either_sequence(residue):
    currents = figures(residue=residue)["safe_current_ua"][1:]
    assert max(currents) == pytest.approx(30, abs=0.1)
    assert min(currents) == pytest.approx(5, abs=0.1)


def test_a_current_while_safe_is_high_at_power_up_is_read():
    time, load, safe, vddh, vddl = synthetic_run()
    load[(time > 60e-6) & (time < 70e-6)] = 40e-6
    result = measure.supply_figures(time, load, safe, vddh, vddl, LOSS, RAMP)
    assert result["safe_current_ua"][0] == pytest.approx(40, rel=1e-6)


def test_safe_that_never_trips_fails():
    time, load, safe, vddh, vddl = synthetic_run()
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(time, load, np.zeros_like(safe), vddh, vddl, LOSS, RAMP)


def test_supply_file_round_trip_and_garbled_file(tmp_path, capsys):
    time, load, safe, vddh, vddl = synthetic_run(step=200e-9)
    data = tmp_path / "supply.dat"
    columns = np.column_stack([time, load, time, safe, time, vddh, time, vddl])
    np.savetxt(data, columns)
    assert measure.main(["supply", str(data), "--loss", str(LOSS), "--ramp", str(RAMP)]) == 0
    assert "trip_v = 1.45" in capsys.readouterr().out
    data.write_text("0 1 2\n")
    assert measure.main(["supply", str(data)]) == 1
    assert measure.main(["supply", str(tmp_path / "none.dat")]) == 1


# ----------------------------------------------------------------------------
# Release peak with the sequencer, and the held phase's release figures
# ----------------------------------------------------------------------------

# SAFE edges of the synthetic supplies, exactly
RELEASE_POWERUP = 80e-6 + 50e-6 * RELEASE / 1.8
TRIP_LOSS = 180e-6 + 1e-6 * (1.8 - TRIP) / 1.8
RELEASE_LOSS = 230e-6 + 10e-6 * RELEASE / 1.8
TRIP_RAMP = 300e-6 + 1000e-6 * (1.8 - TRIP) / 0.55
RELEASE_RAMP = 1350e-6 + 1000e-6 * (RELEASE - 1.25) / 0.55
RELEASES = [RELEASE_POWERUP, RELEASE_LOSS, RELEASE_RAMP]


def edged_run(moments=(), stop=2400e-6):
    """Supplies and a SAFE that steps at the exact edges above, on a 50 ns
    grid with 0.25 ns steps from 0.1 us before to 1.2 us after each release,
    samples 10 ps either side of each SAFE edge, and a sample at each moment."""
    fine = [np.arange(moment - 0.1e-6, moment + 1.2e-6, 0.25e-9) for moment in RELEASES]
    edges = [RELEASE_POWERUP, TRIP_LOSS, RELEASE_LOSS, TRIP_RAMP, RELEASE_RAMP]
    time = np.unique(np.concatenate([np.arange(0, stop + 25e-9, 50e-9), *fine,
                                     np.array(edges) - 1e-11, np.array(edges) + 1e-11, list(moments)]))
    time = time[time <= stop]
    vddh = ramp(time, [(0, 0), (5e-6, 0), (55e-6, 3.3), (1, 3.3)])
    vddl = ramp(time, [(0, 0), (80e-6, 0), (130e-6, 1.8), (180e-6, 1.8), (181e-6, 0), (230e-6, 0),
                       (240e-6, 1.8), (300e-6, 1.8), (1300e-6, 1.25), (1350e-6, 1.25),
                       (2350e-6, 1.8), (1, 1.8)])
    high = (time < RELEASE_POWERUP) | ((time >= TRIP_LOSS) & (time < RELEASE_LOSS)) \
        | ((time >= TRIP_RAMP) & (time < RELEASE_RAMP))
    return time, np.where(high, vddh, 0.0), vddh, vddl, high


def turned_off(time, load, trip, tau=1e-6):
    after = time >= trip
    load[after] *= np.exp(-(time[after] - trip) / tau)


def sequenced_run(spikes=(), stop=2400e-6):
    """The sequencer's run: a cathodic phase from 20 us before the loss and
    from 100 us before the ramp's trip, each turned off by SAFE, no current
    otherwise, and a spike of (time, current) at each of spikes."""
    time, safe, vddh, vddl, _ = edged_run([moment for moment, _ in spikes], stop)
    load = np.zeros_like(time)
    for trip, lead in ((TRIP_LOSS, 20e-6), (TRIP_RAMP, 100e-6)):
        phase = np.where(time >= trip - lead, -FULL_SCALE, 0.0)
        turned_off(time, phase, trip)
        load += phase
    for moment, current in spikes:
        load[time == moment] += current
    return time, load, safe, vddh, vddl


def sequenced_figures(spikes=(), **options):
    return measure.supply_figures(*sequenced_run(spikes), LOSS, RAMP, **options)


def test_release_peak_known_answer():
    # a factor of 2, a sign or a release taken for another would show
    spikes = [(RELEASE_POWERUP + 0.3e-6, 5e-6), (RELEASE_LOSS + 0.5e-6, -10e-6), (RELEASE_RAMP - 0.9e-6, 15e-6)]
    result = sequenced_figures(spikes, phase=1e-3)
    assert result["release_peak_ua"] == pytest.approx([5, 10, 15], abs=1e-3)
    assert result["trip_load_ma"] == pytest.approx([1.17, 1.17], rel=1e-6)


@pytest.mark.parametrize("first, second", [(8e-6, -15e-6), (-15e-6, 8e-6)])
def test_release_peak_is_the_larger_of_two_in_either_order(first, second):
    spikes = [(RELEASE_LOSS + 0.2e-6, first), (RELEASE_LOSS + 0.6e-6, second)]
    peaks = sequenced_figures(spikes)["release_peak_ua"]
    assert peaks[1] == pytest.approx(15, abs=1e-3)
    assert peaks[0] < 1e-3 and peaks[2] < 1e-3


def test_release_peak_ignores_the_trips_and_what_lies_beyond_1_us():
    spikes = [(TRIP_LOSS + 0.5e-6, 500e-6), (TRIP_RAMP + 0.5e-6, 500e-6),
              (RELEASE_LOSS + 1.1e-6, 40e-6), (RELEASE_RAMP - 1.05e-6, 40e-6)]
    assert max(sequenced_figures(spikes)["release_peak_ua"]) < 1e-3


def test_release_peak_of_a_held_phase_is_its_full_scale():
    time, safe, vddh, vddl, high = edged_run()
    load = np.where(high, 0.0, -FULL_SCALE)
    peaks = measure.supply_figures(time, load, safe, vddh, vddl, LOSS, RAMP)["release_peak_ua"]
    assert peaks == pytest.approx([1170, 1170, 1170], rel=1e-9)


def test_no_phase_at_a_trip_fails():
    time, load, safe, vddh, vddl = sequenced_run()
    load[(time > TRIP_RAMP - 200e-6) & (time < TRIP_RAMP + 50e-6)] = 0.0
    assert measure.supply_figures(time, load, safe, vddh, vddl, LOSS, RAMP)["off_ns"][1] == 0.0
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(time, load, safe, vddh, vddl, LOSS, RAMP, phase=1e-3)


def test_a_run_that_ends_within_1_us_of_a_release_fails():
    time, load, safe, vddh, vddl = sequenced_run(stop=RELEASE_RAMP + 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(time, load, safe, vddh, vddl, LOSS, RAMP)


def test_release_peak_file_round_trip(tmp_path, capsys):
    time, load, safe, vddh, vddl = sequenced_run([(RELEASE_LOSS + 0.5e-6, -12e-6)])
    data = tmp_path / "supply.dat"
    np.savetxt(data, np.column_stack([time, load, time, safe, time, vddh, time, vddl]), fmt="%.12e")
    assert measure.main(["supply", str(data), "--loss", str(LOSS), "--ramp", str(RAMP), "--phase-ma", "1.0"]) == 0
    printed = capsys.readouterr().out
    assert re.findall(r"(?m)^release_peak_ua = (\S+)$", printed) == ["0", "12", "0"]
    assert len(re.findall(r"(?m)^trip_load_ma = ", printed)) == 2
    assert measure.main(["supply", str(data), "--loss", str(LOSS), "--ramp", str(RAMP), "--phase-ma", "2.0"]) == 1


EXTRA = [1.0e-3, 0.5e-3, 1.5e-3]
SPIKE_TAU = 2e-9


def held_run(extra=EXTRA, sign=-1.0):
    """A phase held through every sequence: off while SAFE is high, and at
    each release full scale with an overshoot of extra that decays with
    SPIKE_TAU, so SPIKE_TAU * extra above the final current."""
    time, safe, vddh, vddl, high = edged_run()
    load = np.where(high, 0.0, FULL_SCALE)
    for trip in (TRIP_LOSS, TRIP_RAMP):
        window = (time >= trip) & high
        load[window] = FULL_SCALE * np.exp(-(time[window] - trip) / 1e-6)
    for release, overshoot in zip(RELEASES, extra):
        after = (time >= release) & ~high
        load[after] += overshoot * np.exp(-(time[after] - release) / SPIKE_TAU)
    return time, sign * load, safe, vddh, vddl


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_held_release_known_answer(sign):
    time, load, safe, vddh, vddl = held_run(sign=sign)
    result = measure.held_release_figures(time, load, safe, vddh, LOSS, RAMP)
    assert result["release_final_ma"] == pytest.approx([1.17] * 3, rel=1e-6)
    assert result["release_peak_ma"] == pytest.approx([1.17 + 1e3 * value for value in EXTRA], rel=1e-6)
    assert result["release_excess_pc"] == pytest.approx([1e12 * SPIKE_TAU * value for value in EXTRA], rel=1e-2)


def test_held_release_counts_no_charge_below_the_final_current():
    time, load, safe, vddh, vddl = held_run(extra=[0.0, 0.0, 0.0])
    for release in RELEASES:
        rising = (time >= release) & (time < release + 2e-6)
        load[rising] *= 1 - np.exp(-(time[rising] - release) / 0.3e-6)
    result = measure.held_release_figures(time, load, safe, vddh, LOSS, RAMP)
    assert result["release_excess_pc"] == pytest.approx([0, 0, 0], abs=1e-6)
    # the rise reaches its largest value at the end of the window
    assert result["release_peak_ma"] == pytest.approx([1.17 * (1 - math.exp(-1 / 0.3))] * 3, rel=1e-6)


def test_held_release_file_round_trip_and_bad_files(tmp_path, capsys):
    time, load, safe, vddh, vddl = held_run()
    data = tmp_path / "supply.dat"
    np.savetxt(data, np.column_stack([time, load, time, safe, time, vddh, time, vddl]), fmt="%.12e")
    assert measure.main(["supply_held", str(data), "--loss", str(LOSS), "--ramp", str(RAMP)]) == 0
    printed = capsys.readouterr().out
    assert [float(value) for value in re.findall(r"(?m)^release_peak_ma = (\S+)$", printed)] \
        == pytest.approx([2.17, 1.67, 2.67], rel=1e-6)
    data.write_text("0 1 2 3 4 5 6 x\n")
    assert measure.main(["supply_held", str(data)]) == 1
    assert measure.main(["supply_held", str(tmp_path / "none.dat")]) == 1
