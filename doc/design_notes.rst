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
is now L = 20 um, which gives 36 mV to 48 mV.

1.3 Temperature drift of the SAFE trip point
--------------------------------------------

The trip point follows process in the right direction but rises by about
0.5 mV/K, because the detector's input device runs slightly above its
zero-temperature-coefficient point. Falling trips span 1.400 V (ff, -20 C) to
1.510 V (ss, 85 C), inside the window of 1.35 V to 1.55 V. A device biased low
enough to follow the threshold over temperature spread the trip over 0.19 V,
which does not fit the window, so the drift is kept.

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
32 bits. The wrapper now takes 25 bits (clk, rst_n, trig, amp, width and gap),
and dis_len and anodic_first are set when the bench compiles it.

5.2 Double clock edges
----------------------

With an adc_bridge of two thresholds (0.6 V and 1.2 V), a clock edge that a
time step caught between them read as 0 to X to 1, two rising edges, so
phases came out 10% to 20% short. Every bridge of the benches now has one
threshold at VDDL/2.

6. Benches
==========

6.1 Control vectors across analyses
-----------------------------------

Vectors made with let belong to the plot that was current, so a loop counter
or a first result was gone after the next operating point. Loops now use
foreach over a word list, and a result that a later analysis needs is read
from its own plot by name.

6.2 Cost of the DC code sweep
-----------------------------

A code sweep was planned at about 20 s a corner. In the whole stage every
point of the DC sweep falls back to dynamic gmin stepping, and one sweep took
100 s to 140 s at tt in single runs of the codes bench (signoff sim). The sink alone converges from the previous point
once the kit's "hs" behaviour of ngspice is turned off, but the stage still
does not, because the level-shifter latches flip between points. The sweep is
kept as one DC analysis with a check of every latch at every point. The
mismatch rows run 90 sweeps, so they take most of the CI time.
