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
85 C. The core (hbridge, lvlshift and rgc_sink) is drawn by one klayout.db
script, and every row of the sign-off is judged with the three blocks
extracted from their layout; dac6, discharge and the control buffers are
simulated from their schematics.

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

## 2. Operation

The sequencer runs each pulse through the phases below, their lengths in
cycles of its 1 MHz clock, shown for a cathodic first phase (anodic_first
low). The cathodic current flows from ELB to ELA. A top switch holds both
electrodes near VDDH from ARM to SECOND, so at each phase onset only a bottom
switch swings an electrode, and the dummy leg carries the sink current
whenever no diagonal does, so the DAC never switches at a phase edge.

| Phase | Length in cycles | DAC_EN | Tops | Bottoms | DUMMY | DIS |
|---|---|---|---|---|---|---|
| IDLE (and reset) | until trig rises | 0 | none | none | 0 | 1 |
| ARM | 16 | 1 | TOP_A | none | 1 | 0 |
| FIRST | width | 1 | TOP_B | BOT_A | 0 | 0 |
| GAP | gap (0 runs as 1) | 1 | TOP_B | none | 1 | 0 |
| SECOND | width | 1 | TOP_A | BOT_B | 0 | 0 |
| TAIL | 2 | 1, then 0 | none | none | 1 | 0 |
| DISCHARGE | dis_len | 0 | none | none | 0 | 1 |

With anodic_first high, A and B trade places. D[5:0] carries amp from ARM
to TAIL and 0 otherwise. Only a rising edge of trig seen in IDLE starts a
pulse, and settings are taken at its start.

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone of commit
7bd34d4, on 2026-12-21, with an empty HOME: its `signoff run` of the stage took
2,567 s on 8 cores with four runs at once, and the whole `.ci/run` took 166.2
CPU minutes. hbridge, lvlshift and rgc_sink are extracted from their layout
in every bench; dac6, discharge and the control buffers are simulated from
their schematics, and the codes bench drives the stage's controls without
the buffers (design notes section 6.4). Each worst value names the corner where it was found. The
stage's run ended SIGNOFF OPEN, because the rows of the model, the
sequencer's own benches and the flow are not built yet and stand in
`signoff/pending`; the three drawn blocks' configurations ended SIGNOFF PASS.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| (1) fs_current | full scale into 1 kOhm, each polarity | 1.1115 to 1.2285 mA | 1.1682 to 1.1773 mA | ss_cold, ff_hot | met |
| (1) fs_current_mismatch | same, 30 samples a corner | 1.1115 to 1.2285 mA | 1.1571 to 1.1881 mA | ff_hot sample 30 | met |
| (2) compliance | full scale, 1.8 kOhm against 1 kOhm, VDDH 3.0 V | -2 to 2 % | -0.0005 % | ff_hot, 85 C | met |
| (3) rout | output impedance, SNK at its row (2) voltage | at least 10 MOhm | 60.4 MOhm | ss_cold, 85 C | met |
| (4) settling | within 1 LSB after each phase edge | at most 1000 ns | 57.4 ns | ss_cold | met |
| (5) charge_balance | net charge of one pulse | at most 1 % | 0.0007 % | ss_cold | met |
| (6) dnl | largest DNL, 30 samples a corner | at most 0.5 LSB | 0.168 LSB | ss_cold sample 23 | met |
| (7) overhead | supply current beyond the load | at most 350 uA | 176.9 uA | tt | met |
| stretch rout_stretch | output impedance at typical | at least 100 MOhm | 230.2 MOhm | tt | met |
| stretch settling_stretch | settling | at most 300 ns | 57.4 ns | ss_cold | met |
| function_typical | charge of each phase, from reset | 111.15 to 122.85 nC | 117.28 nC | tt | met |
| function | charge of each phase, from reset | 111.15 to 122.85 nC | 116.80 to 117.71 nC | ss_cold, ff_hot | met |
| cascode_loop | phase margin at codes 1, 8, 63 | at least 45 deg | 69.2 deg | ff_hot, -20 C | met |
| supply_safe_current | load current while SAFE is high | at most 18.6 uA | 0.46 uA | ss_cold | met |
| supply_off_time | SAFE trip to load under 1 LSB | at most 10000 ns | 7.6 ns | ff_hot | met |
| supply_trip | VDDL at which SAFE trips | 1.35 to 1.55 V | 1.4495 to 1.4587 V | ff_hot, ss_cold | met |
| supply_release | VDDL at which SAFE releases | at most 1.62 V | 1.4942 V | ff_hot | met |
| reset_residue | electrode 3 ms after a reset in GAP | at most 10 mV | 0.21 mV | tt | met |
| sequencer_reset | unknown outputs after reset | 0 | not built | | pending |
| sequencer_bench, sequencer_checks | self-checking bench | 0 failures, 1 check | not built | | pending |
| model_agreement | model against transistors | at most 2 % | not built | | pending |
| flow_setup, flow_hold, flow_routed | OpenROAD flow | slack at least 0, no violation | not built | | pending |

The five rows from supply_safe_current to reset_residue are the stage's own,
not the specification's. The same run
gives the figures below, which no row limits. The unity-gain frequency of the
cascode loop is 5.05 MHz to 6.94 MHz, the pair margin of the auxiliary
amplifier is at least 0.20 V (ss_cold, 85 C, code 63), and the INL is at most
0.0036 LSB without mismatch. Through the reset bench's 1 kOhm and 400 nF the
electrode holds 0.292 V to 0.294 V at the reset and decays with a time
constant of 411 us to 414 us. The planted fault of the stage (the auxiliary
amplifier's inputs swapped, in schematic and layout) fails fs_current, and
that of the sink's own configuration (the pair's n-well tied to its tail in
the layout) fails LVS, as they must.

The CPU time of `.ci/run`, which it prints last, stays above the budget of
150 CPU minutes, and `signoff/pending` records it as `ci_time` (design notes
section 6.4).

## 4. Drawn core

`layout/core.py`, run by a Python with the klayout module, writes
`build/gds/hbridge.gds`, `lvlshift.gds` and `rgc_sink.gds`. Its drawing
functions (a multi-finger MOS of each kind, a tap ring, a via stack, a poly
and a metal resistor, a MIM capacitor) are in `layout/devices.py`, and each
block's placement is a module of its own. Each block has a configuration of
its own (`signoff/hbridge.toml`, `lvlshift.toml`, `rgc_sink.toml`): both DRC
decks (KLayout and Magic), LVS with Magic and Netgen, and one row on the
block alone at the three corners of the locked limits. Design notes section
7 gives the wire sizing and its sums.

| Block | Area | Row of its own configuration |
|---|---|---|
| hbridge | 20,842 um2 | on-resistance of each switch, at most 43 Ohm |
| lvlshift (one of 13) | 727.14 um2 | delay at VDDL 1.62 V and VDDH 3.6 V, at most 30 ns |
| rgc_sink | 30,525 um2 | phase margin at code 1, at least 45 deg |

The areas are those that `signoff run` printed in the run of section 3. The
views below are made by `make views`.

![hbridge](doc/layout_hbridge.png)
![lvlshift](doc/layout_lvlshift.png)
![rgc_sink](doc/layout_rgc_sink.png)

## 5. Commands

The main job runs one full-scale pulse at typical from reset, with the
sequencer in ngspice through d_cosim and Icarus, and plots the load current and
SNK into `doc/pulse_tt.png`:

    make pulse

The plot below was made by `make pulse` on commit 1c43159, with the drawn core
extracted. It shows the cathodic phase (negative from ELA to ELB), the gap
with the dummy leg carrying the sink current, the anodic phase, and the
discharge, after which no current flows through the load. That run gives
117.28 nC in each phase, a net charge of 0.00052%, settling of 47 ns to 51 ns,
and a peak of 1.1747 mA in the first microsecond of each phase.

![Full-scale pulse at typical](doc/pulse_tt.png)

The other targets are:

| Command | What it does |
|---|---|
| `make rtl` | compiles the sequencer for d_cosim, and alone for the reset bench |
| `make layout` | writes the GDS of the three drawn blocks into `build/gds/` |
| `make views` | draws `doc/layout_*.png` from that GDS |
| `make pulse-codes` | the pulse at codes 1, 32 and 63, typical |
| `make crossings` | the stage's benches at the crossings of the specification's ranges, outside CI (design notes section 8) |
| `make test` | tests of the measurement code, the latch check and the sequencer's trigger cases |
| `make signoff` | `signoff run signoff/torvel.toml`, the stage's sign-off |

`.ci/run` installs what it uses, builds, runs `make test`, prints
`signoff/pending`, runs `signoff run` on each of the four configurations in
`signoff/`, and prints its own CPU time last. `PYTHON_EXE` names the Python
with the klayout module (`python3` where unset).

## 6. Tools

The project needs ngspice 45 with its XSPICE code models (d_cosim and the
Icarus shim), Icarus Verilog, Magic and Netgen for extraction and LVS,
KLayout with its Python module, the SKY130 PDK under `PDK_ROOT`, Python 3
with NumPy, Matplotlib and pytest, and `signoff`, the sign-off command of the
project. `.ci/run` installs the Python packages and checks for the rest. The
last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the list of open items,
`signoff/pending`, which CI prints.

## 7. Repository

The repository is arranged as below.

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file: `dac6`, `rgc_sink`, `hbridge`, `lvlshift`, `discharge`, `stim_core` |
| `rtl/` | `stim_seq.sv` and its d_cosim wrapper |
| `layout/` | the klayout.db script of the drawn core: `core.py`, the drawing functions, one placement module a block, and the views |
| `benches/` | ngspice decks of the stage (`codes`, `compliance`, `rout`, `loop`, `pulse`, `supply`, `reset`, `psrr`) and of each drawn block alone, their shared includes, the sequencer run that the reset bench replays, and `measure.py` |
| `signoff/` | `torvel.toml`, the locked `torvel.limits.toml`, one configuration a drawn block, the crossing corners, and `pending` |
| `tests/` | tests of the measurement code, the supply figures, the latch check and the sequencer's trigger cases, their cases, and the planted faults (two in the sink: its pair's inputs swapped in schematic and layout, and its pair's n-well tied to the tail in the layout alone) |
| `doc/` | design review, design notes and plots |
