# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FULL_SCALE = 1.17e-3
LSB = FULL_SCALE / 63


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def ideal_codes():
    return np.arange(64) * 1.86e-6


def test_linearity_of_an_ideal_ramp_is_zero():
    dnl, inl = measure.linearity(ideal_codes())
    assert dnl == pytest.approx(0, abs=1e-12)
    assert inl == pytest.approx(0, abs=1e-12)


def test_dnl_of_a_short_major_step():
    # A 32 that is 0.4 LSB light makes the 31 to 32 step 0.6 LSB, and the
    # 32 to 33 step 1.4 LSB; end points stay, so the LSB is unchanged.
    currents = ideal_codes()
    currents[32:63] -= 0.4 * 1.86e-6
    dnl, inl = measure.linearity(currents)
    assert dnl == pytest.approx(0.4, rel=1e-9)
    assert inl == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_worst_dnl_is_taken_in_either_order(order):
    currents = ideal_codes()
    small, large = (0.1, -0.3) if order == "rising" else (-0.3, 0.1)
    currents[10:] += small * 1.86e-6
    currents[50:] += large * 1.86e-6
    currents[63] = 63 * 1.86e-6
    steps = np.diff(currents) / ((currents[63] - currents[0]) / 63) - 1
    dnl, _ = measure.linearity(currents)
    assert dnl == pytest.approx(np.max(np.abs(steps)))
    assert dnl > 0.25


def test_a_halved_current_is_not_read_as_linear():
    currents = ideal_codes()
    currents[40:] = currents[40:] / 2
    dnl, inl = measure.linearity(currents)
    assert dnl > 10 and inl > 10


def test_a_reversed_sweep_reads_two_lsb_of_dnl():
    # Steps of -1 LSB against the nominal LSB of the load.
    currents = -np.arange(64) * measure.LSB_LOAD
    dnl, _ = measure.linearity(currents)
    assert dnl == pytest.approx(2.0, rel=1e-9)


def test_a_dead_sink_reads_one_lsb_of_dnl():
    dnl, _ = measure.linearity(np.full(64, 2e-10))
    assert dnl == pytest.approx(1.0, rel=1e-6)


def test_codes_file(tmp_path, capsys):
    data = tmp_path / "codes.dat"
    currents = ideal_codes()
    currents[32:63] -= 0.2 * 1.86e-6
    data.write_text("".join(f" {code} {value:.9e}\n" for code, value in enumerate(currents)))
    assert measure.main(["codes", str(data)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("text", ["", "0 1e-6\n1 2e-6\n", "0 1e-6\nx y\n", "0 nan\n" * 64])
def test_codes_file_that_is_short_or_garbled_fails(tmp_path, text):
    data = tmp_path / "codes.dat"
    data.write_text(text)
    assert measure.main(["codes", str(data)]) == 1


def test_missing_file_fails(tmp_path):
    assert measure.main(["codes", str(tmp_path / "none.dat")]) == 1
    assert measure.main(["pulse", str(tmp_path / "none.dat")]) == 1
    assert measure.main(["loop", str(tmp_path / "none.dat")]) == 1


# ----------------------------------------------------------------------------
# Pulse
# ----------------------------------------------------------------------------

TAU = 100e-9
OVERHEAD = 190e-6


def synthetic_pulse(sign=1.0, swap=False, step=5e-9):
    """One pulse of the bench's timing: FIRST at 23.5 us, 100 us phases, gap 10 us."""
    time = np.arange(0, 300e-6, step)
    clock = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    delay = 2e-9
    first = np.where((time >= 23.5e-6 + delay) & (time < 123.5e-6 + delay), 1.8, 0.0)
    second = np.where((time >= 133.5e-6 + delay) & (time < 233.5e-6 + delay), 1.8, 0.0)

    def shape(start, stop):
        rise = 1 - np.exp(-np.clip(time - start, 0, None) / TAU)
        fall = 1 - np.exp(-np.clip(time - stop, 0, None) / TAU)
        return rise - fall

    load = sign * FULL_SCALE * (-shape(23.5e-6, 123.5e-6) + shape(133.5e-6, 233.5e-6))
    supply = np.abs(load) + OVERHEAD
    if swap:
        first, second = second, first
    return time, load, supply, clock, first, second


def test_pulse_known_answer():
    figures = measure.pulse_figures(*synthetic_pulse(), level=0.9)
    for charge in figures["phase_charge_nc"]:
        assert charge == pytest.approx(117.0, rel=2e-3)
    expected = TAU * math.log(FULL_SCALE / LSB) * 1e9
    assert figures["settle_ns"] == pytest.approx([expected] * 4, rel=0.03)
    assert figures["net_charge_pct"][0] == pytest.approx(0, abs=0.01)
    assert figures["overhead_ua"][0] == pytest.approx(OVERHEAD * 1e6, rel=1e-3)


def test_pulse_catches_a_slow_edge():
    time, load, supply, clock, first, second = synthetic_pulse()
    slow = (time >= 133.5e-6) & (time < 140e-6)
    load[slow] = FULL_SCALE * (1 - np.exp(-(time[slow] - 133.5e-6) / (2 * TAU)))
    figures = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)
    assert figures["settle_ns"][2] == pytest.approx(2 * TAU * math.log(FULL_SCALE / LSB) * 1e9, rel=0.03)
    assert figures["settle_ns"][0] < 0.6 * figures["settle_ns"][2]


def test_pulse_in_the_wrong_direction_prints_negative_charge():
    figures = measure.pulse_figures(*synthetic_pulse(sign=-1.0), level=0.9)
    assert figures["phase_charge_nc"][0] == pytest.approx(-117.0, rel=2e-3)
    assert figures["phase_charge_nc"][1] == pytest.approx(-117.0, rel=2e-3)


def test_pulse_with_the_anodic_diagonal_first_fails():
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(*synthetic_pulse(swap=True), level=0.9)


@pytest.mark.parametrize("phase", [0, 1])
def test_pulse_net_charge_from_either_phase(phase):
    time, load, supply, clock, first, second = synthetic_pulse()
    # Two percent more current in one phase leaves two percent of it behind.
    window = (time < 128.5e-6) if phase == 0 else (time >= 128.5e-6)
    load[window] *= 1.02
    figures = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)
    assert figures["net_charge_pct"][0] == pytest.approx(2 / 1.01, rel=0.01)


def test_charge_after_the_pulse_is_left_out():
    time, load, supply, clock, first, second = synthetic_pulse()
    # A discharge current 5 us into DISCHARGE, which starts two cycles after
    # the second phase.
    load[(time > 240.5e-6) & (time < 241.5e-6)] += 1e-3
    figures = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)
    assert figures["net_charge_pct"][0] == pytest.approx(0, abs=0.01)
    load[(time > 234.0e-6) & (time < 235.0e-6)] += 1e-3
    figures = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)
    assert figures["net_charge_pct"][0] == pytest.approx(100 * 1e-9 / 117.5e-9, rel=0.02)


def triangle(time, start, base, height):
    """A triangle of the given base and height, from start; its area is base * height / 2."""
    return height * np.clip(1 - np.abs(time - start - base / 2) / (base / 2), 0, None)


# The clock edge is read between two samples, so these cases take 1 ns steps
# to keep that error under 1 pC.
FINE = 1e-9


def test_edge_figures_of_a_plain_rise():
    # A rise with time constant TAU falls short of full scale by TAU * I.
    figures = measure.pulse_figures(*synthetic_pulse(step=FINE), level=0.9)
    assert figures["peak_ma"] == pytest.approx([FULL_SCALE * 1e3] * 2, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([-FULL_SCALE * TAU * 1e12] * 2, rel=0.01)


@pytest.mark.parametrize("phase", [0, 1])
def test_edge_figures_of_a_spike_in_either_phase(phase):
    # A 40 ns triangle of 2 mA in the direction of the phase, 10 ns after its
    # edge, adds 40 pC, and the peak is the triangle on top of the rise.
    time, load, supply, clock, first, second = synthetic_pulse(step=FINE)
    plain = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)["edge_charge_pc"]
    edge = 23.5e-6 if phase == 0 else 133.5e-6
    direction = -1.0 if phase == 0 else 1.0
    load += direction * triangle(time, edge + 10e-9, 40e-9, 2e-3)
    figures = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)
    rise = FULL_SCALE * (1 - math.exp(-30e-9 / TAU))
    assert figures["peak_ma"][phase] == pytest.approx((2e-3 + rise) * 1e3, rel=2e-3)
    assert figures["peak_ma"][1 - phase] == pytest.approx(FULL_SCALE * 1e3, rel=1e-3)
    assert figures["edge_charge_pc"][phase] - plain[phase] == pytest.approx(40.0, rel=1e-3)
    assert figures["edge_charge_pc"][1 - phase] == pytest.approx(plain[1 - phase], abs=1e-6)


def test_edge_figures_of_an_overshoot_and_a_reversed_spike():
    # A first phase that starts 30% high and decays to full scale leaves
    # +0.3 * I * TAU. The second phase steps to full scale 100 ns late, after
    # a reversed 1.5 mA triangle of 30 pC, which counts as charge beyond the
    # final current: 30 pC - 100 ns * I.
    time, load, supply, clock, first, second = synthetic_pulse(step=FINE)
    first_phase = (time >= 23.5e-6) & (time < 123.5e-6)
    load[first_phase] = -FULL_SCALE * (1 + 0.3 * np.exp(-(time[first_phase] - 23.5e-6) / TAU))
    second_phase = (time >= 133.5e-6) & (time < 233.5e-6)
    load[second_phase] = np.where(time[second_phase] < 133.6e-6, 0.0, FULL_SCALE)
    load -= triangle(time, 133.5e-6 + 10e-9, 40e-9, 1.5e-3)
    figures = measure.pulse_figures(time, load, supply, clock, first, second, level=0.9)
    assert figures["edge_charge_pc"][0] == pytest.approx(0.3 * FULL_SCALE * TAU * 1e12, rel=0.03)
    assert figures["peak_ma"][0] == pytest.approx(1.3 * FULL_SCALE * 1e3, rel=0.01)
    assert figures["edge_charge_pc"][1] == pytest.approx(30 - FULL_SCALE * 100e-9 * 1e12, abs=1.5)
    assert figures["peak_ma"][1] == pytest.approx(1.5, rel=1e-3)


def test_edge_figures_need_a_microsecond_of_data():
    time, load, supply, clock, first, second = synthetic_pulse()
    keep = time < 133.5e-6 + 0.5e-6
    with pytest.raises(measure.MeasureError):
        measure.edge_figures(time[keep], load[keep], 133.5e-6, FULL_SCALE)


def test_pulse_with_a_missing_phase_fails():
    time, load, supply, clock, first, second = synthetic_pulse()
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(time, load, supply, clock, first, np.zeros_like(second), level=0.9)


def test_pulse_file_round_trip(tmp_path, capsys):
    signals = synthetic_pulse(step=20e-9)
    time = signals[0]
    data = tmp_path / "pulse.dat"
    columns = np.column_stack([column for signal in signals[1:] for column in (time, signal)])
    np.savetxt(data, columns, fmt="%.12e")
    assert measure.main(["pulse", str(data)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("settle_ns = ") for line in printed) == 4
    assert sum(line.startswith("phase_charge_nc = ") for line in printed) == 2
    assert sum(line.startswith("peak_ma = ") for line in printed) == 2
    assert sum(line.startswith("edge_charge_pc = ") for line in printed) == 2


# busy rises at ARM, 16 cycles before FIRST, and falls 50 cycles into IDLE
ARM_START = 7.5e-6
DISCHARGE_END = 285.5e-6


def busy_of(time):
    return np.where((time >= ARM_START + 2e-9) & (time < DISCHARGE_END + 2e-9), 1.8, 0.0)


def test_whole_pulse_of_a_balanced_pulse_is_zero():
    time, load, *_ = synthetic_pulse()
    figures = measure.whole_pulse_figures(time, load, busy_of(time), 0.9, 23.5e-6)
    assert figures["whole_net_charge_pc"][0] == pytest.approx(0, abs=1.0)
    assert figures["arm_charge_pc"][0] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_whole_pulse_counts_a_kick_at_arm_with_its_sign(sign):
    time, load, *_ = synthetic_pulse(step=FINE)
    # a triangle of 0.3 mA over 40 ns at ARM is 6 pC from ELA to ELB, or back
    load += sign * triangle(time, 8e-6, 40e-9, 0.3e-3)
    figures = measure.whole_pulse_figures(time, load, busy_of(time), 0.9, 23.5e-6)
    assert figures["arm_charge_pc"][0] == pytest.approx(sign * 6.0, rel=0.02)
    assert figures["whole_net_charge_pc"][0] == pytest.approx(sign * 6.0, abs=1.0)


def test_whole_pulse_holds_the_discharge_but_not_what_follows():
    time, load, *_ = synthetic_pulse(step=FINE)
    # 2 pC in DISCHARGE counts, 7 pC after busy falls does not
    load += triangle(time, 250e-6, 20e-9, 0.2e-3)
    load -= triangle(time, 290e-6, 20e-9, 0.7e-3)
    figures = measure.whole_pulse_figures(time, load, busy_of(time), 0.9, 23.5e-6)
    assert figures["whole_net_charge_pc"][0] == pytest.approx(2.0, abs=1.0)
    assert figures["arm_charge_pc"][0] == pytest.approx(0, abs=0.01)


def test_whole_pulse_needs_one_busy_pulse_around_the_first_phase():
    time, load, *_ = synthetic_pulse()
    with pytest.raises(measure.MeasureError):
        measure.whole_pulse_figures(time, load, np.zeros_like(time), 0.9, 23.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.whole_pulse_figures(time, load, busy_of(time), 0.9, 290e-6)


def test_pulse_file_with_busy_round_trip(tmp_path, capsys):
    signals = synthetic_pulse(step=20e-9)
    time = signals[0]
    data = tmp_path / "pulse.dat"
    np.savetxt(data, np.column_stack([column for signal in signals[1:] for column in (time, signal)]), fmt="%.12e")
    busy = tmp_path / "pulse_busy.dat"
    np.savetxt(busy, np.column_stack([time, signals[1], time, busy_of(time)]), fmt="%.12e")
    assert measure.main(["pulse", str(data), "--busy", str(busy)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("whole_net_charge_pc = ") for line in printed) == 1
    assert sum(line.startswith("arm_charge_pc = ") for line in printed) == 1
    busy.write_text("0 1 0\n")
    assert measure.main(["pulse", str(data), "--busy", str(busy)]) == 1
    assert measure.main(["pulse", str(data), "--busy", str(tmp_path / "missing.dat")]) == 1


def test_pulse_file_with_unequal_columns_fails(tmp_path):
    data = tmp_path / "pulse.dat"
    data.write_text("0 1 0 1 0 1 0 1 0\n")
    assert measure.main(["pulse", str(data)]) == 1


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(frequency, dc=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 9, 2000)
    ugf, margin = measure.phase_margin(frequency, two_pole(frequency))
    # Unity gain where |T| = 1, found from the same expression.
    exact = frequency[np.argmin(np.abs(np.abs(two_pole(frequency)) - 1))]
    assert ugf == pytest.approx(exact, rel=0.01)
    expected = 180 + math.degrees(np.angle(two_pole(np.array([ugf])))[0])
    assert margin == pytest.approx(expected, abs=0.2)
    assert 40 < margin < 60


def test_phase_margin_drops_with_a_lower_second_pole():
    frequency = np.logspace(0, 9, 2000)
    _, good = measure.phase_margin(frequency, two_pole(frequency, second=10e6))
    _, poor = measure.phase_margin(frequency, two_pole(frequency, second=0.3e6))
    assert good > 80 and poor < 35


def test_phase_margin_of_a_positive_loop_fails_its_limit():
    frequency = np.logspace(0, 9, 2000)
    _, margin = measure.phase_margin(frequency, -two_pole(frequency))
    assert margin <= 0


def test_loop_gain_below_one_fails():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 * np.ones_like(frequency))
