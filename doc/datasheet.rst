=====================================
Torvel output stage: datasheet
=====================================

1. Description
==============

Torvel is the biphasic current output stage of an implantable hypoglossal
nerve stimulator in SKY130. A 6-bit binary PMOS current-steering DAC (dac6)
sets a reference of up to 117 uA, and an NMOS regulated-cascode sink
(rgc_sink) mirrors it 1:10 into the electrodes, so the full scale is 1.17 mA
and 1 LSB at the load is 18.6 uA. The sink's auxiliary amplifier is a
single-stage differential pair with PMOS inputs. An H-bridge of 5 V switches
(hbridge) steers the sink current through the electrode load in either
direction. Between the two phases a dummy leg carries the sink current to
VDDH, so the cascode loop never opens and the DAC never switches at a phase
edge.

Thirteen cross-coupled level shifters (lvlshift) bring the 1.8 V controls up
to VDDH, and a passive-discharge switch (discharge) shorts the electrodes
after each pulse. A SystemVerilog sequencer (stim_seq) runs the phases from a
1 MHz clock. Every device is a g5v0d10v5 transistor or a kit resistor or
capacitor, and nothing is trimmed. The stage is a drawn macro of 0.125 mm2
with a LEF (section 6).

The signal path is shown below.

::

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
          stim_seq (SystemVerilog, VDDL, 1 MHz clock, reset by SAFE_L from dac6)

The DAC holds a VDDL detector that raises SAFE while VDDL is below its trip
point, at power-up and whenever VDDL is lost. SAFE holds every level
shifter's output low, turns the DAC off and closes the discharge switch, so
no latch can keep a current flowing through the electrodes without the
sequencer. SAFE is also returned at VDDL levels on the pin SAFE_L, which the
sequencer takes as an asynchronous reset, so every VDDL loss ends with the
sequencer in IDLE and the electrodes shorted.

2. Pins and operating conditions
================================

The pins of the stage (subcircuit stim_core) are listed below. Controls are
active high.

==========================  =========  =======================================================
Pin                         Domain     Function
==========================  =========  =======================================================
VDDH                        supply     high supply of the DAC, sink, bridge and level shifters
VDDL                        supply     logic supply of the controls and the level shifters
VSS                         ground     the one ground and substrate tie of the stage
IREF                        VDDH       reference current, drawn from the pin
ELA, ELB                    VDDH       electrode terminals
D0 to D5                    VDDL       code, D5 the most significant bit
DAC_EN                      VDDL       unit sources on
TOP_A, TOP_B                VDDL       top PMOS switch from VDDH to ELA or ELB
BOT_A, BOT_B                VDDL       bottom NMOS switch from ELA or ELB to SNK
DUMMY                       VDDL       dummy leg from VDDH to SNK
DIS                         VDDL       discharge switch between ELA and ELB
SAFE_L                      VDDL       output, high while VDDL is below the trip point, the sequencer's reset
==========================  =========  =======================================================

The cathodic phase drives the current from ELB through the load into ELA,
through BOT_A and TOP_B, and the anodic phase uses BOT_B and TOP_A. In
waveforms the load current is taken from ELA to ELB, so a cathodic current is
negative there. Every printed figure is a magnitude.

The stage is specified over the conditions below.

==========================  ================  =========  ==================================================
Condition                   Range             Nominal    Note
==========================  ================  =========  ==================================================
VDDH                        3.0 V to 3.6 V    3.3 V
VDDL                        1.62 V to 1.98 V  1.8 V
Temperature                 -20 C to 85 C     27 C
IREF                                          29.8 uA    source impedance of at least 100 MOhm
Electrode load              up to 1.8 kOhm    1 kOhm     1.8 kOhm at VDDH 3.0 V is the compliance of row (2)
Clock of the sequencer                        1 MHz      every phase length is a whole number of cycles
==========================  ================  =========  ==================================================

The sign-off runs every row at the three corners below, and a row with
conditions of its own (a temperature or a VDDH) at each corner under those
conditions as well.

==========  ========  ======  ======  =====================  ======
Corner      Process   VDDH    VDDL    Resistors, capacitors  Temp
==========  ========  ======  ======  =====================  ======
tt          tt        3.3 V   1.8 V   typical                27 C
ss_cold     ss        3.0 V   1.62 V  high                   -20 C
ff_hot      ff        3.6 V   1.98 V  low                    85 C
==========  ========  ======  ======  =====================  ======

3. Electrical characteristics
=============================

The results of the sign-off are given below, one line for each row of the
locked limits and of the stage's own, which are the rows from
supply_safe_current to reset_residue, model_function and
model_agreement_corners. They come from the whole sign-off of ``.ci/run`` on
a clean clone of commit 8f0a3c4, which ended SIGNOFF PASS with every row met.
Every bench of the stage simulates the top extracted from its layout.

.. include:: datasheet_results.rst

4. Timing
=========

4.1 Phases
----------

The sequencer runs each pulse through the phases below, their lengths in
cycles of its clock, shown for a cathodic first phase (anodic_first low).
With anodic_first high, A and B trade places.

===================  ====================  ===========  =======  ========  =====  ===
Phase                Length in cycles      DAC_EN       Top on   Bottom    DUMMY  DIS
===================  ====================  ===========  =======  ========  =====  ===
IDLE, and reset      until trig rises      0            none     none      0      1
ARM                  16                    1            TOP_A    none      1      0
FIRST                width                 1            TOP_B    BOT_A     0      0
GAP                  gap (0 runs as 1)     1            TOP_B    none      1      0
SECOND               width                 1            TOP_A    BOT_B     0      0
TAIL                 2                     1, then 0    none     none      1      0
DISCHARGE            dis_len               0            none     none      0      1
===================  ====================  ===========  =======  ========  =====  ===

D[5:0] carries amp from ARM to TAIL and 0 otherwise. A top switch holds both
electrodes near VDDH from ARM to SECOND, so at each phase onset only a bottom
switch swings an electrode. At every handover the new path of the sink
current turns on before the old one turns off, and this comes from the switch
drivers, not from the clock. No phase turns on both diagonals, or a top and a
bottom switch of the same leg, which is why a gap of zero is run as one
cycle. The electrodes stay shorted in IDLE and in reset, so a pulse cut short
by reset, or by SAFE_L after a VDDL loss, leaves no charge behind.

4.2 Sequencer inputs
--------------------

The inputs and outputs of the sequencer (module stim_seq) are listed below.
Every output is registered and changes on the rising clock edge that changes
the phase.

==============  =========  ===============================================================
Signal          Direction  Function
==============  =========  ===============================================================
clk             in         1 MHz clock
rst_n           in         asynchronous reset, active low, to IDLE with DIS high
safe            in         asynchronous reset, active high, from SAFE_L of the stage
trig            in         a rising edge seen in IDLE starts a pulse
amp[5:0]        in         code of both phases
width[7:0]      in         length of each phase in cycles (0 starts no pulse)
gap[7:0]        in         interphase gap in cycles (0 runs as 1)
dis_len[7:0]    in         discharge after the pulse in cycles (0 returns to IDLE from TAIL)
anodic_first    in         anodic phase first
d[5:0]          out        to D0 to D5
dac_en          out        to DAC_EN
top_a, top_b    out        to TOP_A, TOP_B
bot_a, bot_b    out        to BOT_A, BOT_B
dummy, dis      out        to DUMMY, DIS
busy            out        high from ARM to the end of DISCHARGE
==============  =========  ===============================================================

trig has no clock of its own, so it passes a two-stage synchroniser, and ARM
begins on the third rising clock edge after trig rises. amp, width, gap,
dis_len and anodic_first are taken at that start, so a change during a pulse
waits for the next one. An edge of trig during a pulse is ignored, and a trig
still high when the pulse ends starts nothing, because only a rising edge
seen in IDLE counts. A trig held high through reset starts nothing either.
One pulse lasts 16 + 2 width + gap + 2 + dis_len cycles from ARM to IDLE
(with a gap of at least 1).

4.3 Sequencer implementation
----------------------------

The sequencer is taken through the stock OpenROAD flow on sky130_fd_sc_hd by
``flow/run.sh`` (bench ``flow``). The flow repairs timing at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together,
with a hold margin of 0.1 ns. The constraints use a 50 MHz clock in place of
the 1 MHz of the stage, so that the slack measures the logic, and a 5%
derate. trig is a false path into its synchroniser, and the settings have no
hold check, because they are still while a pulse runs. safe has no timing
check either, because its release in IDLE with no trig edge leaves every
register at its reset value. After routing, the
block is timed at each corner alone with the flow's parasitics, and the
worst setup and hold slack and the violations left by the detailed router
are the rows flow_setup, flow_hold and flow_routed of section 3. The routed
block is shown below.

.. image:: flow_stim_seq.png
   :width: 500

5. Curves
=========

Each curve below comes from one bench run at tt with no mismatch, made by
``make curves``, which runs ``signoff sim signoff/torvel.toml BENCH --corner
tt --samples 0 -j 1`` for each bench and plots the run with
``benches/curves.py``. The loop bench is run at 27 C (``--at temp=27``),
because its row asks for -20 C and 85 C alone. The title of each plot names
its bench, its corner and the commit of its run. Every run simulates the
top extracted from its layout.

5.1 Pulse
---------

The plot below shows one full-scale pulse into 1 kOhm from reset, with the
sequencer running in ngspice through d_cosim and Icarus, made by ``make
pulse`` on commit b12a9de with the top extracted. It shows the
cathodic phase, the gap with the dummy leg carrying the sink current, the
anodic phase, and the discharge, after which no current flows through the
load. Its phase charge, settling and net charge at every corner are in
section 3.

.. image:: pulse_tt.png
   :width: 700

5.2 Current against code
------------------------

The current into 1 kOhm is shown below for every cathodic code, with the
DNL of the step to each code, from the codes bench. Code 0 is solved as an
operating point of its own, and the codes 1 to 63 as steps of one transient.
Without mismatch the DNL stays far below the limit of row (6). The row itself
is judged on 30 fixed-seed samples at each corner (section 3).

.. image:: curve_codes.png
   :width: 700

5.3 Current against load
------------------------

The full-scale cathodic current is shown below against the load resistance
from 100 Ohm to 3 kOhm, at VDDH 3.0 V and 3.3 V, with the SNK voltage, from
the load bench (a DC sweep of the load, every point checked for the state of
the level shifters). The current holds its value until SNK nears the lowest
voltage at which the sink still regulates, and then falls with the load. The
legend gives the load at which the current has fallen 2% below its value
into 1 kOhm.

.. image:: curve_load.png
   :width: 700

5.4 Output impedance
--------------------

The output impedance of the stage at full scale is shown below against
frequency, with SNK at its row (2) voltage (1.8 kOhm), at VDDH 3.0 V and
3.3 V, from the zout bench. It is the impedance of the path through the
electrode and the stage, less the 1.8 kOhm of the electrode. Row (3) reads
the same path at 10 Hz. Above a few kilohertz the impedance is capacitive
and falls with frequency.

.. image:: curve_zout.png
   :width: 700

5.5 Loop gain of the regulated cascode
--------------------------------------

The loop gain of the sink's regulated cascode is shown below, in magnitude
and phase, at codes 1, 8 and 63 into 1 kOhm, from the loop bench. The legend
gives the unity-gain frequency and the phase margin of each code. Code 1 has
the least margin, because the cascode pole scales with the code. Its margin
at 27 C is a little lower than at -20 C and 85 C, where the row is judged
(design notes, section 11.6).

.. image:: curve_loop.png
   :width: 700

5.6 Supply rejection
--------------------

The change of the full-scale load current for 1 V of ripple on VDDH is shown
below against frequency, into 1 kOhm, from the psrr bench. No row limits it.

.. image:: curve_psrr.png
   :width: 700

5.7 Supply sequences
--------------------

The plot below shows the supply bench, in which the sequencer runs in
d_cosim with SAFE_L as its reset. VDDH comes up first with VDDL at 0 V, then
VDDL. A full-scale pulse is running when VDDL is lost, and VDDL returns.
VDDL then ramps down through the SAFE trip over 1 ms while a second pulse
runs, and back up over 1 ms. The load current stops within a few
nanoseconds of each trip, SAFE_L resets the sequencer, and at each release
the sequencer is in IDLE with the electrodes shorted, so no current flows
until the next trig. The five rows from supply_safe_current to
supply_release_peak are measured on this bench (section 3).

.. image:: curve_supply.png
   :width: 700

A sequencer that kept its phase across a loss would close both switches of
a diagonal on electrodes that the discharge switch held near ground. The
bench supply_held keeps that case, with the controls held in a cathodic
phase throughout, and prints the figures below, which no row limits. They
are the peak load current within 1 us of each release and the charge above
the final current over that microsecond, at power-up, after the loss and
after the slow ramp. They come from ``signoff sim signoff/torvel.toml supply_held``
on commit e2a2326, with the top extracted.

==========  ========================  =============================
Corner      Peak                      Charge above the final current
==========  ========================  =============================
tt          1.56, 2.47, 2.47 mA       0.11, 1.55, 1.54 pC
ss_cold     1.37, 2.29, 2.31 mA       0.04, 1.30, 1.35 pC
ff_hot      2.77, 2.68, 2.90 mA       2.04, 1.84, 2.38 pC
==========  ========================  =============================

6. Drawn stage
==============

Every analog block and the top are drawn by one klayout.db script, and every
bench of the stage simulates the top, stim_core, extracted flat from its
layout, with the wires between the blocks. Each block and the top have a
configuration of their own, which runs KLayout and Magic DRC, LVS with Magic
and Netgen, and one row on the block alone at the three corners. The top's
configuration also checks the macro's LEF, which ``make lef`` writes from
its GDS with Magic, with every pin on metal at the edge and all other metal
as obstruction. The areas below are those printed by the sign-off runs of
the run of section 3, each of which ended SIGNOFF PASS.

==========================  ============  ================================================================
Block                       Area          Row of its own configuration
==========================  ============  ================================================================
dac6                        17,418 um2    IOUT at code 63 into a diode-connected NMOS, 111.15 to 122.85 uA
rgc_sink                    30,525 um2    phase margin at code 1, at least 45 deg
hbridge                     20,842 um2    on-resistance of each switch, at most 43 Ohm
discharge                   2,806 um2     on-resistance across the electrodes' swing, at most 200 Ohm
lvlshift (one of 13)        727.14 um2    delay at VDDL 1.62 V and VDDH 3.6 V, at most 30 ns
stim_core, the macro        124,941 um2   full-scale current into 1 kOhm, 1.1115 to 1.2285 mA
==========================  ============  ================================================================

The macro is 586.0 um by 213.2 um. VDDH and VSS are rings of 3 um, and the
pins listed in section 2 are labelled on metal at its edge. The views below
are drawn from the GDS by ``make views``: the macro, then dac6, rgc_sink,
hbridge, discharge and one level shifter.

.. image:: layout_stim_core.png
   :width: 700

.. image:: layout_dac6.png
   :width: 600

.. image:: layout_rgc_sink.png
   :width: 600

.. image:: layout_hbridge.png
   :width: 600

.. image:: layout_discharge.png
   :width: 500

.. image:: layout_lvlshift.png
   :width: 400

7. Real-number model
====================

A real-number model of the stage (module stim_core_rn) stands in for the
transistors in benches of the system and in records too long for ngspice. It
runs in Icarus (``iverilog -g2012``) with a timescale of 1 ns / 1 ps. Its
ports follow the pins of section 2, with the supplies, the reference current
and the electrodes as real numbers.

==========================  ==========  ===============================================
Port or parameter           Type        Function
==========================  ==========  ===============================================
RLOAD                       parameter   electrode resistance in Ohm, 1 kOhm by default
CLOAD                       parameter   series electrode capacitance in F, 0 for none
SAFE_TRIP                   parameter   VDDL falling at which SAFE rises, 1.4525 V by default
SAFE_HYSTERESIS             parameter   rise of VDDL above SAFE_TRIP at which SAFE falls, 0.0393 V
vddh, vddl, vss             real in     supplies in V
iref                        real in     current drawn from the IREF pin in A
ela, elb                    real out    electrode voltages in V
d0 to d5, dac_en            logic in    code and enable
top_a, top_b, bot_a, bot_b  logic in    bridge switches
dummy, dis                  logic in    dummy leg and discharge switch
safe_l                      logic out   SAFE at VDDL levels, the sequencer's reset
==========================  ==========  ===============================================

A bench reads the variables below by hierarchical name.

==========================  ==========  ===============================================
Variable                    Unit        Meaning
==========================  ==========  ===============================================
i_load                      A           current from ELA to ELB through the load
q_load                      C           integral of i_load from time zero
v_cap                       V           voltage across CLOAD, 0 when CLOAD is 0
i_overhead                  A           supply current beyond the load current
==========================  ==========  ===============================================

As in the transistor benches, a cathodic current is negative in i_load. The
model reads its parameters at time zero from the text file named by the
plusarg ``+params=FILE``, one name and value to a line with ``#`` comments,
and every parameter must be given. Without the plusarg it uses the nominal
design values written in the model, which the sequencer's own bench uses.
The parameters are listed below.

==========================================  ===============================================
Parameters                                  Term
==========================================  ===============================================
dac_weight0 to dac_weight5, dac_zero        bit weights and code-0 output, A per A of iref
sink_ratio, sink_slope, sink_vref           1:10 mirror and its output conductance
sink_compliance                             lowest SNK at which the sink holds its current
top_resistance, bottom_resistance           switches of a diagonal
dummy_resistance, discharge_resistance      dummy leg and discharge switch
dac_on_delay, dac_on_tau, dac_off_*         DAC enable and disable
first_on_*, first_off_*                     first phase onset, FIRST to GAP
second_on_*, second_off_*                   GAP to SECOND, SECOND to TAIL
overhead_idle, overhead_dac                 supply current beyond the load, A per A of iref
gain_cathodic, gain_anodic                  scale of each diagonal's current, 1 from the bench
==========================================  ===============================================

The model bench ``model`` writes the file ``model_parameters.txt`` in its run
folder from block simulations at its corner: dac6 with the sink, SNK held by
a source, and the discharge switch (``model/dac_block.sp``), and the bridge
with its level shifters and control buffers, fed by the sink into 1 kOhm
(``model/bridge_block.sp``). Each delay and time constant is fitted so that
the model moves the same charge at its edge as the block. The bench then runs
the sequencer with the model for pulses of width 20 and 100, and the stage
of the pulse bench at width 20. Its figures are model_agreement, the error
of the model's phase charge against the transistors at width 20, and
model_function, the model's phase charge at width 100 (section 3).

A system bench takes the model as below, with a parameter file from a run of
the model bench at the corner wanted
(``signoff sim signoff/torvel.toml model --corner tt --samples 0 --out
build/model`` writes ``build/model/spec/model/tt/model_parameters.txt``).

::

    iverilog -g2012 -o system.vvp rtl/stim_seq.sv model/stim_core_rn.sv system_tb.sv
    vvp -n system.vvp +params=build/model/spec/model/tt/model_parameters.txt

The model updates at its own events. After each edge it refreshes at
growing steps until the edge has settled, and then every 10 us while
current flows, so i_load is exact within a phase while q_load and v_cap may
be up to 10 us old between events. A control that is X or Z counts as 0.
SAFE follows VDDL with no delay, between the trip point and hysteresis of
the parameters above (the values of the rows supply_trip and supply_release
at tt), and while it is high the model opens every switch, turns the DAC
off and closes the discharge switch, as the stage does. The level shifters'
thresholds, noise, mismatch and leakage are not modelled.

Two records too long for CI were made with the model at tt (design notes,
section 9.4, commit ec09f18). Every code in both polarities lies within
0.0018 LSB of the codes bench. A train of 2,000 pulses at 2 kHz (1 s) with
the phase charges of the pulse bench leaves a DC current of 1.22 nA in a
1 kOhm electrode, and 0.0006 nA with 400 nF in series and the passive
discharge, against less than 6 nA reported by Sit and Sarpeshkar in "A
Low-Power Blocking-Capacitor-Free Charge-Balanced Electrode-Stimulator Chip
With Less Than 6 nA DC Error for 1-mA Full-Scale Stimulation". The phase
charges differ by 0.61 pC of 117 nC, a difference of 5e-6 at the pulse
bench's relative tolerance of 1e-3, so that record gives the order of the
imbalance rather than its value.

8. What was not run
===================

Every row of section 3 was run in the sign-off named there. The runs and
checks below were not part of it.

- Mismatch is run only where a row asks for it: 30 fixed-seed samples at
  each corner of the codes bench (rows fs_current_mismatch and dnl). The
  other benches run the nominal devices.
- The curves of section 5 are single runs at tt, without mismatch and
  outside CI. The supply rejection, the load sweep, the output impedance
  against frequency and the held-phase case of section 5.7 have no row.
- The runs at the crossings of the specification's ranges (slow and cold,
  fast and hot at low supply, passives against transistors) were made
  outside CI on the drawn stage (design notes, section 8.3).
- The model's records (section 7) were run once, outside CI, at tt, before
  dac6, discharge and the top were drawn.
- No noise analysis was run, so the electrical characteristics hold no
  noise figure.
- Extraction is capacitance only. The resistance of the wires of the load
  current is summed by hand (design notes, section 7).
