# ----------------------------------------------------------------------------
# test_model.py  known answers of the model and its parameter extraction
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
import records  # noqa: E402
from extract import MeasureError  # noqa: E402

IREF = 29.8e-6
VDD = 3.3


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def first_order(time, edge, delay, tau):
    """0 before edge + delay, then 1 - exp(-(t - edge - delay) / tau)."""
    age = np.clip(time - edge - delay, 0.0, None)
    return 1.0 - np.exp(-age / tau)


# ----------------------------------------------------------------------------
# Edges and compliance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, final", [(0.0, -1.17e-3), (-1.17e-3, 0.0), (0.0, 1.17e-3), (1.17e-3, 0.0)])
def test_edge_fit_finds_delay_and_time_constant(start, final):
    time = np.arange(0, 2e-6, 0.1e-9)
    signal = start + (final - start) * first_order(time, 0.5e-6, 40e-9, 5e-9)
    delay, tau = extract.edge_fit(time, signal, 0.5e-6, 1.5e-6)
    assert delay == pytest.approx(40e-9, rel=0.01)
    assert tau == pytest.approx(5e-9, rel=0.02)


def test_edge_fit_keeps_the_charge_of_a_two_step_edge():
    # Half the step 1 ns after the edge, the rest 40 ns later: the fit moves
    # the same charge.
    time = np.arange(0, 2e-6, 0.1e-9)
    response = 0.5 * (time >= 0.501e-6) + 0.5 * first_order(time, 0.5e-6, 40e-9, 2e-9)
    delay, tau = extract.edge_fit(time, -1e-3 * response, 0.5e-6, 1.5e-6)
    assert delay + tau == pytest.approx(0.5 * 1e-9 + 0.5 * 42e-9, rel=0.01)


def test_edge_fit_without_a_step_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        extract.edge_fit(time, np.full(time.size, 1e-3), 0.5e-6, 1.5e-6)


def test_compliance_of_a_linear_fall():
    voltage = np.linspace(2.0, 0.05, 400)
    current = 1.17e-3 * np.minimum(1.0, voltage / 0.4)
    assert extract.compliance_voltage(voltage, current, 1.17e-3) == pytest.approx(0.396, abs=1e-3)


def test_compliance_needs_a_falling_sweep_that_leaves_compliance():
    voltage = np.linspace(0.05, 2.0, 400)
    with pytest.raises(MeasureError):
        extract.compliance_voltage(voltage, np.full(400, 1e-3), 1e-3)
    with pytest.raises(MeasureError):
        extract.compliance_voltage(voltage[::-1], np.full(400, 1e-3), 1e-3)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

WEIGHTS = [0.0625, 0.125, 0.25, 0.51, 1.0, 2.0]   # bit 3 off, so a swap shows
ZERO = 0.001


def dac_run(path, swing=1.0):
    time = np.arange(0, 166e-6, 5e-9)
    codes = np.full(time.size, 63)
    for bit in range(6):
        codes[(time >= 90e-6 + 8e-6 * bit) & (time < 98e-6 + 8e-6 * bit)] = 1 << bit
    codes[(time >= 138e-6) & (time < 146e-6)] = 0
    dac = IREF * (ZERO + sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(WEIGHTS)))
    snk = np.full(time.size, VDD - 1.2)
    snk[(time >= 30e-6) & (time < 40e-6)] -= 0.5
    ramp = (time >= 45e-6) & (time < 85e-6)
    snk[ramp] = VDD - 1.2 - (VDD - 1.25) * (time[ramp] - 45e-6) / 40e-6
    enable = first_order(time, extract.DAC_ON_EDGE, 0.5e-6, 0.5e-6) \
        - first_order(time, extract.DAC_OFF_EDGE, 20e-9, 15e-9)
    dac = dac * enable
    sink = 10 * swing * dac * (1 + 2e-6 * (snk - (VDD - 1.2))) * np.minimum(1.0, snk / 0.4)
    supply = IREF * (2.0 + 3.9375 * enable)
    discharge = np.full(time.size, 0.1 / 44.0)
    write_wrdata(path, time, dac, sink, supply, discharge, snk, VDD * (enable > 0.5))


def test_dac_parameters_of_a_known_run(tmp_path):
    dac_run(tmp_path / "dac.dat")
    found = extract.dac_parameters(tmp_path / "dac.dat")
    for bit, weight in enumerate(WEIGHTS):
        assert found[f"dac_weight{bit}"] == pytest.approx(weight, rel=1e-6)
    assert found["dac_zero"] == pytest.approx(ZERO, rel=1e-6)
    assert found["sink_ratio"] == pytest.approx(10.0, rel=1e-6)
    assert found["sink_slope"] == pytest.approx(2e-6, rel=0.01)
    assert found["sink_vref"] == pytest.approx(VDD - 1.2, rel=1e-9)
    assert found["sink_compliance"] == pytest.approx(0.396, abs=2e-3)
    assert found["dac_on_delay"] == pytest.approx(0.5e-6, rel=0.02)
    assert found["dac_on_tau"] == pytest.approx(0.5e-6, rel=0.02)
    assert found["dac_off_delay"] == pytest.approx(20e-9, rel=0.05)
    assert found["dac_off_tau"] == pytest.approx(15e-9, rel=0.05)
    assert found["discharge_resistance"] == pytest.approx(44.0, rel=1e-6)
    assert found["overhead_idle"] == pytest.approx(2.0, rel=1e-6)
    assert found["overhead_dac"] == pytest.approx(3.9375, rel=1e-6)


def test_a_sink_that_gives_half_reads_a_ratio_of_five(tmp_path):
    dac_run(tmp_path / "dac.dat", swing=0.5)
    assert extract.dac_parameters(tmp_path / "dac.dat")["sink_ratio"] == pytest.approx(5.0, rel=1e-6)


EDGES = {"first_on": (45e-9, 2.5e-9), "first_off": (6e-9, 18e-9),
         "second_on": (44e-9, 2e-9), "second_off": (7e-9, 20e-9)}


def bridge_run(path, anodic=1.17e-3, cathodic=-1.17e-3):
    time = np.arange(0, 4.5e-6, 0.2e-9)
    first_on, first_off, second_on, second_off = extract.BRIDGE_EDGES
    load = cathodic * (first_order(time, first_on, *EDGES["first_on"])
                       - first_order(time, first_off, *EDGES["first_off"]))
    load += anodic * (first_order(time, second_on, *EDGES["second_on"])
                      - first_order(time, second_off, *EDGES["second_off"]))
    current = np.abs(load)
    ela = np.full(time.size, VDD)
    elb = np.full(time.size, VDD)
    snk = VDD - 1200.0 * np.full(time.size, 1.17e-3)
    first = (time >= first_on) & (time < second_on)
    second = time >= second_on
    elb[first] = VDD - 26.0 * current[first]
    ela[first] = elb[first] - 1000.0 * current[first]
    ela[second] = VDD - 26.0 * current[second]
    elb[second] = ela[second] - 1000.0 * current[second]
    phase = np.abs(load) > 0.5 * 1.17e-3
    snk[phase & first] = ela[phase & first] - 168.0 * current[phase & first]
    snk[phase & second] = elb[phase & second] - 168.0 * current[phase & second]
    control = 1.8 * (first_order(time, first_on - 0.5e-9, 0, 0.2e-9) - first_order(time, first_off - 0.5e-9, 0, 0.2e-9))
    shifted = VDD * (first_order(time, first_on + 10e-9, 0, 0.2e-9) - first_order(time, first_off + 12e-9, 0, 0.2e-9))
    write_wrdata(path, time, load, ela, elb, snk, control, shifted, np.full(time.size, VDD))


def test_bridge_parameters_of_a_known_run(tmp_path):
    bridge_run(tmp_path / "bridge.dat")
    found, rise, fall = extract.bridge_parameters(tmp_path / "bridge.dat", 1.8)
    assert found["top_resistance"] == pytest.approx(26.0, rel=1e-6)
    assert found["bottom_resistance"] == pytest.approx(168.0, rel=1e-6)
    assert found["dummy_resistance"] == pytest.approx(1200.0, rel=1e-6)
    assert found["gain_anodic"] == pytest.approx(1.0, rel=1e-9)
    for name, (delay, tau) in EDGES.items():
        assert found[f"{name}_delay"] + found[f"{name}_tau"] == pytest.approx(delay + tau, rel=0.01)
        assert found[f"{name}_tau"] == pytest.approx(tau, rel=0.05)
    # the control edges start 0.5 ns before the phase edges
    assert rise == pytest.approx(10.5e-9, abs=0.1e-9)
    assert fall == pytest.approx(12.5e-9, abs=0.1e-9)


def test_a_bridge_run_with_a_wrong_sign_fails(tmp_path):
    bridge_run(tmp_path / "bridge.dat", anodic=-1.17e-3)
    with pytest.raises(MeasureError):
        extract.bridge_parameters(tmp_path / "bridge.dat", 1.8)


def test_a_weaker_anodic_phase_reads_its_gain(tmp_path):
    bridge_run(tmp_path / "bridge.dat", anodic=0.585e-3)
    found, _, _ = extract.bridge_parameters(tmp_path / "bridge.dat", 1.8)
    assert found["gain_anodic"] == pytest.approx(0.5, rel=1e-6)


def test_missing_short_or_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        extract.dac_parameters(tmp_path / "none.dat")
    dac_run(tmp_path / "dac.dat")
    lines = (tmp_path / "dac.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        extract.dac_parameters(tmp_path / "short.dat")
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:10] + ["1.0e-6 nan"] + lines[10:]) + "\n")
    with pytest.raises(MeasureError):
        extract.dac_parameters(tmp_path / "garbled.dat")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def known_parameters():
    return extract.read_parameters(ROOT / "tests/cases/model_parameters.txt")


def test_parameter_file_round_trip(tmp_path):
    parameters = known_parameters()
    extract.write_parameters(tmp_path / "p.txt", parameters, "round trip")
    assert extract.read_parameters(tmp_path / "p.txt") == parameters


def test_parameter_file_missing_twice_or_unknown_fails(tmp_path):
    parameters = known_parameters()
    with pytest.raises(MeasureError):
        extract.read_parameters(tmp_path / "none.txt")
    text = (ROOT / "tests/cases/model_parameters.txt").read_text()
    for bad in (text.replace("sink_ratio", "sink_ration"), text + "sink_ratio 10\n",
                re.sub(r"(?m)^sink_ratio.*\n", "", text), re.sub(r"(?m)^sink_ratio.*$", "sink_ratio ten", text),
                re.sub(r"(?m)^sink_ratio.*$", "sink_ratio 10 11", text)):
        (tmp_path / "bad.txt").write_text(bad)
        with pytest.raises(MeasureError):
            extract.read_parameters(tmp_path / "bad.txt")
    del parameters["gain_anodic"]
    with pytest.raises(MeasureError):
        extract.write_parameters(tmp_path / "p.txt", parameters, "short")


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def run_model(tmp_path, rload=1e3, cload=0.0, parameters=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / f"model_{rload:g}_{cload:g}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", f"-Pmodel_tb.RLOAD={rload}", f"-Pmodel_tb.CLOAD={cload}",
                    "-o", image, ROOT / "model/stim_core_rn.sv", ROOT / "tests/rtl/model_tb.sv"],
                   check=True, capture_output=True, text=True)
    parameters = parameters or ROOT / "tests/cases/model_parameters.txt"
    done = subprocess.run(["vvp", "-n", image, f"+params={parameters}"], capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return done.returncode, values, log


FULL_SCALE = 10 * IREF * 3.9375


def test_model_phase_charges_and_currents(tmp_path):
    status, values, log = run_model(tmp_path)
    assert status == 0, log
    # each phase is 100 us, shortened by its onset and lengthened by its end
    assert values["q_first"] == pytest.approx(-FULL_SCALE * (100e-6 - 45e-9 + 30e-9), rel=1e-9)
    assert values["q_second"] == pytest.approx(FULL_SCALE * (100e-6 - 34e-9 + 12e-9), rel=1e-9)
    assert values["i_first"] == pytest.approx(-FULL_SCALE, rel=1e-12)
    assert values["i_second"] == pytest.approx(FULL_SCALE, rel=1e-12)
    assert values["overhead_first"] == pytest.approx(IREF * (2.0 + 3.9375), rel=1e-12)
    assert values["elb_first"] == pytest.approx(VDD - 25.0 * FULL_SCALE, rel=1e-12)
    assert values["ela_first"] == pytest.approx(VDD - 1025.0 * FULL_SCALE, rel=1e-12)
    assert values["q_end"] == pytest.approx(values["q_first"] + values["q_second"], abs=1e-18)


def test_model_compliance(tmp_path):
    status, values, log = run_model(tmp_path, rload=3e3)
    assert status == 0, log
    expected = FULL_SCALE * VDD / (0.6 + FULL_SCALE * 3050.0)
    assert values["i_first"] == pytest.approx(-expected, rel=1e-9)


def test_model_capacitor_and_discharge(tmp_path):
    status, values, log = run_model(tmp_path, cload=100e-9)
    assert status == 0, log
    assert values["v_first"] == pytest.approx(values["q_first"] / 100e-9, rel=1e-6)
    assert values["v_end"] == pytest.approx((values["q_first"] + values["q_second"]) / 100e-9, rel=1e-6)
    # 110 us of discharge through 1 kOhm and 50 Ohm, a time constant of 105 us
    assert values["v_decayed"] == pytest.approx(values["v_end"] * math.exp(-110 / 105), rel=1e-6)


def test_model_safe_stops_a_held_phase(tmp_path):
    status, values, log = run_model(tmp_path)
    assert status == 0, log
    assert values["i_held"] == pytest.approx(-FULL_SCALE, rel=1e-9)
    assert values["safe_lost"] == 1 and values["safe_back"] == 0
    assert values["i_safe"] == 0.0
    assert values["i_back"] == pytest.approx(-FULL_SCALE, rel=1e-9)


def test_model_safe_closes_the_discharge_switch(tmp_path):
    status, values, log = run_model(tmp_path, cload=100e-9)
    assert status == 0, log
    assert values["v_held"] == pytest.approx(-FULL_SCALE * (40e-6 - 45e-9) / 100e-9, abs=1e-4)
    # 40 us through 1 kOhm and 50 Ohm, a time constant of 105 us, once the
    # switches have opened
    assert values["v_safe"] == pytest.approx(values["v_held"] * math.exp(-40 / 105), rel=2e-3)
    assert values["i_safe"] == pytest.approx(-values["v_safe"] / 1050.0, rel=1e-9)


def test_model_safe_hysteresis(tmp_path):
    # typical trip 1.4525 V and release 1.4918 V of the supply bench
    status, values, log = run_model(tmp_path)
    assert status == 0, log
    assert values["safe_1v46_falling"] == 0
    assert values["safe_1v45_falling"] == 1
    assert values["safe_1v49_rising"] == 1
    assert values["safe_1v50_rising"] == 0


def test_model_fails_on_a_bad_parameter_file(tmp_path):
    status, _, _ = run_model(tmp_path, parameters=tmp_path / "none.txt")
    assert status != 0
    text = (ROOT / "tests/cases/model_parameters.txt").read_text()
    (tmp_path / "bad.txt").write_text(text.replace("sink_ratio", "sink_ration"))
    status, _, _ = run_model(tmp_path, parameters=tmp_path / "bad.txt")
    assert status != 0


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_code_differences_in_lsb():
    transistor = np.arange(64) * 18.6e-6
    model = {"cathodic": transistor.copy(), "anodic": transistor.copy()}
    model["cathodic"][35] += 0.5 * 18.6e-6
    model["anodic"][10] -= 2.0 * 18.6e-6
    found = records.code_differences(model, transistor, transistor[-1] + 0.25 * 18.6e-6)
    assert found["cathodic_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert found["cathodic_code"] == 35
    assert found["anodic_lsb"] == pytest.approx(2.0, rel=1e-9)
    assert found["anodic_code"] == 10
    assert found["anodic_full_scale_lsb"] == pytest.approx(0.25, rel=1e-9)


def test_code_differences_need_a_full_rising_sweep():
    model = {"cathodic": np.zeros(64), "anodic": np.zeros(64)}
    with pytest.raises(MeasureError):
        records.code_differences(model, np.zeros(63), 0.0)
    with pytest.raises(MeasureError):
        records.code_differences(model, -np.arange(64) * 1e-6, 0.0)


def test_exact_charges_from_the_marks():
    output = "\n".join([
        "mark dis 0 0",
        "mark bot_a 2.35e-05 1.0e-12",
        "mark bot_b 1.335e-04 -1.1728e-07",
        "mark dis 2.355e-04 1.0e-12",
    ])
    first, second = records.exact_charges(output)
    assert first == pytest.approx(1.1728e-07 + 1.0e-12, rel=1e-12)
    assert second == pytest.approx(1.1728e-07 + 1.0e-12, rel=1e-12)
    with pytest.raises(records.RecordError):
        records.exact_charges("mark bot_a 1 0\nmark dis 2 0\n")


def test_scaled_gains_give_each_polarity_its_charge():
    parameters = known_parameters()
    scaled = records.scaled_gains(parameters, [117.0e-9, 117.5e-9], [117.3e-9, 117.3e-9])
    assert scaled["gain_cathodic"] == pytest.approx(117.3 / 117.0, rel=1e-12)
    assert scaled["gain_anodic"] == pytest.approx(117.3 / 117.5, rel=1e-12)
    with pytest.raises(MeasureError):
        records.scaled_gains(parameters, [117.0e-9, -117.5e-9], [117.3e-9, 117.3e-9])


def test_anodic_full_scale_is_read_from_the_codes_log(tmp_path):
    (tmp_path / "run.log").write_text("ifs_ma = 1.17305\nifs_ma = 1.17304\n")
    assert records.anodic_full_scale(tmp_path / "run.log") == pytest.approx(1.17305e-3, rel=1e-12)
    (tmp_path / "run.log").write_text("ifs_ma = 1.17305\n")
    with pytest.raises(records.RecordError):
        records.anodic_full_scale(tmp_path / "run.log")


# ----------------------------------------------------------------------------
# Transistor pulse of the model bench
# ----------------------------------------------------------------------------

def test_pulse_deck_names_the_sequencer_without_a_folder(tmp_path):
    # ngspice lowercases sim_args, so a run folder with capitals lost the sequencer
    import bench

    folder = tmp_path / "Run"
    folder.mkdir()
    deck = bench.pulse_deck(folder, "header.spice", "cells.spice", "", 20)
    model = [line for line in deck.read_text().splitlines() if line.startswith(".model sequencer")]
    assert model and all('sim_args=["stim_seq_cosim.vvp"]' in line for line in model), model
    assert (folder / "stim_seq_cosim.vvp").is_file()
    assert re.search(r"(?m)^\.param width=20$", deck.read_text())
    # SAFE_L of the stage reaches the sequencer, as in the pulse bench
    assert re.search(r"(?m)^aadc \[rst_n safe_l trig$", deck.read_text())


def test_pulse_deck_takes_the_extracted_stage_from_the_netlist(tmp_path):
    # stim_core defined twice would leave ngspice to pick one
    import bench

    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt stim_core VDDH VDDL VSS\n.ends stim_core\n")
    deck = bench.pulse_deck(tmp_path, "header.spice", str(cells), "", 20)
    stage = tmp_path / "stage_extracted.inc"
    assert f".include {stage}" in deck.read_text().splitlines()
    text = stage.read_text()
    assert "stim_core.spice" not in text
    assert re.search(r"(?m)^xdut vddh vddl 0 iref ela elb", text)
    assert re.search(r"(?m)^xbuf_d0 ", text)

    plain = tmp_path / "plain"
    plain.mkdir()
    (plain / "cells.spice").write_text(".subckt dac6 VDDH\n.ends dac6\n")
    deck = bench.pulse_deck(plain, "header.spice", str(plain / "cells.spice"), "", 20)
    assert not (plain / "stage_extracted.inc").exists()
    assert any(line.endswith("benches/stage.inc") for line in deck.read_text().splitlines())
