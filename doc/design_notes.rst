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
100 s for a pulse.
