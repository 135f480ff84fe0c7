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

The figures below come from one whole `signoff run signoff/torvel.toml` of
2026-12-20 on commit aad35c8, 42 minutes on 8 cores and 294 CPU minutes, with
every block simulated from its schematic (no block is drawn yet). Each worst
value names the corner where it was found. The run ended SIGNOFF OPEN, because
the rows of the model, the sequencer's own benches and the flow are not built
yet and stand in `signoff/pending`.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| (1) fs_current | full scale into 1 kOhm, each polarity | 1.1115 to 1.2285 mA | 1.1682 to 1.1773 mA | ss_cold, ff_hot | met, schematic |
| (1) fs_current_mismatch | same, 30 samples a corner | 1.1115 to 1.2285 mA | 1.1503 to 1.1894 mA | ss_cold sample 11 | met, schematic |
| (2) compliance | full scale, 1.8 kOhm against 1 kOhm, VDDH 3.0 V | -2 to 2 % | -0.0005 % (SNK 0.81 V) | ff_hot, 85 C | met, schematic |
| (3) rout | output impedance, SNK at its row (2) voltage | at least 10 MOhm | 61.3 MOhm | ss_cold, 85 C | met, schematic |
| (4) settling | within 1 LSB after each phase edge | at most 1000 ns | 39.0 ns | ss_cold | met, schematic |
| (5) charge_balance | net charge of one pulse | at most 1 % | 0.0013 % | ff_hot | met, schematic |
| (6) dnl | largest DNL, 30 samples a corner | at most 0.5 LSB | 0.123 LSB | ss_cold sample 12 | met, schematic |
| (7) overhead | supply current beyond the load | at most 350 uA | 176.9 uA | tt | met, schematic |
| stretch rout_stretch | output impedance at typical | at least 100 MOhm | 235.6 MOhm | tt | met, schematic |
| stretch settling_stretch | settling | at most 300 ns | 39.0 ns | ss_cold | met, schematic |
| function_typical | charge of each phase, from reset | 111.15 to 122.85 nC | 117.31 nC | tt | met, schematic |
| function | charge of each phase, from reset | 111.15 to 122.85 nC | 116.82 to 117.73 nC | ss_cold, ff_hot | met, schematic |
| cascode_loop | phase margin at codes 1, 8, 63 | at least 45 deg | 72.7 deg (code 1) | tt, -20 C | met, schematic |
| sequencer_reset | unknown outputs after reset | 0 | not built | | pending |
| sequencer_bench, sequencer_checks | self-checking bench | 0 failures, 1 check | not built | | pending |
| model_agreement | model against transistors | at most 2 % | not built | | pending |
| flow_setup, flow_hold, flow_routed | OpenROAD flow | slack at least 0, no violation | not built | | pending |

The same run gives the figures below, which no row limits. The unity-gain
frequency of the cascode loop is 5.7 MHz to 7.7 MHz, the pair margin of the
auxiliary amplifier is at least 0.20 V (ss_cold, 85 C, code 63), and the INL
is at most 0.004 LSB without mismatch. The planted fault (the auxiliary
amplifier's inputs swapped) fails fs_current at every corner, as it must.

## 3. Commands

The main job runs one full-scale pulse at typical from reset, with the
sequencer in ngspice through d_cosim and Icarus, and plots the load current and
SNK into `doc/pulse_tt.png`:

    make pulse

The plot below was made by `make pulse` on commit ef944c7. It shows the cathodic
phase (negative from ELA to ELB), the gap with the dummy leg carrying the sink
current, the anodic phase, and the discharge, after which no current flows
through the load. That run gives 117.31 nC in each phase, a net charge of
0.0013% and settling of 33 ns to 35 ns.

![Full-scale pulse at typical](doc/pulse_tt.png)

The tests of the measurement code, of the latch check and of the sequencer's
trigger cases are run by:

    make test

`make signoff` runs the whole sign-off, `signoff run signoff/torvel.toml`.

## 4. Tools

The project needs ngspice 45 with its XSPICE code models (d_cosim and the
Icarus shim), Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, Python 3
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
| `tests/` | tests of the measurement code, the latch check and the sequencer's trigger cases, their cases, and planted faults |
| `doc/` | design review, design notes and plots |
