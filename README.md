# Torvel

Torvel is the biphasic current output stage of an implantable hypoglossal
nerve stimulator in SKY130. A 6-bit PMOS current-steering DAC sets a reference
of up to 117 uA, an NMOS regulated-cascode sink mirrors it 1:10 into the
electrodes, and an H-bridge of 5 V switches steers the current through the
electrode load in either direction. The sink's auxiliary amplifier is a
single-stage PMOS-input differential pair, and between the two phases a dummy
leg carries the sink current to VDDH, so the cascode loop never opens and the
DAC never switches at a phase edge. Thirteen cross-coupled level shifters bring
the 1.8 V controls up to VDDH, a passive-discharge switch shorts the electrodes
after each pulse, and a SystemVerilog sequencer runs the phases. Every device
is a g5v0d10v5 transistor or a kit resistor or capacitor. VDDH is 3.0 V to
3.6 V, VDDL is 1.62 V to 1.98 V, and the range of temperature is -20 C to
85 C.

## 1. Block diagram

```
 IREF (29.8 uA drawn from the pin)
   |
 +-v------------+  IOUT   +----------------+  SNK   +-------------------+  ELA
 | dac6         |-------->| rgc_sink       |<-------| hbridge           |------+
 | 63 units     |         | 1:10 mirror    |        | 2 top PMOS        |      |
 | dump branch  |--VBP--->| aux amp (PMOS  |        | 2 bottom NMOS     |   electrode
 | SAFE detect  |         | input pair)    |        | dummy leg to VDDH |    load
 +--------------+         +----------------+        +-------------------+      |
    ^  ^   |VBN, SAFE (to every level shifter)         ^        discharge ----+  ELB
    |  |                                               |        (ELA to ELB)
 D[5:0] DAC_EN                      TOP_A TOP_B BOT_A BOT_B DUMMY       DIS
    \___________ 13 level shifters (VDDL to VDDH) ________________________/
                                    ^
                       stim_seq (SystemVerilog, VDDL, 1 MHz clock)
```

## 2. Results

RESULTS_TABLE

## 3. Commands

The main job runs one full-scale pulse at typical from reset, with the
sequencer in ngspice through d_cosim and Icarus, and plots the load current and
SNK into `doc/pulse_tt.png`:

    make pulse

The tests of the measurement code, of the latch check and of the build are run
by:

    make test

`make signoff` runs the whole sign-off, `signoff run signoff/torvel.toml`.

## 4. Tools

The project needs ngspice 45 with its XSPICE code models (d_cosim and the
Icarus shim), Icarus Verilog, Yosys, the SKY130 PDK under `PDK_ROOT`, Python 3
with NumPy, Matplotlib and pytest, and `signoff`, the sign-off command of the
project. `.ci/run` installs the Python packages and checks for the rest. The
last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the list of open items,
`signoff/pending`, which CI prints.

## 5. Repository

The repository is arranged as below.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file: `dac6`, `rgc_sink`, `hbridge`, `lvlshift`, `discharge`, `stim_core` |
| `rtl/` | `stim_seq.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks `codes`, `compliance`, `rout`, `loop`, `pulse`, their shared includes, and `measure.py` |
| `signoff/` | `torvel.toml`, the locked `torvel.limits.toml`, and `pending` |
| `tests/` | tests of the measurement code and of the latch check, their cases, and planted faults |
| `doc/` | design review, design notes and plots |
