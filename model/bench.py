#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  model bench: block runs, model pulses, transistor pulse
# ----------------------------------------------------------------------------
"""Command of the model bench, run by signoff at each corner."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
from measure import MeasureError, pulse_figures, wrdata_signals  # noqa: E402

COSIM = ROOT / "build" / "rtl" / "stim_seq_cosim.vvp"
MODEL_SOURCES = ["rtl/stim_seq.sv", "model/stim_core_rn.sv", "model/pulse_tb.sv"]
SHORT_WIDTH = 20
FULL_WIDTH = 100
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def note(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log):
    """Run a child in folder with its output in log; a failure raises."""
    start = child_seconds()
    with open(folder / log, "w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    seconds = child_seconds() - start
    if status != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {status}, see {folder / log}")
    return seconds


def ngspice(deck, folder):
    """Run one deck; ngspice errors and a missing compatibility mode fail."""
    log = deck.with_suffix(".log").name
    seconds = run(["ngspice", "-b", deck.name], folder, log)
    text = (folder / log).read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "Unable to open" in line or "mismatched XSPICE/co-simulator" in line]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    if "Compatibility modes selected: hs a" not in text:
        raise BenchError(f"{deck.name}: ngspice did not read the .spiceinit of the run folder")
    return seconds


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def standard_cell(name):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not library.is_file():
        raise BenchError(f"{library}: no such file")
    match = re.search(rf"^\.subckt {name} .*?^\.ends", library.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{name} is not in {library}")
    return match.group(0)


def block_deck(folder, source, header, netlist, cells):
    """A block deck with the corner's models and netlists in front."""
    body = (ROOT / source).read_text().splitlines()
    deck = folder / Path(source).name
    lines = [body[0], f".include {header}", f".include {netlist}", cells] + body[1:]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def defines(netlist, name):
    """Whether a netlist file holds the subcircuit name."""
    path = Path(netlist)
    if not path.is_file():
        return False
    return re.search(rf"^\.subckt\s+{name}\s", path.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE) is not None


def stage_include(folder, netlist):
    """The pulse bench's stage include, as signoff would resolve it.

    signoff drops a deck's own copy of a listed cell. Where the netlist holds
    the extracted stim_core, the copy of the stage written here leaves out
    the schematic's include, so that stim_core is defined once.
    """
    benches = ROOT / "benches"
    if not defines(netlist, "stim_core"):
        return benches / "stage.inc"
    core = (benches / "core.inc").read_text().replace(".include dut.inc", "")
    dut = (benches / "dut.inc").read_text().replace(".include ../spice/stim_core.spice", "")
    stage = folder / "stage_extracted.inc"
    stage.write_text(f".include {benches / 'supplies.inc'}\n{core}\n{dut}\n")
    return stage


def pulse_deck(folder, header, netlist, cells, width):
    """The pulse bench at a given width, as signoff would run it."""
    text = (ROOT / "benches" / "pulse.sp").read_text()
    stage = stage_include(folder, netlist)
    replacements = [
        (r"^\.include stage\.inc$", f".include {stage}"),
        (r"^\.param width=100$", f".param width={width}"),
        (r"\$ROOT/build/rtl/stim_seq_cosim\.vvp", COSIM.name),
    ]
    for pattern, value in replacements:
        text, count = re.subn(pattern, lambda _: value, text, flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"benches/pulse.sp has no line that matches {pattern}")
    # ngspice lowercases the path in sim_args, so the sequencer is copied
    # beside the deck and named without a folder
    if not COSIM.is_file():
        raise BenchError(f"{COSIM}: no such file (make rtl builds it)")
    shutil.copy(COSIM, folder / COSIM.name)
    lines = text.splitlines()
    deck = folder / f"pulse_width{width}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", cells] + lines[1:]) + "\n")
    return deck


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_pulse(folder, program, parameters, width, vdd, vddl):
    data = folder / f"model_width{width}.dat"
    stop = 70 + 2 * width
    command = ["vvp", "-n", program.name, f"+params={parameters.name}", f"+dump={data.name}",
               f"+width={width}", "+amp=63", "+gap=10", "+dis_len=50", f"+stop_us={stop}",
               f"+vdd={vdd}", f"+vddl={vddl}"]
    seconds = run(command, folder, f"model_width{width}.log")
    return data, seconds


def phase_charges(data):
    """Charge of each phase in nC, by the pulse bench's measurement."""
    time, (load, supply, clock, first, second) = wrdata_signals(data, 5)
    return pulse_figures(time, load, supply, clock, first, second, 0.9)["phase_charge_nc"]


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddl = float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError) as error:
        print(f"model bench: error: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 1

    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        # the control buffer comes from the netlist where it is a listed cell
        buffer = "" if defines(netlist, "sky130_fd_sc_hd__buf_2") else standard_cell("sky130_fd_sc_hd__buf_2")
        cost = {}

        # Block runs and parameters
        dac = block_deck(folder, "model/dac_block.sp", header, netlist, "")
        cost["DAC and sink block"] = ngspice(dac, folder)
        bridge = block_deck(folder, "model/bridge_block.sp", header, netlist, buffer)
        cost["bridge block"] = ngspice(bridge, folder)
        parameters = extract.stage_parameters(folder / "dac_block.dat", folder / "bridge_block.dat", vddl)
        parameter_file = folder / "model_parameters.txt"
        extract.write_parameters(parameter_file, parameters,
                                 f"stim_core_rn parameters from the block runs at {corner}\n"
                                 "written by model/bench.py")

        # Model, width 20 and 100
        program = folder / "pulse_tb.vvp"
        cost["model build"] = run(["iverilog", "-g2012", "-s", "pulse_tb", "-o", str(program)]
                                  + [str(ROOT / source) for source in MODEL_SOURCES], folder, "iverilog.log")
        short_data, cost["model, width 20"] = model_pulse(folder, program, parameter_file, SHORT_WIDTH, vdd, vddl)
        full_data, cost["model, width 100"] = model_pulse(folder, program, parameter_file, FULL_WIDTH, vdd, vddl)
        model_short = phase_charges(short_data)
        model_full = phase_charges(full_data)

        # Transistors, width 20
        deck = pulse_deck(folder, header, netlist, buffer, SHORT_WIDTH)
        cost["transistor pulse, width 20"] = ngspice(deck, folder)
        transistor = phase_charges(folder / "pulse.dat")
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1

    for name, seconds in cost.items():
        note(f"{name} took {seconds:.1f} s of CPU")
    errors = []
    for phase, (model, reference) in enumerate(zip(model_short, transistor), 1):
        if not reference > 0:
            print(f"model bench: error: phase {phase} of the transistor pulse carries {reference:.4g} nC",
                  file=sys.stderr)
            return 1
        errors.append(abs(model - reference) / reference * 100)
    for value in errors:
        print(f"charge_error_pct = {value:.6g}")
    for value in model_full:
        print(f"phase_charge_nc = {value:.6g}")
    for value in transistor:
        print(f"transistor_charge20_nc = {value:.6g}")
    for value in model_short:
        print(f"model_charge20_nc = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
