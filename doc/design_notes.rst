=====================================
Torvel output stage: design notes
=====================================

Each note below records a first cut that did not work, its cause and its fix.
The figures come from block testbenches run at tt, ss_cold and ff_hot while
the blocks were designed, which are not kept in the project, unless a note
names a bench of the stage. Figures of the stage's benches come from the
whole sign-off run recorded in the README.

1. DAC (dac6)
=============

1.1 VBP step when the DAC is enabled
------------------------------------

The first enable reconnected the unit gate line to VBP through a pass gate of
W = 1 um, L = 0.5 um. The line, about 3 pF held at VDDH while the DAC is off,
shared its charge with VBP when EN rose. VBP rose by 0.32 V and VBN fell by
94 mV. The pass gate is now W = 0.42 um, L = 4 um, so the charge spreads over
2 us to 3 us and VBP steps by 60 mV to 80 mV. The sequencer enables the DAC
16 us before the first phase, so the slower turn-on costs nothing.

1.2 Hysteresis of the VDDL detector
-----------------------------------

The first hysteresis load, a PMOS of W = 0.42 um and L = 8 um, gave 91 mV,
because a narrow PMOS carries more current than its width ratio suggests. It
is now L = 20 um. In the stage, on a VDDL ramp of 1.4 mV/us, SAFE trips and
releases at the voltages below (a transient bench of the stage with static
controls, run while designing on commits 7fd475e and f46ba51, whose detectors
are the same, and not kept).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip, falling VDDL
     - Release, rising VDDL
     - Hysteresis
   * - tt
     - 1.450 V
     - 1.495 V
     - 45 mV
   * - ss_cold
     - 1.457 V
     - 1.494 V
     - 37 mV
   * - ff_hot
     - 1.446 V
     - 1.498 V
     - 52 mV
   * - ss, 85 C, VDDH 3.0 V
     - 1.510 V
     - 1.555 V
     - 45 mV
   * - ff, -20 C, VDDH 3.6 V
     - 1.399 V
     - 1.442 V
     - 43 mV

SENSE holds about 150 fF, mostly the start capacitor, and is driven by one
unit current, so it lags a faster ramp. At 14 mV/us each threshold moves out by
15 mV to 20 mV, and the stage shows 80 mV of hysteresis at tt (1.435 V and
1.515 V), 75 mV at ss and 85 C (1.497 V and 1.572 V), and 83 mV at ff and
-20 C (1.381 V and 1.464 V). This lag accounts for the 85 mV to 100 mV that
the review of the stage found. The dac6 comment gives both figures. Every
falling trip, on either ramp, lies between 1.35 V and 1.55 V, and the highest
release, 1.572 V, is below 1.62 V.

1.3 Temperature drift of the SAFE trip point
--------------------------------------------

The trip point follows process in the right direction but rises by about
0.5 mV/K, because the detector's input device runs slightly above its
zero-temperature-coefficient point. Falling trips span 1.400 V (ff, -20 C) to
1.510 V (ss, 85 C), inside the window of 1.35 V to 1.55 V. A device biased low
enough to follow the threshold over temperature spread the trip over 0.19 V,
which does not fit the window, so the drift is kept.

1.4 Width of the pin resistor
-----------------------------

The pin resistor was res_high_po at w = 1 um and l = 2 um (1.013 kOhm at tt),
but the kit characterises its high-resistance poly at 0.35, 0.69, 1.41, 2.85
and 5.73 um only. It is now w = 0.69 um and l = 1.06 um, which gives
1.012 kOhm at tt. The codes bench at tt (no mismatch, commit f46ba51) reads
1.17305 mA in each polarity, 1 nA above the resistor of w = 1 um, with a DNL of
0.0028 LSB and an INL of 0.0035 LSB as before.

1.5 Supply rejection of the unit gate line
------------------------------------------

The unit gate line reached VBP only through the weak enable gate of note 1.1,
some hundreds of kOhm at the end of its settling. Above a few hundred kHz the line
followed its own capacitance instead, about 2 pF of gate to source (VDDH)
against 80 fF of wire to ground, and that share let VDDH ripple into the
units. A ripple of 1 V on VDDH moved the line by 4.7% of it at 1 MHz and by
1.4% at 100 kHz.

A MIM from the line to VDDH helps only above the pole of the weak gate, and
slows the enable in proportion. With 1.8 pF added, the supply rejection at
1 MHz improved from 158 uA/V to 95 uA/V and at 100 kHz from 47 uA/V to
45 uA/V, while the turn-on grew from 3.7 us to 6.8 us and the VBP step from
71 mV to 87 mV (tt). The line is instead joined to VBP by a strong gate once
the weak gate has settled it. A long PMOS biased from VBP charges 0.5 pF
while EN is high, and after 3.1 us to 4.1 us an inverter closes a transmission gate of
W = 4 um, L = 0.5 um in series with a second one driven by EN and EN_B. At
that moment the line is within 0.03 mV to 2 mV of VBP, so the strong gate
adds no step. The series half opens with EN, before the pull-up of the line
conducts, and the turn-off moves VBP by less than 3 mV.

The supply rejection bench (load current per volt of VDDH ripple, full scale
into 1 kOhm) gives the figures below, before on commit 7fd475e and after on
commit f46ba51.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 100 kHz
     - 1 MHz
   * - tt, before
     - 9.0 uA/V
     - 47.4 uA/V
     - 157.6 uA/V
   * - tt, after
     - 9.0 uA/V
     - 12.3 uA/V
     - 80.0 uA/V
   * - ss_cold, before
     - 10.2 uA/V
     - 47.6 uA/V
     - 167.9 uA/V
   * - ss_cold, after
     - 10.2 uA/V
     - 13.1 uA/V
     - 79.8 uA/V
   * - ff_hot, before
     - 8.1 uA/V
     - 41.8 uA/V
     - 145.9 uA/V
   * - ff_hot, after
     - 8.1 uA/V
     - 11.5 uA/V
     - 78.3 uA/V

A ripple of 100 mV at 1 MHz now moves the load current by about 16 uA peak
to peak (0.86 LSB). The rest comes mostly from VBP itself, which the
reference diode (about 13 kOhm) holds against some 0.2 pF to ground, so it
follows VDDH within 1.6% at 1 MHz. Another 7.2 pF of MIM from VBP to VDDH
would bring 1 MHz to 66 uA/V, and 16 pF to 53 uA/V. Neither was added.

The enable keeps the behaviour of note 1.1. In a transient bench of the stage
(dummy leg on, code 63, run while designing and not kept), VBP steps by
57 mV to 86 mV, and the dummy-leg current is within 0.1 LSB of its final
value 3.2 us to 4.2 us after DAC_EN, at tt, ss_cold, ff_hot, and at ss and 85 C
and ff and -20 C. ARM leaves 16 us.

1.6 SAFE at VDDL levels
-----------------------

The sequencer runs on VDDL, so after a VDDL loss its flops wake in any state.
The supply bench of the first release held a cathodic phase across each
loss, and at each SAFE release both switches of the diagonal closed on
electrodes that the discharge switch had held near ground, so the load
current peaked at 1.8 mA to 2.4 mA for 1 ns to 3 ns. dac6 now gives SAFE
back at VDDL levels on the port SAFE_L, through two inverters on VDDL beside
the detector, and the sequencer takes it as an asynchronous reset beside
rst_n (note 5.3). The PMOS of the two inverters sit in an n-well of their
own on VDDL, because on a VDDH well the body effect would leave them barely
on near the release point (1.49 V). The first inverter's PMOS sees SAFE at
VDDH on its gate, above its source, and stays off while SAFE is high.

2. Sink (rgc_sink)
==================

2.1 Output impedance of the first cut
-------------------------------------

With a pair of W = 20 um, L = 1 um and the cascodes at L = 0.6 um, the output
impedance was 8.8 MOhm to 11 MOhm, below 10 MOhm at 85 C. The amplifier gain
was 37 dB, the cascode's gm ro was 34, and the bottom device sat near its
triode edge. The pair is now L = 4 um, the cascodes L = 1 um, and the cascode
bias diode L = 8 um, which raises the bottom drain by about 60 mV. The stage's
rout bench reads 61 MOhm to 149 MOhm at VDDH 3.0 V.

2.2 Margin at code 1 with a wider pair
--------------------------------------

A pair of W = 80 um raised the gain, but its gate capacitance on X cut the
margin at code 1 to about 56 deg. The pair is now W = 60 um with a tail of 12
units and 0.55 pF of MIM at the cascode gate. The loop bench reads at least
72 deg at code 1.

2.3 Matching of the 1:10 pair
-----------------------------

The spread of the 1:10 ratio in ten tt_mm samples is 0.53% (3 sigma 1.6%),
above the 0.9% share of the budget, because the input side is only 160 um2
at a gm/Id of about 7.5 per volt. Reaching 0.9% needs about 2.6 times the area
of both sides and more gate capacitance on IIN. The row fs_current_mismatch
decides whether this is needed.

2.4 Loop-gain probe
-------------------

The loop cannot be opened inside the sink in a bench of the whole stage. The
first probe injected a test current at X and then at the cascode gate and
multiplied the two stage gains. The cascode's gate-source capacitance couples
the two nodes both ways, so the product read the margin 17 deg to 23 deg low
and the unity-gain frequency 30% low, against a broken-loop reference in a
copy of the sink. A second probe, a current into the cascode bias, read the
margin at code 1 up to 11 deg high. The pair now reads X through a short piece
of metal 1 (rprobe), and the loop bench places an AC voltage source across it.
The pair's gate impedance is some thirty times that of X at the crossover, so
this voltage injection reads the loop gain directly. At tt the sign-off run
gives 72.7 deg to 82.5 deg and 5.9 MHz to 7.5 MHz, in line with the
reference.

3. H-bridge (hbridge)
=====================

3.1 Make-before-break from edge speed
-------------------------------------

The first drivers turned each switch off slowly through a weak device. Into
1 kOhm the bottom NMOS sits near its threshold (Vgs about 1.4 V with SNK near
1.9 V), so its gate needed to fall only 0.3 V to cut off, and the overlap was
4 ns to 5 ns at tt and about 1 ns at ff_hot. Each input now passes a hold cell
(hbridge_hold), whose output is the input OR a copy delayed by about 20 ns, in
front of a strong driver. The overlap is 13 ns to 32 ns at every corner.

3.2 SNK level of the dummy leg
------------------------------

The first dummy leg, a PMOS and a resistor, set SNK by its IR drop, while in a
phase the bottom switch sets SNK as a source follower (2.48 V against 2.21 V at
ff, -20 C, and 3.28 V against 2.20 V at code 1). During the overlap the dummy
took all the current. A copy of the bottom NMOS was added to the leg and the
resistor trimmed to 860 Ohm, which holds SNK within 6 mV to 40 mV of its phase
value into 1 kOhm at every corner and code. Into 1.8 kOhm at VDDH 3.0 V SNK
still steps by 0.6 V to 0.9 V at the handover.

3.3 Handover at code 1
----------------------

At code 1 (18.6 uA) the gate charge of the 130 um bottom switches lifts SNK by
about 0.5 V when they switch, and for about 7 ns the sink current charges SNK
instead of flowing in either path. SNK rises rather than collapsing, so the
cascode loop stays closed, but the overlap counted in current is -5.6 ns to
-7 ns there, against 13 ns to 32 ns at the switch gates. The pulse bench runs
at full scale only, so no bench of the stage covers this case yet.

3.4 Current spike at the first phase onset
------------------------------------------

Both electrodes floated near 0 V through ARM (37 mV at tt in a short copy of
the pulse bench, width 10 and gap 2, run while designing). When TOP_B closed
at the cathodic onset, ELB rose to VDDH and ELA's capacitance charged through the
load. The load current first reversed to +0.15 mA and then reached -1.53 mA,
31% past full scale, for under a nanosecond. At code 1 the same spike was
1.36 mA and left 1.1 pC beyond the final current, most of the net charge of
that pulse.

A top switch now holds both electrodes near VDDH from ARM to SECOND, so at
each onset only a bottom switch closes, and the electrode that swings down
discharges into the sink instead of adding to the load current. The tops are
used as below.

.. list-table::
   :header-rows: 1

   * - State
     - Top switch on (cathodic first)
   * - ARM
     - TOP_A, the second phase's
   * - FIRST, GAP
     - TOP_B
   * - SECOND
     - TOP_A
   * - TAIL, DISCHARGE, IDLE
     - none

The two tops are never on in one state, because a real electrode would
discharge through them. No state turns on a top and a bottom of one leg.
The sequence differs in two places from the simpler one that keeps the first
phase's top on from ARM and the second's through TAIL, which the short copy
of the pulse bench showed to cost the following at tt. At SECOND the first top stays on for the hold time of
its driver (note 3.1) while the bottom switch closes, so the second phase
alone started about 20 ns late and the net charge grew by 16 pC at full
scale. With ARM on the second phase's top, both onsets hand one top to the
other and start equally late. A top that opens as DISCHARGE begins kicks the
floating electrode, and 49 uA crossed the load for about a nanosecond 2 us
after the last edge, beyond 1 LSB, so the fourth settling time read 2 us. No
top is on in TAIL, and the electrodes float there as in the earlier sequence.

The pulse bench at tt gives the figures below (first phase, then second).
Before is the earlier sequencer and blocks of commit 9a1ffc6 with the bench of
commit 6d4ec41. After is ``make pulse-codes`` on commit cc226c5.

.. list-table::
   :header-rows: 1

   * - Code
     - peak_ma
     - edge_charge_pc
     - net_charge_pct
   * - 1, before
     - 1.362, 0.228
     - +1.08, -0.12
     - 0.082
   * - 1, after
     - 0.132, 0.132
     - -0.520, -0.520
     - 0.0029
   * - 32, before
     - 1.435, 0.596
     - -9.85, -11.16
     - 0.0025
   * - 32, after
     - 0.596, 0.596
     - -19.44, -19.45
     - 0.00025
   * - 63, before
     - 1.530, 1.174
     - -20.75, -22.14
     - 0.0013
   * - 63, after
     - 1.174, 1.174
     - -38.26, -38.25
     - 0.00021

No onset overshoots now, and both phases of a pulse have the same figures.
The edge charge is more negative because each phase starts about 20 ns later,
which takes about 17 pC (0.015%) from each phase at full scale. The phase charge at
full scale is 117.29 nC against 117.31 nC, and settling is 32.9 ns to 37.2 ns
against 33.2 ns to 35.0 ns. At ss_cold and ff_hot (pulse bench, commit
0494de4) the peak equals the final current (1.169 mA and 1.179 mA), the phase
charge is 116.81 nC and 117.71 nC, the net charge 0.00019% and 0.00024%, and
settling at most 41.1 ns and 35.8 ns. The peak of 0.13 mA left at code 1 lasts under a
nanosecond, from the gate of the closing top driving the floating electrode.
The top that closes at the start of ARM moves 0.04 pC through the load
(0.31 mA for about a nanosecond) while the discharge switch opens, 16 us
before the first phase.

3.5 Charge outside the phases
-----------------------------

The net charge of row (5) is counted from the start of FIRST to the start of
DISCHARGE, so a current outside the phases was never judged. The pulse plot
shows about +0.3 mA through the load for a few nanoseconds at the start of
ARM. The pulse bench now also writes the load current with busy, which rises
as ARM begins and falls as DISCHARGE ends, and prints the net charge over
that whole span (whole_net_charge_pc) and the part of it in ARM
(arm_charge_pc), both signed from ELA to ELB. ``signoff sim
signoff/torvel.toml pulse --corner tt`` on commit ccc31cc (hbridge, lvlshift
and rgc_sink extracted, dac6 and discharge schematics) gives
-0.654 pC over the whole pulse and -0.043 pC in ARM. The ARM part has two
lobes. TOP_A closes about 6.9 ns after the clock edge, while the discharge
switch still joins the electrodes through its level shifter's delay, and
ELA leads ELB up through the load (+0.30 mA at its peak, +0.106 pC). The
discharge switch then opens about 15 ns after the edge, and its gate charge
leaves through the load (-0.10 mA, -0.149 pC). The rest of the whole-pulse
figure is the difference between the two phases, 0.61 pC (0.00052% of
117.28 nC), so the charge outside the phases is a few tenths of a picocoulomb
and changes no row.

4. Level shifter (lvlshift)
===========================

4.1 Limiters loading VBN
------------------------

The first current limiters were W = 20 um, L = 4 um. Their gates coupled the
clear branch's swing into VBN, which fell from 1.20 V to 0.93 V and recovered
slowly, and their drains loaded the latch, so IN falling to OUT took 37 ns at
tt. They are now W = 4 um, L = 1 um, with about the same 35 uA from VBN, and
the delay is 7 ns.

5. Sequencer in d_cosim
=======================

5.1 Inputs past 32 bits
-----------------------

A wrapper with a 34-bit input vector gave outputs stuck at zero in ngspice,
while a 3-bit test module worked. The Icarus shim of d_cosim drops inputs past
32 bits. The wrapper now takes 26 bits (clk, rst_n, safe, trig, amp, width
and gap), and dis_len and anodic_first are set when the bench compiles it.

5.2 Double clock edges
----------------------

With an adc_bridge of two thresholds (0.6 V and 1.2 V), a clock edge that a
time step caught between them read as 0 to X to 1, two rising edges, so
phases came out 10% to 20% short. Every bridge of the benches now has one
threshold at VDDL/2.

5.3 SAFE as the sequencer's reset
---------------------------------

stim_seq takes SAFE_L on its input safe, and every register is reset while
rst_n is low or safe is high. The release of SAFE is not synchronised to the
clock. In IDLE with no trig edge every register already holds its reset
value at its input, except the trig synchroniser, whose reset value of ones
can hide a trig edge but never make one, so a release near a clock edge
cannot start a pulse or leave a register between two values. The flow
therefore has no timing check from safe (a false path, with a buf_2 as its
driving cell), while rst_n keeps the host's timing. With the new input the
flow, run by ``signoff sim signoff/torvel.toml flow --corner tt --samples
0`` on commit de10ea6, inserts 30 hold buffers and gives 11.754 ns of setup
slack (slow), 0.100 ns of hold slack (fast) and no route violation.

Two benches missed the change at first. The trigger bench released rst_n in
the time step of a rising clock edge, and with the reset now one delta
later through reset_n, that edge still saw the reset, so the synchroniser
held its ones and the held-trig case failed. rst_n now falls 300 ns after a
clock edge. The reset test raised SAFE on a sequencer that rst_n had already
reset, so a copy with safe left out of the reset still gave no unknown
output. A second sequencer now starts unknown with rst_n high and is reset
by SAFE alone, and the case ``tests/cases/safe_unreset.patch`` gives 14
unknown outputs there (41 failures in the sequencer bench).

5.4 Supply bench with the sequencer
-----------------------------------

The supply bench runs the sequencer in d_cosim with SAFE_L as its reset,
and its VDDL sequence is that of the first release. rst_n rises at 2 us and
stays high. One trig holds FIRST across the loss at 180 us, and a second,
timed from the corner's VDDL, holds FIRST across the slow trip. The
measurement fails the run if less than 1.0 mA flows just before either trip,
so a missed phase cannot pass. At each release the sequencer is in IDLE with
DIS high, and the peak load current within 1 us of each release (row
supply_release_peak, at most 18.6 uA) is at most 1.08 uA at the three corners
(``signoff sim signoff/torvel.toml supply``, commit 6d727a7). The held-phase
case of the first release is the bench supply_held, which has no row and
prints its peak and its charge beyond the final current at each release for
the datasheet.

The first run at tt was voided by a time reversal in the Icarus shim, as in
note 6.5. With the step limit of 2 us of the bench without the sequencer,
ngspice rejected a step of 1 us that ended at 834.5 us, the clock edge that
starts FIRST of the second pulse, and the shim printed "XSPICE time is
behind vtime". The step limit is now 0.5 us, half the clock period, and the
three corners run clean. A bench of this kind can meet the failure again
after a small change, and a corner that meets it stays void until mended.

During the fast VDDL fall of 1 us, SAFE trips late, at VDDL 1.05 V to
1.11 V, so at ff_hot SAFE_L reaches only about 1.05 V against the 0.99 V
threshold of the bench's bridge. Were it to stay below the threshold, the
sequencer would be reset on the way up instead, before the release, and the
release figures would be the same.

6. Benches
==========

6.1 Control vectors across analyses
-----------------------------------

Vectors made with let belong to the plot that was current, so a loop counter
or a first result was gone after the next operating point. Loops now use
foreach over a word list, and a result that a later analysis needs is read
from its own plot by name.

6.2 Cost of the code sweep and the pulse
----------------------------------------

The time of a run follows the number of Newton iterations. One iteration of
the whole stage costs about 4.5 ms, three quarters of it in the evaluation of
the devices, and the co-simulation of the sequencer adds less than a tenth.
Two causes made the code sweep and the pulse cost most of the sign-off.

In the kit's compatibility mode of ngspice (ngbehavior hsa, which the
sign-off sets), no point of a DC sweep converges from the point before while
the sink carries current. A sweep of identical points at code 1 falls back to
dynamic gmin stepping at every point, and so does one at code 0 with 18.6 uA
forced into IOUT, while the same sweep with the sink idle converges in a few
iterations. Without the hs mode a point converges again after a fallback,
and about half of the latch flips converge directly, but every load of the
deck takes 10 s longer and devices sized on a bin edge get the other bin.
Moving every W and L above the minimum 0.1% off the bin edges, either way,
does not help, so the bins are not the cause, and the cause is not known.
Each fallback spends 50 iterations from the point before, 100 on a plain
Newton attempt and about 350 on gmin stepping, and neither the order of the
codes nor a higher iteration limit avoids it. The codes bench now sets
noopiter, which skips the plain attempt.

The pulse bench drew its 1 MHz clock from an analog pulse source. Its four
breakpoints a cycle each restart the time step at a fraction of a nanosecond,
and about 15 steps follow before the step has grown back, so a quiet cycle
took 70 time points. The clock is now a digital d_source, whose edges the
control section writes into clock.txt before the run. It clocks the sequencer
directly and reaches the clk node through a dac_bridge like the other
controls, which leaves 9 time points in a quiet cycle. The relative tolerance
of the pulse is 1e-3 and its step limit 1 us.

The runs that located the cost are listed below. Each was one ngspice run of
the deck that signoff sim wrote for commit 9a1ffc6 at tt, changed as stated.
The figures are CPU seconds on the shared 8-core machine, where the same run
varied by up to 60% with the load of other work.

==========================================================  ========  ==========================================
Run                                                         CPU s     Outcome
==========================================================  ========  ==========================================
Code sweep as committed                                     160       63 of 64 points fall back, 32,081 iterations
Codes in Gray order                                         159       63 fall back
itl2 = 500                                                  330       63 fall back, none converges in 500
Two points a code                                           315       125 of 127 fall back
Without the hs mode                                         131       29 fall back, each load 10 s longer
Without nodesets                                            134       62 fall back
noopiter                                                    119       64 fall back, 26,081 iterations
Pulse as committed, 270 us                                  416       21,877 time points
Step limit 1 us                                             258       11,593 time points
Step limit 1 us, first 40 us, clock edges of 100 ns         63        against 68 with 2 ns edges
Clock inside the Icarus wrapper, 270 us                     200       void: the shim reports time reversal
d_osc clock, 270 us, reltol 1e-3                            94        edges move by up to 24 ns
d_source clock, 270 us                                      148       5,785 time points
d_source clock, 270 us, reltol 1e-3                         94        3,899 time points
==========================================================  ========  ==========================================

A clock inside the Icarus wrapper runs ahead to its next edge, and when
ngspice then rejects a step the Icarus shim reports a time reversal, which
voids the run. The clock of d_osc follows the sum of the analog steps, so its
period moved between 976 ns and 1024 ns.

The settings were compared on the same design, commit 9a1ffc6 as it was
against commit ac9ac45, which holds the new codes and pulse decks. Each run
was one bench at one corner by ``signoff sim --samples 0 -j 1``, and the
codes bench also ran with ``--samples 3`` at tt. The CPU seconds of each
command are given below.

============================================  ===========  ===========
Bench and corner                              9a1ffc6      ac9ac45
============================================  ===========  ===========
codes, tt                                     170          129
codes, ss_cold                                241          168
codes, ff_hot                                 135          87
codes, tt and 3 samples (4 runs)              776          537
pulse, tt                                     422          106
pulse, ss_cold                                425          97
pulse, ff_hot                                 403          97
compliance, rout, loop, 21 runs               280          296
============================================  ===========  ===========

The decks of compliance, rout and loop did not change, and their 21 runs (tt,
ss_cold and ff_hot, at -20 C and 85 C where a row asks) print the same
figures to every digit. The figures of the two benches that changed are given
below, old and new. Every one lies within 1% of its old value or 0.5% of its
limit, and settling within 5 ns.

=========================  =========  ===================  ===================
Figure                     Corner     9a1ffc6              ac9ac45
=========================  =========  ===================  ===================
ifs_ma, both polarities    tt         1.17305              1.17305
ifs_ma, both polarities    ss_cold    1.16823              1.16823
ifs_ma, both polarities    ff_hot     1.17729              1.17729
dnl_lsb                    tt         0.00275681           0.00275681
dnl_lsb                    ss_cold    0.00270806           0.00270806
dnl_lsb                    ff_hot     0.00284487           0.00284487
inl_lsb                    tt         0.00347708           0.00347708
inl_lsb                    ss_cold    0.00355885           0.00355885
inl_lsb                    ff_hot     0.0035022            0.0035022
ifs_ma, samples 1, 2, 3    tt         1.17345, 1.1798,     1.17345, 1.1798,
                                      1.17863              1.17863
dnl_lsb, samples 1, 2, 3   tt         0.0507257,           0.0507257,
                                      0.0417153,           0.0417153,
                                      0.0418935            0.0418935
phase_charge_nc            tt         117.306, 117.305     117.306, 117.305
phase_charge_nc            ss_cold    116.824, 116.823     116.824, 116.823
phase_charge_nc            ff_hot     117.730, 117.728     117.730, 117.728
net_charge_pct             tt         0.00128972           0.00128635
net_charge_pct             ss_cold    0.000855429          0.000857605
net_charge_pct             ff_hot     0.00129841           0.00129051
settle_ns, 4 edges         tt         33.2 to 35.0         31.2 to 33.1
settle_ns, 4 edges         ss_cold    37.6 to 39.0         35.7 to 37.2
settle_ns, 4 edges         ff_hot     30.7 to 33.3         28.8 to 31.4
overhead_ua                tt         176.924              176.924
overhead_ua                ss_cold    176.323              176.323
overhead_ua                ff_hot     177.473              177.473
=========================  =========  ===================  ===================

Settling reads about 1.9 ns shorter, because clk now leaves the sequencer's
own clock through the same bridge as the controls. Before, the analog clock
crossed VDDL/2 in the middle of its 2 ns edge and reached the sequencer 1 ns
later through the adc_bridge.

The code sweep remains the largest cost by far. The whole sign-off runs it 93
times, and the planted fault 3 times more, at about 130 s a run against about
100 s for a pulse. Section 6.4 takes up the code sweep again with the drawn core.

6.3 Pair margin of a drawn sink
-------------------------------

The loop bench read pair_margin_v from the operating point of the pair
devices themselves (@m...[vds] and [vdsat]). Extraction renames the devices
of a drawn sink, so such a line voids the run. The bench now holds two copies
of the pair device (W = 60 um, L = 4 um, n-well at VDDH) outside the stage,
whose source, gate and drain copy tail, xsense or ref, and vcg or mirror
through ideal voltage sources. Each copy carries the current of the device
it copies, and the figure is still the smaller vds less vdsat of the two
sides. Against the old reading, in a copy of the bench that printed both
(run while designing on the blocks of commit f46ba51), the two agree to better
than 1 nV at tt, ss_cold and ff_hot, where the figure reads as below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 1
     - Code 8
     - Code 63
   * - tt
     - 0.469 V
     - 0.402 V
     - 0.325 V
   * - ss_cold
     - 0.441 V
     - 0.385 V
     - 0.319 V
   * - ff_hot
     - 0.504 V
     - 0.412 V
     - 0.320 V


6.4 Cost of a run of the drawn stage
------------------------------------

A clean clone of commit cc61d9f, the first with the drawn core in every
bench, took 339 CPU minutes in CI against the limit of 150 (the CI budget of
the tool notes). The runs that located the cost are listed below. Each is one
ngspice run of the deck that ``signoff sim`` wrote for commit cc61d9f at tt,
changed as stated, on the shared 8-core machine while other runs shared it.
The CPU seconds given are of runs with one thread.

Two costs add to every run. First, loading the deck: each g5v0d10v5 device
of the kit expands into about 190 lines of its own model and mismatch
parameters, so the 880 kit devices of the stage and its control buffers
(175 in the extracted hbridge, 131 in rgc_sink, 28 in each of the 13 level
shifters, 121 in dac6, 78 in the buffers) were estimated to take about 25 s
of CPU to load, 28 ms a device (an estimate that section 6.6 corrects to
4 s to 6 s, the first operating point included). A ``reset`` after ``alterparam`` loads the deck again, and
the codes bench did so twice, the loop bench three times. Second, the code
sweep: every point of the DC sweep falls back to gmin stepping from a cold
start, 300 iterations a point. A sweep of IREF or VDDH at a fixed code
converges from the point before in about 9 iterations a point, so the
fallback comes from the level-shifter latches that flip at each code, not
from the sink.

=====================================================  ======  ==============================================
Run                                                    CPU s   Outcome
=====================================================  ======  ==============================================
Codes bench as committed (DC sweep, 3 loads)           169     19,072 iterations, 97 s of analysis
16 codes, DC, as committed                             --      12 of 16 points fall back, 6,447 iterations
16 codes, DC, itl2 = 200                               --      12 fall back, 11,412 iterations
16 codes, DC, Gray order                               --      11 fall back, 6,101 iterations
16 codes, DC, rshunt 1e12, or gmin 1e-10               --      12 and 13 fall back, 6,612 and 6,176 iterations
16 codes, DC, gminfactor 100                           --      12 fall back, 5,949 iterations
Codes as steps in time, trapezoidal, reltol 1e-4       --      about 300 time points a code edge
Same, reltol 1e-3                                      --      78 time points an edge; code 1 18.71 uA after 2 us, DC 18.63 uA
Gear, trtol 1000, chgtol 1e-12, 20 us a code, 8 codes  --      25 time points an edge, every code within 1e-7 of DC
64 codes so, digital sources, chgtol 1e-12             109     13,478 iterations
Same, chgtol 1e-11                                     97      10,894 iterations, within 1e-4 LSB of DC
Same, chgtol 1e-13, or Gear of first order             199     27,444 and 24,820 iterations
Same at ff_hot                                         218     26,551 iterations, 28 a time point
16 codes at ff_hot, PWL sources in place of digital    --      2,252 iterations against 6,308
64 codes, PWL, code 0 an operating point (committed)   65      8,947 iterations, 1,412 time points
Same, 10 us a code                                     77      8,527 iterations, code 2 off by 0.0006 LSB
Same, code edges of 10 ps or 100 ps                    83      9,693 and 9,690 iterations
Committed deck, and without control buffers            94, 82  every code within 7e-6 LSB of the other
=====================================================  ======  ==============================================

The rows marked -- were shorter runs, compared by their iterations. Raising
trtol alone, or loosening vntol or abstol, changed no count, nor did chgtol
1e-10 once the sources were PWL; slower code edges (5 ns to 1 us) cost more.
The last four rows are the committed deck at tt, the first of them alone on
the machine, the next two four at once, and the last pair side by side while
four runs of CI shared the machine. The codes bench now drives the stage's
controls as ideal levels: each code is read as a DC point, where a control
buffer's output is its rail, and the 78 devices of the 13 buffers cost an
eighth of each run. The other benches keep the buffers.

The codes bench now holds each code for 20 us in a transient. Each latch flips
in time, and the second-order Gear method with a loose charge tolerance then
grows its step to 20 us, which damps every mode of the stage, so the point read
10 us after the edge is the DC solution to the tolerance of its Newton solve.
The code and polarity are PWL sources that the control section fills in: the
same run driven by XSPICE digital sources through dac_bridge took about three
times as many Newton iterations at ff_hot. A first cut named each source as
``alter @$source[pwl]``: ngspice accepted the line but left the source as it
was, so every step read code 0 and fs_current failed at once. The bench now
writes ``alter vu_$name pwl = points``, which takes the substituted name. Code 1 is the run's starting
operating point and code 0 an operating point of its own after the run,
because the sink wakes from its starved state at code 0 too slowly for a step
of 20 us (18.79 uA at 10 us and 18.60 uA at 20 us, against 18.63 uA). The loop
bench changes the code on its source with ``alter`` in place of a reset, and
solves each operating point cold, as before, with its latch check.

The old and new decks were compared on the same design: the codes bench of
commit cc61d9f (DC sweep) against that of commit 77736e9, whose design is the
same (only benches and notes differ). The old column comes from ``signoff
sim --samples 0`` at each corner and ``--samples 3`` at tt on cc61d9f, the new
one from the whole ``signoff run`` of 77736e9. Every figure lies within 1% of
its old value or 0.5% of its limit; the largest change of any code's current
at tt is 1.5e-5 LSB.

=========================  =========  ============================  ============================
Figure                     Corner     cc61d9f, DC sweep             77736e9, steps in time
=========================  =========  ============================  ============================
ifs_ma, both polarities    tt         1.17305                       1.17305
ifs_ma, both polarities    ss_cold    1.16823                       1.16823
ifs_ma, both polarities    ff_hot     1.17729                       1.17729
dnl_lsb                    tt         0.0027568                     0.0027561
dnl_lsb                    ss_cold    0.0027079                     0.0027078
dnl_lsb                    ff_hot     0.0028451                     0.0028436
inl_lsb                    tt         0.0034777                     0.0034775
inl_lsb                    ss_cold    0.0035684                     0.0035683
inl_lsb                    ff_hot     0.0034985                     0.0034984
ifs_ma, samples 1, 2, 3    tt         1.18388, 1.17493, 1.18327     1.18388, 1.17493, 1.18327
dnl_lsb, samples 1, 2, 3   tt         0.117865, 0.136127, 0.062810  0.117866, 0.136127, 0.062810
=========================  =========  ============================  ============================

The new codes deck took 65 s and 73 s of CPU in two runs alone on the
machine, against 169 s for the old one, and the loop bench loads its deck once in place of four times.
The same deck run four and eight at once took 80 s and 90 s each, so eight
runs at once cost a quarter more CPU than one alone; ``.ci/run`` runs four.
The whole ``signoff run`` of the four configurations of commit 77736e9 took
200 CPU minutes with eight runs at once (1,707 s on 8 cores), against 275
for commit cc61d9f with five at once. The code sweeps remain most of it: 93
runs of 75 s to 147 s each with eight at once, 168 minutes in all, against 29
minutes for the 28 runs of the stage's other benches.
The codes bench then lost its control buffers (the last rows of the table
above). Their 78 devices took mismatch draws before the stage's devices, so
the codes bench's samples are new draws since: at nominal every code moved by
under 7e-6 LSB, while the worst sample of row (6) is now 0.168 LSB (ss_cold
sample 23) against 0.151 LSB before (ss_cold sample 12), and row (1) with
mismatch spans 1.1571 mA to 1.1881 mA against 1.1519 mA to 1.1914 mA. The
other benches keep the buffers, whose instances now come before the stage's
in the netlist. Their figures agree to the fourth digit between the runs of
commits 77736e9, d111795 and 7bd34d4, but for the sub-microamp load current
while SAFE is high (limit 18.6 uA), which read 0.46 uA at ss_cold in the runs
of 77736e9 and 7bd34d4 and 0.43 uA in that of d111795, with the same supply
deck.

The whole ``.ci/run`` on a clean clone of commit d111795, with four runs at
once, took 184.6 CPU minutes (2,839 s for the stage's sign-off on 8 cores),
and on one of commit 7bd34d4, which changes only the reset bench's reading
of VDDL, 166.2 CPU minutes (2,567 s); the same work thus varies by a tenth
from one run to the next. It is still above 150, and ``ci_time`` stays in ``signoff/pending`` with this
record as its third attempt (the first two are in section 6.2 and the DC rows
above). Of it, the 93 code sweeps of the rows took 147 minutes, 58 s to 134 s
a run (95 s on average) with four runs at once. Section 6.6 gives the
fourth attempt.

6.5 Reset bench without co-simulation
-------------------------------------

In CI on commit cc61d9f the reset bench gave no value at ss_cold and ff_hot:
ngspice rejected a time step that ended at a clock event of the sequencer,
and the Icarus shim of d_cosim, which cannot go back in time, stopped the run
with a time reversal at 23.5 us, the start of FIRST. ``irreversible=1`` on the
d_cosim model did not help. No input of the sequencer depends on the stage,
so the bench now runs stim_seq alone in
Icarus first (``benches/reset_seq.sv``, built by ``make rtl``) and replays its
outputs from a d_source through the same bridges as the pulse bench. The
sequence is the same as in d_cosim: amp 63, width 100, gap 40, cathodic first,
ARM at 7.5 us, FIRST at 23.5 us, GAP at 123.5 us and the reset at 143 us.
With no clock event in the analog run, the bench runs the whole cathodic phase
of 100 us in place of an electrode started from its charged state, and took
106 s to 137 s a run in the whole sign-off of commit 77736e9, eight runs at
once. That run reads 0.292 V to 0.294 V on the electrode at the reset, a time
constant of 411 us to 414 us, and 0.20 mV to 0.21 mV left 3 ms after the
reset, at the three corners.

6.6 Linear solver
-----------------

The estimate above that loading the deck took about 25 s of every run was
wrong. ngspice's ``rusage all`` on the codes deck of commit e86232d at tt
(``signoff sim``, then ngspice by hand in a copy of the run folder) gives
0.7 s to read the netlist, 2.7 s to expand its subcircuits and parameters and
1.2 s to parse it, and the first operating point takes 1.7 s more. The rest
is the transient: 1,406 time points and 8,090 Newton iterations. With the
default Sparse 1.3 solver, device evaluation took 60 s, factoring 19 s and
solving 9 s of it, on the loaded machine.

Run side by side on the same deck, the codes bench took 56 s of CPU with KLU
against 79 s with Sparse 1.3, with 8,005 against 8,090 iterations, factoring
in 3.8 s and solving in 1.1 s. Every figure of a run of ``signoff sim`` with KLU matched
the whole run of commit 7bd34d4 to the printed digits or within the noise
of the solve (below 1e-6 LSB in the codes, 2e-6 % in the compliance):
codes at tt, ss_cold and ff_hot with samples 1 and 2 at ff_hot, compliance,
rout, loop, pulse, supply and reset at tt. Device bypass (``bypass=1``)
took a further 9% off the codes bench but moved its currents in the seventh
digit, and was not taken.

A first cut selected KLU for every bench of the stage through the
configuration's ``[spice] options``. In CI on a clean clone of commit 6913220
the operating points of the compliance and rout benches then failed gmin
stepping and converged only by ngspice's transient fallback, and signoff
noted it: those 13 runs took 103 s and 105 s each, against 15 s and 16 s with
Sparse 1.3 in the run of commit 7bd34d4. The loop bench was slower with KLU
too. Four benches run side by side at tt on commit 6913220, once with KLU and
once without, took 108 s and 144 s (pulse), 80 s and 111 s (reset), 90 s and
129 s (supply), and 72 s and 49 s (loop at -20 C), with the same figures. KLU
is therefore selected in the decks of the four transient benches (codes,
pulse, reset and supply) and nowhere else.

The number of time points is set by the step control, not by the circuit:
each code edge takes 21 to 25 time points whether one bit changes or six, as
the step doubles from the 1 ns edge up to 20 us. A Gray-code order of the
codes would therefore not shorten the run.

``.ci/run`` now runs two sign-off runs at once, as a 2-core machine would,
because runs that share the machine take more CPU time each. On a clean clone
of commit e315096, with the model bench, the sequencer's benches and its flow
added, the whole ``.ci/run`` took 140.0 CPU minutes (4,148 s for the stage's
sign-off on 8 cores), within the budget of 150. The 93 code sweeps took 62 s
each on average, against 95 s in the run of commit d111795, and ``ci_time``
has left ``signoff/pending``. The run before it, of commit 6913220, had
selected KLU for every bench and took 151.2 CPU minutes with the model bench
failing early.

6.7 Cost of the drawn stage
---------------------------

With every block drawn, each bench of the stage simulates the top extracted
flat. A first whole run of the stage's sign-off on commit 2dc2055, in a
clean clone with six runs at once, took 44.6 minutes of wall time and
218 CPU minutes, and two code sweeps gave no value. In 45 of the 93 code
sweeps the operating points of codes 1 and 0 failed gmin stepping, and 2 of
them failed source stepping too and fell back to a transient operating point,
which ran past the 30 minutes that signoff allows (ss_cold samples 21 and
26). The same decks with the leaves listed instead converged by gmin
stepping. With the top, KLU's default pivot threshold (pivrel 1e-3) left the
Newton steps of gmin stepping to fail. At ss_cold sample 26, run by hand,
pivrel 1e-2, Sparse 1.3, and a shunt of 1 TOhm on every node each converged
by gmin stepping in 8,425 to 8,473 iterations, to the same currents within
1e-6. The codes deck now sets pivrel 1e-2, which changes no element of the
circuit, and every one of the 93 sweeps of ``signoff sim -j 8
signoff/torvel.toml codes`` on commit e2a2326 converged by gmin stepping, in
9.0 minutes of wall time and 69 CPU minutes (44 s a sweep).

One code sweep at tt was timed at each step of the drawing, with the
codes deck of commit e2a2326, by three rounds of ``signoff sim -j 1 CONFIG
codes --corner tt --samples 0`` in turn on an otherwise idle machine. The
configurations differ only in what they list: every step before the top
includes the estimated wire loads of what is still a schematic
(``benches/schematic_wires.inc``). The machine's speed wandered by a factor
of up to 1.8 between rounds, so the least time of the three rounds is given,
with ngspice's own counts, which do not wander, from one run of each deck by
hand.

.. list-table::
   :header-rows: 1

   * - Step
     - Least time
     - Ratio to the step before
     - Equations
     - Transient iterations
   * - leaves hbridge, lvlshift and rgc_sink drawn
     - 25.0 s
     -
     - 4,291
     - 8,123
   * - and discharge
     - 26.0 s
     - 1.04
     - 4,341
     - 8,104
   * - and dac6
     - 29.7 s
     - 1.14
     - 4,736
     - 7,105
   * - the top extracted in place of the leaves
     - 32.7 s
     - 1.10
     - 4,736
     - 7,249

The drawn stage costs 1.31 times the first release's sweep at tt, most of it
in the 82 separate units and 53 dummies of the drawn dac6 and its
capacitances (189,000 lines of deck against 170,000). The top adds its
wires, but no equation, because its nets are the ports that the leaves
already had.

``.ci/run`` now runs the stage's sign-off on every core and the six block
configurations one after another beside it on two. On a clean clone of
commit 8f0a3c4 with an empty HOME the whole ``.ci/run`` took 15.2 minutes of
wall time and 93.6 CPU minutes, of which the stage's sign-off took 790 s and
the block configurations 111 s in all. The review of the first release
measured 80 minutes of wall time for 159 CPU minutes with two runs at once,
and 1,330 s for the stage's sign-off alone on every core. No run of
``.ci/run`` was made with the wider use of the cores alone, before the
blocks were drawn and the codes deck changed.

7. Layout
=========

Every block of the stage and its top are drawn by ``layout/core.py`` with
klayout.db (``make layout`` writes ``build/gds/``). The device drawings are in ``layout/devices.py``, the rows,
channels and trunks in ``layout/wiring.py``, and each block's placement in a
module of its own. Every block is a stack of device rows. A row of NMOS sits
in a p-tap ring and a row of PMOS in an n-well with its own n-tap ring on
VDDH, so wells and substrate are tied inside each block and the stage has
one ground, VSS. Each terminal rises on met1 into a channel of horizontal met2
tracks, one per net. Rows that share most of their nets face each other
across one channel, the upper row drawn upside down. A net used in more than
one channel runs on a vertical met3 trunk beside the rows. Ports and probed
nets are labelled on metal in each top cell.

The drawn blocks and the top are listed below with the figure of each one's
own configuration (``signoff run signoff/NAME.toml`` in the clean-clone run
of ``.ci/run`` on commit 8f0a3c4, worst of tt, ss_cold and ff_hot, extracted
layout).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 36 22

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row
     - Worst
   * - dac6
     - 17,418
     - 2,304
     - IOUT at code 63 into a diode-connected NMOS, 111.15 uA to 122.85 uA
     - 117.76 uA (ff_hot)
   * - rgc_sink
     - 30,525
     - 1,285
     - phase margin at code 1, at least 45 deg
     - 69.4 deg (ff_hot, -20 C)
   * - hbridge
     - 20,842
     - 1,244
     - each switch at 1.17 mA, 1.8 kOhm, VDDH 3.0 V, at most 43 Ohm
     - 31.3 Ohm (ff_hot)
   * - discharge
     - 2,806
     - 281
     - largest resistance over the electrodes' swing, at most 200 Ohm
     - 121.8 Ohm (ss_cold)
   * - lvlshift
     - 727
     - 103
     - delay from IN to OUT, VDDL 1.62 V, VDDH 3.6 V, at most 30 ns
     - 14.3 ns (ss_cold)
   * - stim_core
     - 124,941
     - 7,489
     - full-scale current into 1 kOhm, 1.1115 mA to 1.2285 mA
     - 1.1774 mA (ff_hot)

7.1 Wire sizing
---------------

Extraction is capacitance only, so the resistance of the wires that carry
the load current is summed by hand from the PDK's own values below. Sheet
and cut resistances are those of Magic's sky130A technology file, and the DC
current limits (average, at a junction temperature of 90 C) are those of the
technology LEF of sky130_fd_sc_hd.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Layer
     - Resistance
     - DC current limit
   * - met1, met2
     - 0.125 Ohm/sq
     - 2.8 mA/um
   * - met3, met4
     - 0.047 Ohm/sq
     - 6.8 mA/um
   * - mcon
     - 9.3 Ohm
     - 0.36 mA
   * - via1
     - 4.5 Ohm
     - 0.29 mA
   * - via2, via3
     - 3.41 Ohm
     - 0.48 mA

Every wire of the load current is at least 3 um wide (8.4 mA on met2), and
each source or drain column of a switch or sink unit reaches its track
through its own stub and via1, which carries at most 0.1 mA. Via2 and via3
join tracks and trunks in arrays of tens of cuts.

7.2 Common source of the 1:10 pair
----------------------------------

An IR drop between the sources of the input and output units of the mirror
lowers the output's gate-source voltage. Each of the two mirror rows has its
10 output units (W = 40 um as two fingers of 20 um) on both sides of its
input unit, with a dummy at each end, so the two input units share the
centroid of the 20 output units. The rows face each other, and the sources of
all 22 units meet on one VSS track of 6 um of met2 under 6 um of met3
(0.0057 Ohm/um). The units span 65 um and the current leaves at one end, so
the voltage along the span is quadratic, and the inputs at the centre sit
above the mean of the outputs by I R' L / 24 = 1.17 mA x 0.0057 Ohm/um x
65 um / 24 = 18 uV. At the unit's gm/Id of 7.4 per volt this raises the
output current by 0.013%. That gm/Id, and the unit's gain of current with
drain voltage below, come from a DC sweep of one unit (two fingers of 20 um
by 2 um, 58.5 uA, drain at 0.3 V, tt), which is not kept in the project. The
stub, via and contacts of each unit are alike and carry the same current, so
they add the same degeneration to every unit and cancel in the ratio.

7.3 Drain side of the sink
--------------------------

The amplifier holds xsense at ref, so what matters is how far the output
drains lie below the point where rprobe taps x, compared with how far the
input drains lie below the pair's tap on ref. The mirror's x track (6 um of
met2) carries the whole current. On average an output drain lies 0.84 mV
below the trunk (a lead of 12.8 um and a third of the 65 um span), and the
6 um met3 trunk adds 0.61 mV over the 66 um up to the cascode channel, above
which no current flows to the tap, 1.45 mV in all. The input drains reach
the pair's tap over 52 um of 3 um track and 70 um of 3 um trunk at 117 uA,
0.38 mV in all. The output units therefore see 1.07 mV less drain voltage
than the inputs. A unit gains 0.030% of current per mV of drain voltage at
0.3 V (tt), so the output current falls by 0.032%. The drop on OUT (3 um
track, 4 um trunk, about 1.7 mV) only takes headroom, because the output is
a current source.

7.4 Bridge
----------

Each diagonal is the mirror image of the other about the centre of the
block. The top switches face the bottom switches across one channel, in
which ELA and ELB run on 6 um tracks of met2 (0.0208 Ohm/um) at one height,
19.4 um long, labelled at their outer ends. VDDH (6 um) is fed from trunks on
both sides, and SNK (6 um) is labelled at the centre. For the cathodic
diagonal the sum is 0.20 Ohm (ELB from the top switch's drains to its port,
half of its 19.4 um), 0.23 Ohm (ELA from its port to the middle of the
bottom switch), 0.79 Ohm (VDDH, two feeds of 62 um and 101 um in parallel)
and 0.26 Ohm (SNK to its label), 1.5 Ohm in all, or 1.7 mV at 1.17 mA. The
anodic diagonal is the same by symmetry. The wires take 1.7 mV of the 0.19 V
headroom margin of row (2). They change full scale only through the sink's
output impedance, by less than 0.001%.

7.5 Fingers in another model bin
--------------------------------

The first sink drew its units as four fingers (10 um for the mirror,
12.5 um for the cascodes). The kit's g5v0d10v5 models are binned by width,
with one bin from 20 um to 1,000 um at lengths from 0.5 um to 3 um, so the
fingers were simulated with other model parameters than the schematic's
40 um and 50 um units. The stage's
rout bench (tt, VDDH 3.0 V) fell from 141.4 MOhm and 61.7 MOhm with every
block a schematic (commit 54e639b) to 124.4 MOhm and 56.4 MOhm at -20 C and
85 C (commit 3aae162). The units are now two fingers of 20 um and 25 um.

The bridge's switches are fingers of 10 um, in the bin below 20 um, while
the schematic's switches are wider. Their resistance barely moves: 24.3 Ohm
to 25.9 Ohm on the schematic against 24.1 Ohm to 26.4 Ohm extracted
(ss_cold, VDDH 3.0 V, the bench of hbridge's own configuration), so they
were left as drawn. The discharge switch's fingers are 25 um, in the
schematic's bin, and dac6's steering switches and dump diode are fingers of
about 4 um (section 7.9).

7.6 Wiring of the level-shifter latch
-------------------------------------

The first level shifter put its NMOS and PMOS rows each under a channel of
its own, joined by a trunk for every shared net. X and Y carried 29 fF each
(the schematic estimate was 3 fF), and the shifter's own bench at VDDL
1.62 V, VDDH 3.6 V and tt read 6.7 ns and 20.7 ns for the rising and falling
edges (layout of commit 3aae162), against 2.0 ns and 7.3 ns for the
schematic. The PMOS row is now drawn upside down over one channel shared
with the NMOS row, with no trunk. The cell shrank from 1,632 um2 to 727 um2,
X and Y carry 13 fF and 14 fF, and the same bench reads 4.4 ns and 13.7 ns.

7.7 Wiring on x and vcg
-----------------------

The extracted sink carries 418 fF on x and 282 fF on vcg (commit 6ead403),
against the 50 fF and 20 fF that the schematic estimated. The sink's own
bench at code 1 and tt reads a unity-gain frequency of 6.49 MHz and 5.16 MHz
at -20 C and 85 C, against 7.39 MHz and 5.95 MHz for the schematic, and a
phase margin of 69.5 deg and 71.7 deg, against 73.1 deg and 74.6 deg. A met3
plate over both mirror rows first joined their VSS tracks. It covered the x
tracks between them, and x carried 576 fF (commit 3c07316). The VSS track
now has met3 over itself alone, and the cascode and amplifier channels keep
narrow tracks where no load current flows.

7.8 Stage figures with the drawn core
-------------------------------------

With the extracted hbridge, lvlshift and rgc_sink in place of their
schematics, the short benches of the stage give the figures below at tt
(``signoff sim signoff/torvel.toml BENCH --corner tt``). The schematic column
is commit 54e639b with every block a schematic, and the extracted column is
commit 6ead403. The loop figures of the extracted column come from a copy of
the loop bench without its pair-margin lines, which read device operating
points that the extracted netlist does not name.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure (tt)
     - Schematic
     - Extracted core
   * - compliance ifs_change_pct, -20 C and 85 C
     - -0.00027 and -0.00046
     - -0.00028 and -0.00047
   * - compliance vsnk_v, -20 C and 85 C
     - 0.8401 and 0.8155
     - 0.8400 and 0.8155
   * - rout_mohm, -20 C and 85 C at VDDH 3.0 V
     - 141.4 and 61.7
     - 139.3 and 61.0
   * - rout_mohm, 27 C
     - 235.6
     - 230.2
   * - pm_deg, codes 1, 8, 63, -20 C
     - 72.7 to 82.5
     - 69.2 to 77.6
   * - pm_deg, codes 1, 8, 63, 85 C
     - 74.3 to 82.3
     - 71.6 to 77.2
   * - ugf_mhz, -20 C
     - 7.30 to 7.45
     - 6.49 to 6.77
   * - ugf_mhz, 85 C
     - 5.88 to 6.29
     - 5.16 to 5.66

The codes bench was run at tt on commit 6ead403, once with ``--schematic``
and once extracted, without mismatch. Both read a full scale of 1.17305 mA
in each polarity, a largest DNL of 0.0028 LSB and a largest INL of
0.0035 LSB.


7.9 DAC (dac6)
--------------

dac6 is drawn by ``layout/dac6.py`` with the same rows, channels and trunks
as the core. The 16 reference units, the 63 DAC units, the detector load
and the two VBN units fill an array of 7 by 13 cells inside a full ring of
dummies (9 rows by 15 columns, 53 dummies with every terminal on VDDH). Bit 0
sits at the centre, and every other group takes pairs of cells that mirror
each other through the centre, so each bit, the reference and the VBN tap
share one centroid. The detector load takes one cell of a pair and a dummy
the other. GATE runs as a met2 track along each channel of the array. Rows
drawn upside down are shifted sideways by 2 um, so that their risers fall
between those of the row below, with signs that keep the point symmetry. A
PMOS row under the array holds the detector, the enable gates and the
steering pairs in bit order, and faces an NMOS row that also holds the pin
resistor and the down-shifter's PMOS in their VDDL n-well. The 30 um and
8 um MIMs sit over the array and the 15 um delay MIM over the periphery's
channel.

Every unit is one finger, as in the schematic, and the extracted netlist
holds the 82 units as 82 devices of w = 2 um, l = 8 um, none with m, so each
has its own mismatch draw. The steering switches and the dump diode are
fingers of about 4 um, because single fingers would stand 8 um to 32 um
tall, and so fall in another model bin than the schematic's devices. In the
schematic at tt that moved the currents of codes 8, 16, 32 and 63 by 0.010%
to 0.017% (10 nA, 0.005 LSB at most). Two failures were met on the way.
Magic's full rules need 2 um between high-voltage n-wells, and the first
stacked rows stood 1.4 um apart, so the VDDH wells of stacked rows are now
merged. The 0.69 um pin resistor had its rpm narrower than rpm.1a allows
(1.27 um), and the resistor drawing now widens it.

The block is 17,418 um2 with 2,304 fF of wiring. GATE carries 385 fF
(183 fF of it to VDDH) against the schematic's estimate of 80 fF to ground,
and TAIL5 177 fF against 40 fF. The block's own row, IOUT at code 63 into a
diode the size of the sink's input side, reads 117.33 uA at tt, 116.85 uA at
ss_cold and 117.76 uA at ff_hot (``signoff run signoff/dac6.toml`` on commit
332c7b7), against 117.32 uA for the schematic at tt. The planted fault
``tests/faults/dac6_unit_on_dump.patch`` draws the first unit of bit 5 in
the lowest row with its drain on DUMP, and LVS finds 35 PMOS groups against
36. Once the drawn dac6 replaced the schematic in the stage, the fault
``msb_steering_swapped.patch``, which swapped the drains in the schematic
alone, was no longer caught, so it now swaps them in the layout script too.
A copy with it applied reads 57.72 nC from the model against 117.30 nC.

The spread of the codes bench over the 30 fixed-seed samples at tt with the
drawn dac6 is compared below with the same bench with dac6, discharge and
the top as schematics and their estimated wire loads (``make
mismatch-schematic``, ``signoff/schematic/torvel_schematic.toml``, on commit
0c58eea). The drawn column is ``signoff sim signoff/torvel.toml codes`` on
commit e2a2326, with the top extracted. The seeds are the same, but the
extracted netlist holds its devices in another order, so each sample draws
other values for the same unit, and only the spreads can be compared. The
full-scale current is the mean of the two polarities of each sample.

.. list-table::
   :header-rows: 1

   * - tt, 30 samples
     - Schematic
     - Drawn
   * - full scale, mean and sigma
     - 1.17316 mA, 7.36 uA (0.63%)
     - 1.17283 mA, 5.98 uA (0.51%)
   * - full scale, least and greatest
     - 1.15618 mA, 1.18369 mA
     - 1.16297 mA, 1.18859 mA
   * - largest DNL, mean and sigma
     - 0.0736 LSB, 0.0265 LSB
     - 0.0626 LSB, 0.0325 LSB
   * - largest DNL, least and greatest
     - 0.0355 LSB, 0.1541 LSB
     - 0.0156 LSB, 0.1411 LSB

The ratio of the two variances is 1.52 for the full scale and 1.50 for the
DNL, inside the 2.10 that an F test of 29 and 29 degrees of freedom allows
at 5% for two equal spreads, and the means differ by 0.19 and 1.43 of their
standard errors. The drawn DAC's spread therefore agrees with the
schematic's within the sampling noise of 30 samples.

7.10 Discharge switch (discharge)
---------------------------------

The transmission gate is drawn as 4 NMOS and 8 PMOS fingers of 25 um, with
its driver beside it. ELA, ELB, VDDH and VSS are 3 um wide, and each source
and drain column reaches its track through an array of nine via1. The
switch's row is its largest resistance with 50 mV across while the common
mode is ramped from 0.1 V to VDDH less 0.1 V. The weakest point is not at
VDDH/2 but where the NMOS has faded and the PMOS is still weak, at 1.75 V
(ss_cold), 2.15 V (tt) and 2.5 V (ff_hot), so a reading at VDDH/2 would be
79 Ohm at ss_cold instead of 121 Ohm. The row reads 121.77 Ohm at ss_cold,
68.3 Ohm at tt and 54.3 Ohm at ff_hot (commit 68ab091), against 121.60 Ohm
for the schematic at ss_cold. Its wires add 0.75 Ohm through the NMOS and
0.88 Ohm through the PMOS in tracks and trunk vias, and at most 5.3 Ohm with
the via1 arrays, risers and a third of each finger's column, which
extraction, capacitance only, leaves out. The block is 2,806 um2.

7.11 Top (stim_core)
--------------------

``layout/stim_core.py`` places dac6, rgc_sink (mirrored, so that its input
and bias face dac6 and its output the bridge), hbridge and discharge from
left to right, and the 13 level shifters in one row under them, abutted, on
the VDDL side. The last two shifters of the DAC stand in the sink's empty
lower left corner. VDDH and VSS are rings of 3 um, and every wire comes from
one list of nets in the script. The script refuses to build when an end is
unwired or two channel wires are closer than 1 um. The macro is
124,941 um2 (586.0 um by 213.2 um), against the aim of about 0.1 mm2. The
sink's height of 195 um sets the macro's height, and the seventh DAC shifter
forces a gap of 22 um between dac6 and the sink. The macro's configuration
(``signoff/stim_core.toml``) runs both DRC decks, LVS against
``spice/stim_core.spice`` (557 devices, 20 ports), the LEF that ``make lef``
writes with Magic (20 pins, all other metal as obstruction), and the
full-scale current of the extracted top from one operating point, with every
latch checked: 1.1732 mA at tt, 1.1684 mA at ss_cold and 1.1774 mA at ff_hot
(commit 34863d7).

The load current's path through the top's wires adds 1.58 Ohm, or 1.8 mV at
1.17 mA, to the 1.5 Ohm of the bridge (section 7.4), 3.3 mV of the 0.19 V of
headroom margin in all.

.. list-table::
   :header-rows: 1

   * - Wire
     - Drawn
     - Resistance
   * - VDDH
     - 10 um of met4, each bridge trunk fed from a pin of its own
     - 0.27 Ohm
   * - ELB
     - 19.2 um
     - 0.26 Ohm
   * - ELA
     - 24.5 um
     - 0.22 Ohm
   * - SNK
     - 10 um of met4, straight from the sink's OUT to the bridge
     - 0.54 Ohm
   * - VSS
     - 10 um, the sink's trunk straight up to its pin
     - 0.30 Ohm

The wires of 3 um of met3 over the bridge to the discharge switch add about
4 Ohm to the discharge path, which carries no load current. The first cuts
met five faults of DRC or LVS. vbn and safe crossed under the sink on met4
over two shifter outputs, and LVS merged 23 nets; the met4 stretch now runs
only between the last wire on dac6's side and the first on the bridge's. A
control drop of the bridge ended 0.64 um from a wire of its own net (m4.2),
and drops now avoid the shifters' wires. The shifter in the sink's corner
stood 0.36 um from the sink's hvi (hvi.2a needs 0.7 um) and is set back. A
shifter pitch of 34.6 um left a gap of 0.04 um in hvi; at 34.56 um the
shifters abut and their hvi merges. Wires narrowed for spacing no longer
enclosed their via3 (m4.3), and the via arrays now fill the narrowed wire.

With stim_core listed by its layout in ``signoff/torvel.toml``, signoff
simulates it as one flat extracted netlist (902 devices and 2,228
capacitors at tt), in place of the leaves, and renames the benches'
hierarchical probes (xdut.xls_d0.x becomes xdut.xls_d0_x). The compliance
bench at tt (``signoff sim signoff/torvel.toml compliance --corner tt`` on
commit 2dc2055) read -0.00027721% and -0.00047263% at -20 C and 85 C, the
same to the fifth digit as a run with the leaves listed and the top a
schematic without wire loads (-0.00027721% and -0.00047263%, on commit
34863d7). Every bench of the stage therefore runs on the extracted top, with the
wires between the blocks. The control buffers of the benches are listed too,
with the kit's layout extracted (``parasitics = "c"``), so that no part of a
bench's netlist is a schematic.

8. Crossings
============

8.1 First look on the schematic
-------------------------------

The crossing corners are set in ``signoff/crossings/torvel_crossings.toml``,
which CI does not run, and ``make crossings`` runs the codes bench (no
mismatch), the compliance bench (VDDH 3.0 V, as its row) and the loop bench
at each of them into ``build/crossings.txt``. On commit cc226c5 the loop bench
was run at every crossing corner, and the codes and compliance benches at the
four skews. The loop figures are below (smallest pair margin, at code 63,
and the range of phase margin over codes 1, 8 and 63).

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair margin
     - Phase margin
     - Unity gain
   * - ss, -20 C, VDDH 3.6 V
     - 0.425 V
     - 72.5 deg to 82.6 deg
     - 7.1 MHz to 7.3 MHz
   * - ff, 85 C, VDDH 3.0 V, VDDL 1.62 V
     - 0.215 V
     - 75.4 deg to 82.2 deg
     - 6.0 MHz to 6.5 MHz
   * - ff, 85 C, res and cap high
     - 0.320 V
     - 76.4 deg to 82.7 deg
     - 5.6 MHz to 6.0 MHz
   * - ss, -20 C, res and cap low
     - 0.319 V
     - 71.1 deg to 82.1 deg
     - 7.5 MHz to 7.7 MHz
   * - ss, 85 C
     - 0.204 V
     - 73.6 deg to 82.6 deg
     - 5.7 MHz to 6.1 MHz
   * - ff, -20 C
     - 0.431 V
     - 72.9 deg to 82.3 deg
     - 7.5 MHz to 7.7 MHz
   * - sf, -20 C, VDDH 3.0 V
     - 0.457 V
     - 73.9 deg to 82.6 deg
     - 7.3 MHz to 7.4 MHz
   * - sf, 85 C, VDDH 3.0 V
     - 0.345 V
     - 77.5 deg to 82.2 deg
     - 5.8 MHz to 6.3 MHz
   * - fs, -20 C, VDDH 3.0 V
     - 0.188 V
     - 72.1 deg to 82.5 deg
     - 7.3 MHz to 7.4 MHz
   * - fs, 85 C, VDDH 3.0 V
     - 0.075 V
     - 71.2 deg to 83.5 deg
     - 5.9 MHz to 6.2 MHz

At the skews the full-scale current is 1.1675 mA to 1.1728 mA, the largest
DNL 0.0032 LSB and INL 0.0075 LSB, and the compliance change is at most
0.0015% with SNK at 0.811 V to 0.844 V. No row is missed and the pair stays
saturated everywhere, so no size was changed.

The pair margin is thinnest at fs, 85 C and VDDH 3.0 V. There the NMOS
threshold is high and the PMOS threshold low, and the margin is about the
pair's source-gate voltage (1.385 V) less the cascode's gate-source voltage
(1.079 V) and the pair's vdsat (0.231 V). The rout bench there reads
18.8 MOhm, against 235.6 MOhm at tt. Doubling the width of the cascodes
(M3 and M4) raises the margin there to 0.109 V and rout to 48.4 MOhm (tt
384 MOhm), but their gate capacitance brings the unity gain down to 3.7 MHz.
Halving their length gives 0.150 V, but rout falls to 57.9 MOhm at tt, below
the stretch row. Both variants were run while designing, in copies of the
loop and rout benches on commit cc226c5, and neither was taken.

8.2 Record on the drawn core
----------------------------

``make crossings`` was run with hbridge, lvlshift and rgc_sink extracted, the
codes, compliance, loop and pulse runs on commit 303a585 and the rout runs on
commit 170a864, which adds the rout bench to the crossing configuration and
changes no circuit. Every run completed, and every figure meets the limit of
its row. The results are below (full scale in both polarities, largest DNL,
compliance change at VDDH 3.0 V, rout at VDDH 3.0 V, smallest pair margin, and
the range of phase margin over codes 1, 8 and 63).

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale
     - DNL
     - Compliance
     - rout
     - Pair margin
     - Phase margin
   * - ss, -20 C, VDDH 3.6 V
     - 1.1742 mA
     - 0.0026 LSB
     - -0.0002%
     - 145.9 MOhm
     - 0.425 V
     - 69.2 deg to 77.8 deg
   * - ff, 85 C, VDDH 3.0 V, VDDL 1.62 V
     - 1.1723 mA
     - 0.0030 LSB
     - -0.0005%
     - 61.0 MOhm
     - 0.215 V
     - 72.6 deg to 77.1 deg
   * - ff, 85 C, res and cap high
     - 1.1773 mA
     - 0.0028 LSB
     - -0.0005%
     - 61.0 MOhm
     - 0.320 V
     - 73.6 deg to 77.7 deg
   * - ss, -20 C, res and cap low
     - 1.1682 mA
     - 0.0027 LSB
     - -0.0002%
     - 145.9 MOhm
     - 0.319 V
     - 67.8 deg to 77.2 deg
   * - ss, 85 C
     - 1.1705 mA
     - 0.0024 LSB
     - -0.0004%
     - 60.4 MOhm
     - 0.204 V
     - 70.9 deg to 77.5 deg
   * - ff, -20 C
     - 1.1763 mA
     - 0.0033 LSB
     - -0.0003%
     - 133.3 MOhm
     - 0.431 V
     - 69.2 deg to 77.5 deg
   * - sf, -20 C, VDDH 3.0 V
     - 1.1675 mA
     - 0.0028 LSB
     - -0.0002%
     - 178.5 MOhm
     - 0.457 V
     - 70.1 deg to 77.7 deg
   * - sf, 85 C, VDDH 3.0 V
     - 1.1699 mA
     - 0.0026 LSB
     - -0.0003%
     - 89.3 MOhm
     - 0.346 V
     - 74.8 deg to 77.2 deg
   * - fs, -20 C, VDDH 3.0 V
     - 1.1710 mA
     - 0.0032 LSB
     - -0.0004%
     - 86.0 MOhm
     - 0.188 V
     - 68.8 deg to 77.7 deg
   * - fs, 85 C, VDDH 3.0 V
     - 1.1728 mA
     - 0.0028 LSB
     - -0.0015%
     - 18.5 MOhm
     - 0.074 V
     - 68.2 deg to 78.4 deg

The unity-gain frequency of the loop is 4.96 MHz to 6.96 MHz, a little below
the 5 MHz of the settling budget with res and cap high at ff and 85 C, which
the pulse runs below show costs no settling margin. The thinnest cases stay
those of 8.1 (the pair margin and rout at fs, 85 C and VDDH 3.0 V), and both
still meet their rows, so no size was changed.

The full-scale pulse was run into 1.8 kOhm at VDDH 3.0 V, where SNK steps
most at each handover (note 3.2). The figures below are those of the pulse
bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase charge
     - Net charge
     - Settling
     - Peak in the first us
   * - tt, 27 C
     - 117.0 nC
     - 0.0007%
     - 53.7 ns to 77.5 ns
     - 1.183 mA
   * - ss, -20 C, res and cap high
     - 116.8 nC
     - 0.0006%
     - 54.8 ns to 77.2 ns
     - 1.180 mA
   * - ff, 85 C, VDDH 3.0 V, VDDL 1.62 V
     - 117.2 nC
     - 0.0008%
     - 53.2 ns to 78.8 ns
     - 1.185 mA

Settling into 1.8 kOhm takes about 20 ns to 40 ns longer than into 1 kOhm,
because SNK must move further at each handover, and stays far inside the
1 us of row (4) and the 300 ns of its stretch row. The peak exceeds the final
current by about 1%, under 1 LSB.


8.3 Record on the drawn stage
-----------------------------

``make crossings`` was run again with every block drawn and the top
extracted, with dac6, discharge, stim_core and the control buffers added to
``signoff/crossings/torvel_crossings.toml`` as in the stage's
configuration, on commit e2a2326 (``make -j 5 -k crossings``, the record in
``build/crossings.txt``). Every run completed, and every figure meets the
limit of its row. The results are below, in the columns of section 8.2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale
     - DNL
     - Compliance
     - rout
     - Pair margin
     - Phase margin
   * - ss, -20 C, VDDH 3.6 V
     - 1.1743 mA
     - 0.0008 LSB
     - -0.0003%
     - 145.5 MOhm
     - 0.425 V
     - 69.2 deg to 77.8 deg
   * - ff, 85 C, VDDH 3.0 V, VDDL 1.62 V
     - 1.1725 mA
     - 0.0009 LSB
     - -0.0005%
     - 60.9 MOhm
     - 0.215 V
     - 72.6 deg to 77.1 deg
   * - ff, 85 C, res and cap high
     - 1.1774 mA
     - 0.0008 LSB
     - -0.0005%
     - 60.9 MOhm
     - 0.320 V
     - 73.5 deg to 77.7 deg
   * - ss, -20 C, res and cap low
     - 1.1684 mA
     - 0.0009 LSB
     - -0.0003%
     - 145.5 MOhm
     - 0.319 V
     - 67.8 deg to 77.2 deg
   * - ss, 85 C
     - 1.1706 mA
     - 0.0008 LSB
     - -0.0004%
     - 60.2 MOhm
     - 0.204 V
     - 70.8 deg to 77.5 deg
   * - ff, -20 C
     - 1.1765 mA
     - 0.0010 LSB
     - -0.0003%
     - 133.0 MOhm
     - 0.431 V
     - 69.2 deg to 77.5 deg
   * - sf, -20 C, VDDH 3.0 V
     - 1.1676 mA
     - 0.0009 LSB
     - -0.0002%
     - 178.0 MOhm
     - 0.457 V
     - 70.1 deg to 77.7 deg
   * - sf, 85 C, VDDH 3.0 V
     - 1.1701 mA
     - 0.0008 LSB
     - -0.0003%
     - 89.0 MOhm
     - 0.346 V
     - 74.7 deg to 77.2 deg
   * - fs, -20 C, VDDH 3.0 V
     - 1.1712 mA
     - 0.0011 LSB
     - -0.0004%
     - 85.8 MOhm
     - 0.188 V
     - 68.8 deg to 77.7 deg
   * - fs, 85 C, VDDH 3.0 V
     - 1.1729 mA
     - 0.0011 LSB
     - -0.0015%
     - 18.4 MOhm
     - 0.074 V
     - 68.2 deg to 78.4 deg

The currents, rout and margins stay within 0.3% of the record of section
8.2 on the drawn core, the largest DNL without mismatch fell from about
0.003 LSB to 0.001 LSB with dac6 drawn, and the thinnest cases are the same: the pair margin
(0.074 V) and rout (18.4 MOhm) at fs, 85 C and VDDH 3.0 V, and the phase
margin at code 1 (67.8 deg) at ss, -20 C with res and cap low. The
full-scale pulse into 1.8 kOhm at VDDH 3.0 V gives the figures below, with
the net charge through the load from ARM to the end of DISCHARGE (note 3.5).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase charge
     - Net charge
     - Settling
     - Peak in the first us
     - Whole pulse
   * - tt, 27 C
     - 117.0 nC
     - 0.0008%
     - 54.1 ns to 77.2 ns
     - 1.183 mA
     - -0.96 pC
   * - ss, -20 C, res and cap high
     - 116.8 nC
     - 0.0006%
     - 55.1 ns to 76.7 ns
     - 1.181 mA
     - -0.75 pC
   * - ff, 85 C, VDDH 3.0 V, VDDL 1.62 V
     - 117.2 nC
     - 0.0009%
     - 53.6 ns to 78.1 ns
     - 1.185 mA
     - -1.10 pC

9. Real-number model
====================

The model ``stim_core_rn`` (``model/stim_core_rn.sv``) describes the stage
for Icarus. The DAC's bit weights scale the IREF current, the sink mirrors it
1:10 with its output conductance and compliance, and the load takes a share
of the sink current that follows the switches. Each handover moves that
share after a delay and with one time constant, and DAC_EN moves the DAC in
the same way. The load current is integrated exactly between events, with a
capacitor in series with the load and the discharge switch across it where
they apply. SAFE follows VDDL between a trip point and a hysteresis taken
from the supply bench at tt (design note 5.4). Noise, mismatch and leakage
are not modelled.
The model bench (``model/bench.py``, bench ``model`` of ``signoff/torvel.toml``)
takes every parameter at each corner from two block runs:
``model/dac_block.sp`` (dac6 into its sink, SNK held by a source, and the
discharge switch) and ``model/bridge_block.sp`` (hbridge through its control
buffers and level shifters, fed by the sink and loaded by the discharge
switch and 1 kOhm). It then runs the sequencer and the model in Icarus for a
pulse of width 20 and one of width 100 (amp 63, gap 10, dis_len 50,
1 kOhm), and the stage of the pulse bench once at width 20. Each phase's
charge is taken by the pulse measurement of ``benches/measure.py``.

9.1 Parameters
--------------

The parameters at tt are listed below. They are those of ``signoff sim
signoff/torvel.toml model --corner tt --samples 0`` on commit ec09f18.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - tt
   * - bit weights 0 to 5, A per A of IREF
     - DAC block, each bit alone
     - 0.062518, 0.12501, 0.24999, 0.49994, 0.99981, 1.99959
   * - code 0, A per A of IREF
     - DAC block
     - 8.6e-6
   * - sink ratio
     - DAC block, SNK at VDDH less 1.2 V
     - 9.99895
   * - output conductance, share of the current per V
     - DAC block, SNK 0.5 V lower
     - 2.1e-6
   * - compliance (1% below the current at 2.1 V)
     - DAC block, SNK ramp
     - 0.330 V
   * - DAC on, delay and time constant
     - DAC block, and the level shifter of the bridge block
     - 501 ns, 521 ns
   * - DAC off, delay and time constant
     - DAC block, and the level shifter of the bridge block
     - 26.2 ns, 15.0 ns
   * - top, bottom and dummy-leg resistance
     - bridge block
     - 26.3 Ohm, 168 Ohm, 1201 Ohm
   * - discharge switch, 0.1 V across it at VDDH less 0.6 V
     - DAC block
     - 43.8 Ohm
   * - first onset, delay and time constant
     - bridge block
     - 44.8 ns, 2.4 ns
   * - FIRST to GAP
     - bridge block
     - 5.8 ns, 18.2 ns
   * - GAP to SECOND
     - bridge block
     - 45.0 ns, 1.8 ns
   * - SECOND to TAIL
     - bridge block
     - 6.1 ns, 19.8 ns
   * - supply current with the DAC off, and added by the DAC, A per A of IREF
     - DAC block
     - 2.0010, 3.9360

Each time constant is taken from the 10% and 90% points of the step, and
the delay is the rest of the charge missing against an ideal step at the
control edge, so the model moves the same charge at each edge. At FIRST to
GAP and SECOND to TAIL the dummy leg closes first and takes half the current
within a few nanoseconds, and the bottom switch opens about 40 ns later.
The fit keeps the charge of that shape, not the shape. The bottom switch
works as a cascode with its gate at VDDH, so its resistance is the drop at
full scale, 0.2 V, and holds near that current only.

9.2 Model against the transistors
---------------------------------

The model bench was run at each corner by ``signoff sim signoff/torvel.toml
model --corner CORNER --samples 0``, at tt on commit ec09f18 and at ss_cold and
ff_hot on commit bd3c720. The later commit adds only the phase marks of the
Icarus bench, which the model bench leaves off, and gives the same figures at
tt to every digit. The figures
are given below (first phase, then second). hbridge, lvlshift and rgc_sink
are extracted, dac6 and discharge are schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - charge_error_pct
     - Model, width 100
     - Transistors, width 20
     - Model, width 20
   * - tt
     - 0.0182, 0.0023
     - 117.280 nC, 117.284 nC
     - 23.4389 nC, 23.4383 nC
     - 23.4346 nC, 23.4377 nC
   * - ss_cold
     - 0.0015, 0.0024
     - 116.798 nC, 116.798 nC
     - 23.3395 nC, 23.3387 nC
     - 23.3392 nC, 23.3393 nC
   * - ff_hot
     - 0.0128, 0.0129
     - 117.706 nC, 117.706 nC
     - 23.5251 nC, 23.5246 nC
     - 23.5221 nC, 23.5216 nC

The rows model_agreement (tt) and model_function are met, and the stretch
row model_agreement_corners reads at most 0.018% at every corner. At width
100 the model gives the pulse bench's phase charge to the 0.01 nC of the
sign-off run recorded in the README (117.28 nC, 116.80 nC and 117.71 nC).
The CPU time of each part of one run is given below, with other runs
sharing the machine. The whole ``signoff sim`` at tt took 136 s of user time,
the extraction of the three drawn blocks included.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - DAC block
     - 7.2 s
     - 7.2 s
     - 7.8 s
   * - bridge block
     - 12.1 s
     - 12.8 s
     - 11.9 s
   * - model, widths 20 and 100, and its build
     - 0.2 s
     - 0.1 s
     - 0.1 s
   * - transistor pulse, width 20
     - 109.8 s
     - 108.7 s
     - 113.0 s

The transistor pulse costs most. It stops 110 us after the start, 70 us and
two widths as the pulse bench at width 100 does, and two fifths of its time
points fall at the reset and ARM edges and at TAIL and the start of DISCHARGE,
whatever the width.

9.3 Planted fault
-----------------

``tests/faults/msb_steering_swapped.patch`` swaps the drains of the MSB's
steering pair in dac6, so bit 5 steers to the sink while D5 is low. The DAC
block then reads a code-0 output of 2.00 and a bit-5 weight of -2.00, and the
model carries 31 units at full scale, like the transistors. In a copy of
commit ec09f18 with the patch applied, ``signoff sim signoff/torvel.toml model
--corner tt --samples 0`` missed model_function with 57.714 nC against
117.284 nC without it, while charge_error_pct stayed at 0.020%.

9.4 Records
-----------

``make model-codes`` and ``make model-train`` were run once with ``make -j2
model-codes model-train`` on commit ec09f18. Both take the model's
parameters from the model bench at tt, 420 s of CPU in all.

``make model-codes`` holds each code for 20 us in each polarity and compares
the model with ``codes.dat`` of the codes bench at tt, which sweeps the
cathodic codes only. The anodic codes are compared with that sweep too, and
the anodic full scale with the one the codes bench prints. The largest
difference is 0.0018 LSB (cathodic code 35) of an end-point LSB of
18.62 uA, 0.0017 LSB over the anodic codes, and 0.0017 LSB at anodic full
scale.

``make model-train`` scales each polarity's gain so that the model's exact
phase charges equal those of the pulse bench at tt (117.282853 nC cathodic,
117.282241 nC anodic, so 0.61 pC more in the cathodic phase), and runs 2,000
pulses at 2 kHz, 1 s in all. Into 1 kOhm alone the DC current is -1.22 nA,
the net charge of each pulse times the rate. With 400 nF in series, as in the
reset bench, the discharge switch returns the charge between pulses and the
DC current left in the electrode is -0.0006 nA, the capacitor holding
-1.5 uV after the last pulse. Sit and Sarpeshkar, "A Low-Power
Blocking-Capacitor-Free Charge-Balanced Electrode-Stimulator Chip With Less
Than 6 nA DC Error for 1-mA Full-Scale Stimulation", report less than 6 nA
at 1 mA full scale. The 0.61 pC is a difference of 5e-6 between two phases of
the pulse bench, run with a relative tolerance of 1e-3, so it shows that the
stage's own imbalance is of that order rather than giving its value. Each 1 s
train took about 24 s of CPU in Icarus.

The first run of the records, on commit bd3c720, stopped at ``make
model-codes`` because ``model/records.py`` gave iverilog a path relative to
the wrong folder. It took the model's phase charges from its written
waveform, whose trapezoids miss some 0.07 pC an edge, and read -1.37 nA.
Commit ec09f18 fixes the path and reads the model's own charge at the phase
marks.

9.5 Failures met on the way
---------------------------

The first DAC block run read bit 0 at 0.0375 instead of 0.0625 and the sink
ratio between 9.87 and 10.56. With steps up to 0.2 us the trapezoidal rule
rang in the currents of the sources that feed capacitive nodes. The block
runs now integrate with Gear, and the bits add up to full scale within
0.003%.

A B source written as ``{vdd - 1.2} - ...`` set SNK to -1.2 V, so vdd read
as 0 there, and forward-biased the sink's output junction. The source now takes VDDH
from its node.

Icarus compared strings in a case statement by their width and matched no
parameter name, so the parameter file was read by a chain of comparisons.

The first model took about 180 us of CPU an event in Icarus, most of it in
calls of small functions, and a 1 s train at 2 kHz took 146 s. The controls
are now sampled once an event, and the results are refreshed every 10 us
while current flows instead of every 1 us. The same train takes 29 s, of
which the 1 MHz clock and the sequencer take about 10 s.

In CI on a clean clone of commit 6913220 the model bench gave no value: the
transistor pulse ran without its sequencer and the bench stopped at finding
no phase. The bench had written the sequencer's path into the d_cosim model
line, and ngspice lowercases that line, so the clone's folder
(``/tmp/ci5.TjLG``) was not found. ngspice only warned of it. The bench now
copies the sequencer beside its deck and names it without a folder, fails on
that warning, and ``tests/test_model.py`` checks the deck it writes.

The first bridge block ran 12 us with Gear at a relative tolerance of 1e-4
and took 44.6 s. It now runs 4.5 us with the trapezoidal rule at 1e-3, the
tolerance of the pulse bench, and takes 12 s to 15 s.

10. Sequencer benches and flow
==============================

10.1 Queue in an automatic task
-------------------------------

The first cut of the sequencer bench kept the expected phase of each clock in
a queue declared inside its automatic pulse task, and vvp of Icarus 13 died
with a segmentation fault before the first statement ran. A queue declared
in an automatic task is what crashes it, so the two queues are now the
module's own and are emptied at the start of each pulse.

10.2 Unknown reset hiding a missing reset
-----------------------------------------

The first reset test let the clock run four cycles with every input unknown
before rst_n fell, and a copy of the sequencer with busy left out of its reset
still gave no unknown output. With rst_n unknown, Icarus runs the else branch
of each register, and the case default of the next-state logic turns an
unknown state into IDLE, so those edges cleaned a register that the reset
misses. rst_n now falls 200 ns into the run, before the first rising edge,
and the same slip (``tests/cases/busy_unreset.patch``, applied to a copy of
the sequencer) gives one unknown output, busy, as ``tests/test_seq_reset.py``
requires.

10.3 Yosys's own reader
-----------------------

The stock flow reads Verilog through Yosys's own front end, which stops at the
function ``cycles`` of the sequencer with a syntax error at its argument of
type ``state_t``. The flow now reads the sequencer with the slang front end
of its Yosys (SYNTH_HDL_FRONTEND = slang), and the source is unchanged.

10.4 Hold buffers and routing of the flow
-----------------------------------------

The first run of the flow (``flow/run.sh`` on the configuration before commit
f5c8adb), at a core utilization of 40% with a minimum input delay of zero on
every host input, inserted 76 hold buffers after the clock tree, which raised
the utilization from 41% to 63%, and the detailed router started from 311
violations and took 208 s. About 66 of those buffers were inserted while the
worst hold endpoints were the registers that take the settings (amp, width,
gap, dis_len and anodic_first). The settings are still while a pulse runs and
are read only at its start, two clocks or more after trig rises. The settings
now have no hold check, and the core utilization is 30%.

With the configuration of commit f5c8adb, run by ``signoff sim
signoff/torvel.toml flow --corner tt --samples 0``, the flow inserts 22 hold
buffers, for the removal check of rst_n and for the 0.1 ns margin on short
paths between registers, ends at 42% utilization and routes with no violation
left. Timed with one Liberty corner at a time, the setup slack is 11.972 ns
(slow) and the hold slack 0.096 ns (fast). The flow took 332 s of wall time
and 422 CPU s, the same as the first run within 10%, and pin access and
detailed routing take about four fifths of it. A trial at 20% utilization
still started detailed routing from 221 violations, so the floorplan is not
what costs the time.

With the settings' hold check gone, the utilization went back to 40%, as in
the kit's own example design. Two runs of ``flow/run.sh`` side by side on
the flow of commit 33b4165, at 30% and 40%, took 433 and 361 CPU s and gave 11.972 ns and
11.733 ns of setup slack (slow), 0.096 ns and 0.100 ns of hold slack (fast),
and no violation left. Pin access takes 83 CPU s in global routing and again
in detailed routing, whatever the floorplan.

10.5 Phase charge of a one-cycle phase
--------------------------------------

The first cut of the sequencer bench, before commit c53e2ce, took each
phase's charge between the clock edges that start and end it, and a phase of
one cycle read 4.2% low (1.121 nC for 1.173 nC). The model's switches follow their controls by 40 ns and a 5 ns
time constant, so the end of each phase's current falls into the next phase.
Each phase's charge is now taken from its own onset to the onset of the
following phase (FIRST with GAP, SECOND with TAIL and DISCHARGE), and GAP
and what follows SECOND may carry no more than 0.1 us of phase current.

11. Datasheet curves
====================

11.1 No sweep in the rout bench
-------------------------------

The rout bench reads the output impedance at 10 Hz alone, so no curve could
be written from it. A frequency sweep added to it would have cost every run
of the rout row a second operating point, each of which falls back to gmin
stepping. The curve comes instead from the zout bench, which has no row and
holds the circuit of the rout bench at VDDH 3.0 V and 3.3 V, swept from
10 Hz to 100 MHz.

11.2 Sign of the probe current
------------------------------

ngspice counts the current of a voltage source positive into its + node, so
the impedance of the path that vprobe drives is -1/i(vprobe). The rout bench
takes the magnitude, in which the sign does not show. A version of the zout
bench with +1/i(vprobe) was committed and replaced before its run ended. The
plot script now refuses an impedance whose real part at the first frequency
is not positive, so a reversed sign cannot reach a plot.

11.3 Cost of the load sweep
---------------------------

Every point of the DC sweep of the load falls back to dynamic gmin stepping,
as the points of the code sweep did (note 6.2). The load bench therefore sets
noopiter as the codes bench does. Both runs below were made by ``signoff
sim signoff/torvel.toml load --corner tt --samples 0`` with 30 points at each
VDDH, on the shared machine: the first on the deck before noopiter, which was
never committed, and the second by ``make curves`` on commit 0aac3b1.

==========================  ========  ===================  ==================
Run                         CPU s     load_limit_ohm       ifs_change_pct
==========================  ========  ===================  ==================
without noopiter            471       2309.6, 2567.8       -0.00034, -0.00026
noopiter                    316       2309.6, 2567.8       -0.00043, -0.00026
==========================  ========  ===================  ==================

The change from 1 kOhm to 1.8 kOhm moves by 1e-6 of the current at VDDH
3.0 V, within the relative tolerance of 1e-4 of every Newton solve.

11.4 Kind of netlist in values.csv
----------------------------------

The values.csv of a run of this configuration (kind models) marks a value
"schematic" when any cell of its bench's netlist came from a schematic, and
"configured" when every cell came from the netlists that the configuration
gives. While dac6 and discharge were schematics every value read
"schematic", and so did every bench with the control buffers, which were the
kit's schematics. With the top listed by its layout and the buffers by the
kit's layout extracted, every value of the stage's benches reads
"configured". The results table of the datasheet takes what each row
simulates from the configuration: a bench of the stage is extracted when the
configuration gives the top a layout, the bench model is the model, seq and
seq_reset are logic in Icarus, and flow is the routed sequencer.

11.5 Extraction that differs between runs
-----------------------------------------

The psrr bench was run at tt before and after the line that writes its sweep
(``signoff sim signoff/torvel.toml psrr --corner tt --samples 0``). Its
figures at 100 kHz and 1 MHz moved in the sixth digit (12.87983 to
12.87981 uA/V and 87.82757 to 87.82738 uA/V), although the deck changed by
that line alone. The extracted hbridge differs between the two runs in three
wire capacitances (dummybot 28.4 fF and 29.3 fF, dummytop 19.9 fF and
18.6 fF, gdump 8.54 fF and 8.45 fF). Two runs of ``signoff extract
signoff/hbridge.toml hbridge`` on the same GDS gave the same two sets, so the
extraction of the drawn bridge is not repeatable to the last femtofarad, and
a figure can move by a few parts in a million from one run to the next. The
GDS that layout/core.py writes also differs from run to run in its bytes. The
cause was found later and is below.

Each block's trunks were assigned in the order in which ``layout/wiring.py``
met the nets of a row, and that walk went over a Python set, whose order
follows the hash seed of the interpreter. hbridge, the one block with nets
outside its order list, was therefore drawn with its trunks in another order
under another seed (PYTHONHASHSEED 7 against 99), so each run of CI drew one
of several bridges, and the GDS also held the time of writing. The walk now
follows the order of the pins, the GDS is written without time stamps, and
``tests/test_layout_repeat.py`` builds the layout under hash seeds 7 and 99
and twice under one seed and finds equal bytes. Three runs of ``signoff
extract signoff/hbridge.toml hbridge`` on one GDS of the new script gave
equal netlists, while the script of commit 4219547 under seeds 7 and 99 gave
two netlists (77.7 fF and 78.5 fF in all on dummybot), so the differences of
the psrr runs came from two bridges, not from the extraction. The bridge now drawn passes its own
configuration (``signoff run signoff/hbridge.toml`` on commit f83bcb0, SIGNOFF
PASS, 20,842 um2).

11.6 Phase margin at 27 C
-------------------------

The cascode_loop row is judged at -20 C and 85 C alone, and the loop curve
is held at 27 C. At tt the margin at code 1 was 68.3 deg at 27 C (``make
curves`` on commit 67d7baa), against 69.2 deg at -20 C and 71.6 deg at 85 C
in the whole sign-off run of commit 7bd34d4, so the least margin does not lie
at an end of the range of temperature. The circuits are the same in both
commits, and the margin stays far above the 45 deg of the row, so nothing was
changed.
