# ----------------------------------------------------------------------------
# test_supply.py  known-answer tests of the supply-sequence figures
# ----------------------------------------------------------------------------

import math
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
