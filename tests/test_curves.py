# ----------------------------------------------------------------------------
# test_curves.py  known-answer tests of the datasheet's curve figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import curves  # noqa: E402
from measure import MeasureError  # noqa: E402

UNIT = 18.6e-6


# ----------------------------------------------------------------------------
# DNL of each step
# ----------------------------------------------------------------------------

def test_steps_of_an_ideal_ramp_are_zero():
    assert np.allclose(curves.code_steps(np.arange(64) * UNIT), 0, atol=1e-12)


def test_a_light_code_32_gives_a_short_step_then_a_long_one():
    currents = np.arange(64) * UNIT
    currents[32] -= 0.3 * UNIT
    steps = curves.code_steps(currents)
    assert steps[31] == pytest.approx(-0.3)
    assert steps[32] == pytest.approx(0.3)
    assert np.allclose(np.delete(steps, [31, 32]), 0, atol=1e-12)


def test_a_falling_sweep_is_refused():
    with pytest.raises(MeasureError):
        curves.code_steps(np.arange(64)[::-1] * UNIT)


def test_a_short_sweep_is_refused():
    with pytest.raises(MeasureError):
        curves.code_steps(np.arange(32) * UNIT)


# ----------------------------------------------------------------------------
# Output impedance and loop gain
# ----------------------------------------------------------------------------

def test_impedance_of_r_parallel_c():
    # 100 MOhm with 1 pF: corner at 1.59 kHz, where the phase is -45 deg
    resistance, capacitance = 100e6, 1e-12
    frequency = np.array([1.0, 1 / (2 * np.pi * resistance * capacitance), 1e6])
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    magnitude, phase = curves.stage_impedance(impedance.real, impedance.imag)
    assert magnitude[0] == pytest.approx(resistance, rel=1e-6)
    assert magnitude[1] == pytest.approx(resistance / np.sqrt(2))
    assert phase[1] == pytest.approx(-45)
    assert phase[2] == pytest.approx(-90, abs=0.1)


def test_an_impedance_of_the_wrong_sign_is_refused():
    with pytest.raises(MeasureError):
        curves.stage_impedance([-100e6, -50e6], [0, 0])


def test_bode_of_one_pole():
    # 40 dB at DC, pole at 10 kHz: -3 dB and -45 deg at the pole
    frequency = np.array([10.0, 1e4, 1e7])
    gain = 100 / (1 + 1j * frequency / 1e4)
    gain_db, phase = curves.loop_bode(gain.real, gain.imag)
    assert gain_db[0] == pytest.approx(40, abs=1e-3)
    assert gain_db[1] == pytest.approx(40 - 3.0103, abs=1e-3)
    assert phase[1] == pytest.approx(-45)
    assert phase[2] == pytest.approx(-90, abs=0.1)


def test_bode_of_an_inverted_loop_starts_at_180():
    gain = -100 / (1 + 1j * np.array([10.0, 1e4]) / 1e4)
    _, phase = curves.loop_bode(gain.real, gain.imag)
    assert abs(phase[0]) == pytest.approx(180, abs=0.1)


# ----------------------------------------------------------------------------
# Knee of the load sweep
# ----------------------------------------------------------------------------

def flat_then_ohmic(load, current=1.17e-3, supply=2.6):
    """A current source with a headroom of supply volts."""
    return np.minimum(current, supply / load)


def test_knee_of_a_source_with_headroom():
    # 2% below 1.17 mA is 1.1466 mA, reached at 2.6 V / 1.1466 mA
    load = np.arange(100.0, 3001.0, 10.0)
    assert curves.knee(load, flat_then_ohmic(load)) == pytest.approx(2.6 / (0.98 * 1.17e-3), rel=1e-3)


def test_knee_moves_with_the_headroom():
    load = np.arange(100.0, 3001.0, 10.0)
    low = curves.knee(load, flat_then_ohmic(load, supply=2.3))
    high = curves.knee(load, flat_then_ohmic(load, supply=2.6))
    assert low < high
    assert high / low == pytest.approx(2.6 / 2.3, rel=1e-3)


def test_a_sweep_that_never_falls_is_refused():
    load = np.arange(100.0, 3001.0, 100.0)
    with pytest.raises(MeasureError):
        curves.knee(load, np.full(load.size, 1.17e-3))


def test_a_sweep_that_misses_1_kohm_is_refused():
    load = np.arange(1100.0, 3001.0, 100.0)
    with pytest.raises(MeasureError):
        curves.knee(load, flat_then_ohmic(load))


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def test_a_run_without_its_data_fails(tmp_path):
    assert curves.main(["codes", str(tmp_path), str(tmp_path / "codes.png")]) == 1
    assert not (tmp_path / "codes.png").exists()


def test_a_garbled_data_file_fails(tmp_path):
    (tmp_path / "codes.dat").write_text("0 0\n1 x\n")
    assert curves.main(["codes", str(tmp_path), str(tmp_path / "codes.png")]) == 1


def test_a_code_sweep_is_plotted(tmp_path):
    rows = "\n".join(f"{code} {code * UNIT:.6e}" for code in range(64))
    (tmp_path / "codes.dat").write_text(rows + "\n")
    assert curves.main(["codes", str(tmp_path), str(tmp_path / "codes.png"), "--run", "tt, case"]) == 0
    assert (tmp_path / "codes.png").stat().st_size > 1000
