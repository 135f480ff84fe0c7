# ----------------------------------------------------------------------------
# test_cosim_decks.py  the sequencer's vectors in the d_cosim decks
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/pulse.sp", "benches/supply.sp"]
PORTS = ["clk", "rst_n", "safe", "trig"]


def wrapper_inputs():
    """Width of the wrapper's input vector and the bit of each named port."""
    text = (ROOT / "rtl/stim_seq_cosim.sv").read_text()
    width = re.search(r"input\s+logic\s+\[(\d+):0\]\s+in_bits", text)
    assert width, "the wrapper has no in_bits vector"
    bits = {name: int(bit) for name, bit in re.findall(r"\.(\w+)\s*\(in_bits\[(\d+)\]\)", text)}
    return int(width.group(1)) + 1, bits


def instance(text, name):
    """Nodes of each bracketed vector of one XSPICE instance, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"(?m)^{name}\s+(.*)$", joined)
    assert line, f"no instance {name}"
    return [vector.split() for vector in re.findall(r"\[([^\]]*)\]", line.group(1))]


@pytest.mark.parametrize("deck", DECKS)
def test_sequencer_vector_matches_the_wrapper(deck):
    width, bits = wrapper_inputs()
    # The Icarus shim drops inputs past 32 bits
    assert width <= 32
    text = (ROOT / deck).read_text()
    inputs, _ = instance(text, "aseq")
    assert len(inputs) == width
    # The first node is the most significant bit
    for port in PORTS:
        assert inputs[width - 1 - bits[port]] == f"s_{port}", (port, inputs)


@pytest.mark.parametrize("deck", DECKS)
def test_safe_l_of_the_stage_feeds_the_sequencer(deck):
    text = (ROOT / deck).read_text()
    analog, digital = instance(text, "aadc")
    assert len(analog) == len(digital)
    assert dict(zip(digital, analog))["s_safe"] == "safe_l"
    # stim_core names SAFE_L last, and the stage's instance feeds it to safe_l
    dut = re.sub(r"\n\+", " ", (ROOT / "benches/dut.inc").read_text())
    assert re.search(r"(?m)^xdut .* safe_l stim_core$", dut)
    core = re.sub(r"\n\+", " ", (ROOT / "spice/stim_core.spice").read_text())
    assert re.search(r"(?m)^\.subckt stim_core .* SAFE_L$", core)
