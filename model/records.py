#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  long records of the real-number model, outside CI
# ----------------------------------------------------------------------------
"""Records that the model makes in place of long transistor runs.

codes: every code in both polarities against the codes bench's sweep.
train: pulses at 2 kHz for 1 s, each polarity scaled to the phase charges of
the transistor pulse, and the DC current left in the electrode.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
from measure import CODES, MeasureError, pulse_figures, read_columns, wrdata_signals  # noqa: E402

RATE = 2000.0                    # pulses a second
TRAIN = 1.0                      # s
ELECTRODE_CAPACITANCE = 400e-9   # F, as in the reset bench


class RecordError(Exception):
    pass


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"{' '.join(map(str, command))} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def build(folder, top, sources, defines=()):
    image = folder / f"{top}{''.join('_' + d.split('=')[0].split('.')[-1] for d in defines)}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [f"-P{d}" for d in defines]
        + [str(ROOT / source) for source in sources], folder)
    return image


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def anodic_full_scale(log):
    """The anodic full scale that the codes bench prints first, in A."""
    values = re.findall(r"(?m)^ifs_ma = (\S+)$", Path(log).read_text())
    if len(values) != 2:
        raise RecordError(f"{log}: expected two ifs_ma lines, found {len(values)}")
    return float(values[0]) * 1e-3


def code_differences(model, transistor, anodic):
    """Largest differences in LSB of the transistors' end-point LSB.

    model holds the model's cathodic and anodic currents, codes 0 to 63, as
    magnitudes; transistor the codes bench's cathodic sweep; anodic its
    anodic full scale.
    """
    transistor = np.asarray(transistor, dtype=float)
    if transistor.shape != (CODES,):
        raise MeasureError(f"{transistor.size} transistor codes, expected {CODES}")
    lsb = (transistor[-1] - transistor[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the transistor sweep has no positive LSB")
    cathodic = np.abs(np.asarray(model["cathodic"]) - transistor) / lsb
    against_cathodic = np.abs(np.asarray(model["anodic"]) - transistor) / lsb
    full_scale = abs(model["anodic"][-1] - anodic) / lsb
    return {
        "cathodic_lsb": float(np.max(cathodic)),
        "cathodic_code": int(np.argmax(cathodic)),
        "anodic_lsb": float(np.max(against_cathodic)),
        "anodic_code": int(np.argmax(against_cathodic)),
        "anodic_full_scale_lsb": float(full_scale),
        "lsb_ua": lsb * 1e6,
    }


def read_model_codes(path):
    table = read_columns(path, 3)
    model = {}
    for polarity, name in ((1, "cathodic"), (0, "anodic")):
        rows = table[table[:, 0] == polarity]
        if not np.array_equal(rows[:, 1], np.arange(CODES)):
            raise MeasureError(f"{path}: the {name} codes are not 0 to 63 in order")
        model[name] = np.abs(rows[:, 2])
    return model


def codes_command(arguments):
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    extract.read_parameters(arguments.parameters)
    image = build(folder, "codes_tb", ["model/stim_core_rn.sv", "model/codes_tb.sv"])
    run(["vvp", "-n", str(image), f"+params={Path(arguments.parameters).resolve()}", "+out=model_codes.dat",
         f"+vdd={arguments.vdd}", f"+vddl={arguments.vddl}"], folder)
    model = read_model_codes(folder / "model_codes.dat")
    sweep = read_columns(arguments.codes, 2)
    if not np.array_equal(sweep[:, 0], np.arange(CODES)):
        raise MeasureError(f"{arguments.codes}: codes are not 0 to 63 in order")
    found = code_differences(model, sweep[:, 1], anodic_full_scale(arguments.log))
    print(f"lsb_ua = {found['lsb_ua']:.6g}")
    print(f"cathodic_difference_lsb = {found['cathodic_lsb']:.6g}")
    print(f"cathodic_worst_code = {found['cathodic_code']}")
    print(f"anodic_difference_lsb = {found['anodic_lsb']:.6g}")
    print(f"anodic_worst_code = {found['anodic_code']}")
    print(f"anodic_full_scale_difference_lsb = {found['anodic_full_scale_lsb']:.6g}")
    print(f"largest_difference_lsb = {max(found['cathodic_lsb'], found['anodic_lsb']):.6g}")


# ----------------------------------------------------------------------------
# Train
# ----------------------------------------------------------------------------

def phase_charges(path):
    """Charges of the two phases, in C, at the measurement's full precision."""
    time, (load, supply, clock, first, second) = wrdata_signals(path, 5)
    figures = pulse_figures(time, load, supply, clock, first, second, 0.9)
    return [value * 1e-9 for value in figures["phase_charge_nc"]]


def exact_charges(output):
    """Charges of the two phases in C from the model's own q_load, read at the
    phase marks of one pulse: BOT_A rising, BOT_B rising, DIS rising after it.

    These are the windows of the pulse measurement, and exact, where a
    measurement on the written waveform adds trapezoid errors of some 0.1 pC.
    """
    marks = re.findall(r"(?m)^mark (\w+) (\S+) (\S+)$", output)
    charge = {}
    for name, _, value in marks:
        if name == "dis" and "bot_b" not in charge:
            continue
        charge.setdefault(name, float(value))
    if sorted(charge) != ["bot_a", "bot_b", "dis"]:
        raise RecordError(f"the pulse printed the marks {[name for name, _, _ in marks]}")
    return [charge["bot_a"] - charge["bot_b"], charge["dis"] - charge["bot_b"]]


def scaled_gains(parameters, model, transistor):
    """Polarity gains that give the model the transistors' phase charges.

    The pulse is cathodic first. The load current of each phase is its gain
    times the sink current, so each charge scales with its own gain.
    """
    for name, value in (("model", model), ("transistor", transistor)):
        if len(value) != 2 or not all(charge > 0 for charge in value):
            raise MeasureError(f"the {name} phase charges {value} are not two positive values")
    scaled = dict(parameters)
    scaled["gain_cathodic"] = parameters["gain_cathodic"] * transistor[0] / model[0]
    scaled["gain_anodic"] = parameters["gain_anodic"] * transistor[1] / model[1]
    return scaled


def end_charge(output):
    found = re.findall(r"q_load (\S+) C", output)
    if len(found) != 1:
        raise RecordError(f"the train printed no final charge:\n{output}")
    return float(found[0])


def train_command(arguments):
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = extract.read_parameters(arguments.parameters)
    sources = ["rtl/stim_seq.sv", "model/stim_core_rn.sv", "model/pulse_tb.sv"]
    supplies = [f"+vdd={arguments.vdd}", f"+vddl={arguments.vddl}"]

    # Polarity gains from the transistor pulse of width 100
    transistor = phase_charges(arguments.pulse)
    image = build(folder, "pulse_tb", sources)
    model = exact_charges(run(["vvp", "-n", str(image), f"+params={Path(arguments.parameters).resolve()}",
                               "+marks=1"] + supplies, folder))
    scaled = scaled_gains(parameters, model, transistor)
    extract.write_parameters(folder / "train_parameters.txt", scaled,
                             f"{arguments.parameters} with each polarity's gain set from the phase charges\n"
                             f"of {arguments.pulse}, written by model/records.py")
    check = exact_charges(run(["vvp", "-n", str(image), "+params=train_parameters.txt", "+marks=1"] + supplies,
                              folder))
    for phase in range(2):
        if abs(check[phase] - transistor[phase]) > 1e-9 * transistor[phase]:
            raise RecordError(f"phase {phase + 1} of the scaled model carries {check[phase]:.9e} C "
                              f"against {transistor[phase]:.9e} C")

    # Trains into the resistor alone, and into the resistor and capacitor
    pulses = [f"+pulses={int(RATE * TRAIN)}", f"+period_us={1e6 / RATE}", f"+stop_us={TRAIN * 1e6 + 5}"]
    resistive = end_charge(run(["vvp", "-n", str(image), "+params=train_parameters.txt"] + pulses + supplies,
                               folder))
    capacitive_image = build(folder, "pulse_tb", sources, [f"pulse_tb.CLOAD={ELECTRODE_CAPACITANCE}"])
    capacitive = end_charge(run(["vvp", "-n", str(capacitive_image), "+params=train_parameters.txt"] + pulses
                                + supplies, folder))

    print(f"transistor_phase_charge_nc = {transistor[0] * 1e9:.9g}")
    print(f"transistor_phase_charge_nc = {transistor[1] * 1e9:.9g}")
    print(f"net_charge_pc = {(transistor[1] - transistor[0]) * 1e12:.6g}")
    print(f"gain_cathodic = {scaled['gain_cathodic']:.9g}")
    print(f"gain_anodic = {scaled['gain_anodic']:.9g}")
    print(f"dc_current_resistive_na = {resistive / TRAIN * 1e9:.6g}")
    print(f"dc_current_capacitive_na = {capacitive / TRAIN * 1e9:.6g}")
    print(f"residual_voltage_uv = {capacitive / ELECTRODE_CAPACITANCE * 1e6:.6g}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="every code in both polarities against the codes bench")
    codes.add_argument("--parameters", required=True)
    codes.add_argument("--codes", required=True, help="codes.dat of the codes bench")
    codes.add_argument("--log", required=True, help="run.log of the codes bench")
    codes.set_defaults(run=codes_command)
    train = commands.add_parser("train", help="2 kHz for 1 s, DC current left in the electrode")
    train.add_argument("--parameters", required=True)
    train.add_argument("--pulse", required=True, help="pulse.dat of the pulse bench")
    train.set_defaults(run=train_command)
    for command in (codes, train):
        command.add_argument("--out", required=True)
        command.add_argument("--vdd", type=float, default=3.3)
        command.add_argument("--vddl", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasureError, RecordError, OSError) as error:
        print(f"records.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
