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

7. Layout
=========

The core blocks hbridge, lvlshift and rgc_sink are drawn by
``layout/core.py`` with klayout.db (``make layout`` writes
``build/gds/``). The device drawings are in ``layout/devices.py``, the rows,
channels and trunks in ``layout/wiring.py``, and each block's placement in a
module of its own. Every block is a stack of device rows. A row of NMOS sits
in a p-tap ring and a row of PMOS in an n-well with its own n-tap ring on
VDDH, so wells and substrate are tied inside each block and the core has one
ground, VSS. Each terminal rises on met1 into a channel of horizontal met2
tracks, one per net. Rows that share most of their nets face each other
across one channel, the upper row drawn upside down. A net used in more than
one channel runs on a vertical met3 trunk beside the rows. Ports and probed
nets are labelled on metal in each top cell.

The drawn blocks are listed below with the figure of each block's own
configuration (``signoff run signoff/NAME.toml``, commit 6ead403, worst of
tt, ss_cold and ff_hot, extracted layout).

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 36 22

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row
     - Worst
   * - lvlshift
     - 727
     - 103
     - delay from IN to OUT, VDDL 1.62 V, VDDH 3.6 V, at most 30 ns
     - 14.3 ns (ss_cold)
   * - hbridge
     - 20,842
     - 1,244
     - each switch at 1.17 mA, 1.8 kOhm, VDDH 3.0 V, at most 43 Ohm
     - 31.3 Ohm (ff_hot)
   * - rgc_sink
     - 30,525
     - 1,285
     - phase margin at code 1, at least 45 deg
     - 69.4 deg (ff_hot, -20 C)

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
with one bin from 20 um to 100 um, so the fingers were simulated with other
model parameters than the schematic's 40 um and 50 um units. The stage's
rout bench (tt, VDDH 3.0 V) fell from 141.4 MOhm and 61.7 MOhm with every
block a schematic (commit 54e639b) to 124.4 MOhm and 56.4 MOhm at -20 C and
85 C (commit 3aae162). The units are now two fingers of 20 um and 25 um.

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
