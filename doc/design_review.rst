======================================
Torvel output stage: design review
======================================

1. Scope
========

The plan of the stage was reviewed against the specification before any
circuit was designed, and a second reading of the plan followed. Both worked
by hand through concrete cases. Each finding below was fixed in the plan or in
the design. The table gives the failing case, its severity, the fix, and the
test or run that covers it.

2. Findings of the first review
===============================

The findings of the first review of the plan are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Load current signed from ELA to ELB made the cathodic full-scale
       current and phase charge negative, so they failed their minimums, and a
       net charge of -3% passed a maximum-only row.
     - blocking
     - Every figure is a magnitude. A current or charge in the wrong
       direction prints negative. Maximum-only figures are absolute values.
     - ``tests/test_measure.py`` (wrong direction, swapped sign, net charge
       from either phase); row function_typical in ``signoff run``.
   * - R2
     - An operating point solved through 13 level-shifter latches can leave
       one in the wrong state. A wrong D5 at code 32 reads as a DNL of -32 LSB.
     - serious
     - Every latch gets a nodeset from its input, and every output is checked
       against its input after each operating point. A disagreement prints an
       error, which voids the run.
     - ``benches/dc_controls.inc``, ``benches/latch_check.inc``,
       ``tests/test_latch_check.py`` (one latch set wrong, one unreadable).
   * - R3
     - With its n-well at its own source, the sink's auxiliary PMOS pair
       enters triode at code 63 at tt and ff_hot.
     - serious
     - The pair's n-well is tied to VDDH. The loop bench prints
       pair_margin_v.
     - loop bench at every corner and both temperatures; crossing runs at
       the sf and fs skews with VDDH at 3.0 V (``make crossings``, design
       note 8).
   * - R4
     - With VDDL lost during a phase, or VDDH up before VDDL, the latches hold
       or take a random state and 1.17 mA flows through the electrode as DC.
     - serious
     - A VDDL detector in dac6 raises SAFE, which resets every level shifter,
       turns the DAC off and closes the discharge switch.
     - ``benches/supply.sp`` at every corner: VDDH up with VDDL at 0 V, VDDL
       lost in a phase, and a slow VDDL ramp through the trip (rows
       supply_safe_current and supply_off_time).
   * - R5
     - A reset in the middle of a phase left up to 70 nC on the electrode,
       because DIS was low in reset and IDLE.
     - serious
     - DIS is high in reset and IDLE, and the discharge switch opens at ARM.
     - ``rtl/stim_seq.sv`` (reset value of dis). ``benches/reset.sp`` at
       every corner, a reset in GAP with a 1 kOhm and 400 nF electrode (row
       reset_residue). The sequencer's bench ``seq`` resets in ARM, FIRST,
       GAP, SECOND, TAIL and DISCHARGE, with the model's 400 nF electrode
       (row sequencer_bench).
   * - R6
     - A four-unit reference diode, or one built with m, takes most of the
       random share of row (1).
     - serious
     - The reference diode is 16 separate unit instances (29.8 uA), the
       output side of the 1:10 pair has at least 1,100 um2, and no matched
       device is built with m alone.
     - Row fs_current_mismatch, 30 samples at each corner.
   * - R7
     - The CI budget counted one run per corner, where the locked rows need
       about 110.
     - serious
     - The budget is runs times CPU time. Each code of the sweep is a DC
       point, reached through a step in time (design note 6.4).
     - CPU time of the whole ``.ci/run``, which it prints last, recorded in
       the README.
   * - R8
     - A gap of zero hands FIRST straight to SECOND, and the make-before-break
       overlap turns all four bridge switches on.
     - minor
     - A gap of zero runs as one cycle.
     - ``rtl/stim_seq.sv``; ``tests/test_trig.py`` runs a gap of 0 and checks
       that no two switches of a leg or diagonal overlap, and ``seq`` checks
       it at gap 0, 1 and 255 (row sequencer_bench).
   * - R9
     - DAC_EN fell on the edge that ends SECOND, so the DAC turned off while a
       diagonal still carried the current.
     - minor
     - TAIL lasts two cycles, with DAC_EN high in the first.
     - Pulse bench, net_charge_pct. ``seq`` checks that DAC_EN never moves
       while a diagonal is on (row sequencer_bench), and the planted fault
       ``dac_off_with_second`` fails it.
   * - R10
     - The IREF pin follows VDDH, so a 10 MOhm bench source raises full
       scale by several percent.
     - minor
     - The bench draws IREF through 100 MOhm.
     - ``benches/stage.inc``; codes bench at ss_cold and ff_hot.
   * - R11
     - The margins of rows (4), (5) and of the loop did not follow from their
       shares.
     - minor
     - Margins restated, handover overlap added to the settling budget.
     - None needed.

3. Findings of the second review
================================

The second reading found the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - SAFE tripping near 1 V lets VDDL sit where the level shifters no
       longer switch but SAFE is still low, so a phase can stay on while the
       sequencer moves on.
     - serious
     - The SAFE trip point lies between 1.35 V and 1.55 V at every corner,
       and every level shifter switches down to 1.30 V.
     - Block testbenches of dac6 and lvlshift at tt, ss_cold, ff_hot and the
       two temperature crossings, run while designing and not kept in the
       project: SAFE rises at 1.400 V to 1.510 V of falling VDDL, and every
       shifter switches at 1.30 V. ``benches/supply.sp`` ramps VDDL slowly
       through the trip during a phase at every corner (row supply_trip).
   * - S2
     - The extracted core is never held to the whole-stage rows, so a
       resistance in the drawn sink can cost several percent of full scale
       unseen.
     - serious
     - Once drawn, the codes, compliance and pulse benches run on stim_core
       with the extracted hbridge, lvlshift and rgc_sink in place, at every
       corner, against the same limits.
     - ``signoff/torvel.toml`` gives the three drawn blocks their layout,
       so every bench of the stage runs them extracted at every corner.
   * - S3
     - A trig still high when a pulse ends started a second pulse, because
       IDLE waited for a level.
     - serious
     - trig is synchronised and only a rising edge seen in IDLE starts a
       pulse. A trig that is still high on the return to IDLE starts nothing.
     - ``rtl/stim_seq.sv``; ``tests/test_trig.py`` holds trig high for 1 ms
       and expects one pulse, and fails on a sequencer that waits for a level.

4. Findings of the review of the stage at typical
=================================================

The review of the whole stage at typical found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A clean clone of 9a1ffc6 signed off in 1,331 s on 8 cores, with 93
       code sweeps of about 99 s (every DC point fell back to gmin stepping)
       and pulses of 1,277 s. With the drawn core, CI on cc61d9f took 339 CPU
       minutes against 150.
     - serious
     - The pulse's clock is digital, at reltol 1e-3 (design note 6.2). Each
       code is a DC point reached by a step in time with the Gear method,
       without the control buffers; no bench loads its deck twice; the reset
       bench replays the sequencer run in Icarus; the four transient
       benches use KLU; CI runs two at once (design notes 6.4 to 6.6).
     - ``.ci/run`` prints its CPU time last: 140.0 CPU minutes on a clean
       clone of commit e315096, with the model, the sequencer's benches and
       its flow (README, Results).
   * - V2
     - Both electrodes float near 0 V through ARM, so when the first top
       switch closes ELA's capacitance charges through the load: 1.53 mA
       (31% past full scale) at code 63, and 1.36 mA with 1.1 pC of charge
       beyond the final current at code 1.
     - serious
     - A top switch holds both electrodes near VDDH from ARM to SECOND, so
       only a bottom switch swings an electrode at each onset (design note
       3.4).
     - Pulse bench figures peak_ma and edge_charge_pc, with their
       known-answer tests in ``tests/test_measure.py``; ``make pulse-codes``
       at codes 1, 32 and 63.
   * - V3
     - Into 1.8 kOhm at VDDH 3.0 V, SNK steps by 0.6 V to 0.9 V at each
       handover, and no bench ran a pulse there.
     - minor
     - None needed. The pulse into 1.8 kOhm at VDDH 3.0 V settles within
       79 ns and leaves a net charge under 0.001% (design note 8.2).
     - Crossing runs, ``make crossings`` (pulse at tt, ss_cold and ff with
       85 C and VDDL 1.62 V).
   * - V4
     - The pin resistor of dac6 was res_high_po at w = 1 um, a width the kit
       does not characterise.
     - minor
     - w = 0.69 um, l = 1.06 um, with the same resistance (design note 1.4).
     - Codes bench at tt.
   * - V5
     - 100 mV of VDDH ripple at 1 MHz moves the full-scale load current by
       32 uA peak to peak, because the unit gate line reaches VBP only
       through the weak enable gate.
     - serious
     - A strong gate joins the line to VBP once the weak gate has settled it
       (design note 1.5).
     - ``benches/psrr.sp`` at tt, ss_cold and ff_hot.
   * - V6
     - SAFE showed 85 mV to 100 mV of hysteresis in the stage, where dac6 and
       design note 1.2 said about 40 mV.
     - minor
     - No change to the circuit. The figure is 37 mV to 52 mV on a slow
       ramp, and the sense node's lag adds to it on fast ramps. The comment
       and the note now say both (design note 1.2).
     - ``benches/supply.sp`` prints the trip and release of the slow ramp
       (rows supply_trip and supply_release) and of the fast steps.

5. Findings of the review of the first release
==============================================

The first release (commit 4219547) was reviewed by reading its netlists,
layouts, benches, plots and sign-off files, by a whole ``.ci/run`` on a clean
clone with an empty HOME, and by the README's commands in a fresh clone. The
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - ``make pulse``, the README's main job, stopped in a fresh clone with
       "layout of rgc_sink: there is no file build/gds/rgc_sink.gds",
       because it did not build the layout. ``.ci/run`` built it first, so
       CI never saw the miss.
     - serious
     - Each target builds what it needs (``pulse``, ``pulse-codes``, the
       crossing runs, the curves and the records build the layout).
     - ``.ci/run`` runs the README's two commands, ``make test`` and ``make
       pulse``, before anything else is built.
   * - W2
     - ``.ci/run`` took about 80 minutes of wall time for 159 CPU minutes,
       because two sign-off runs at once left six of eight cores idle. CI
       stops at 120 minutes, and the second release adds blocks and modes.
     - serious
     - The stage's sign-off runs on every core, and the drawn blocks'
       configurations run beside it on two.
     - ``.ci/run`` prints its wall and CPU time last (README, Results).
   * - W3
     - ``layout/core.py`` drew another hbridge under another Python hash
       seed, because ``layout/wiring.py`` walked a set of net names. That was
       the cause of the open finding on extraction repeatability, and a
       fault's copy could build another bridge than the run it was held
       against.
     - serious
     - The nets are walked in the order of their pins, and the GDS is
       written without time stamps (design note 11.5).
     - ``tests/test_layout_repeat.py`` builds the layout under hash seeds 7
       and 99, and twice under one seed, and finds equal bytes.
   * - W4
     - At each SAFE release the supply bench, which held a phase across the
       VDDL loss, gave a load current of 1.8 mA to 2.4 mA for 1 ns to 3 ns.
       In a chip the sequencer's flops wake in any state after a VDDL loss.
     - serious
     - SAFE is given back at VDDL levels (SAFE_L) and is the sequencer's
       asynchronous reset beside rst_n (design notes 1.6 and 5.3).
     - The supply bench runs the sequencer in d_cosim with SAFE_L as its
       reset, with the row supply_release_peak at every corner; the bench
       supply_held keeps the held phase as a figure (design note 5.4).
   * - W5
     - At ARM the closing TOP_A and the opening discharge switch drove about
       0.3 mA through the load for a few nanoseconds, outside any phase,
       and the net charge was counted from FIRST only.
     - minor
     - The pulse bench prints the net charge from ARM to the end of
       DISCHARGE and its part in ARM (design note 3.5).
     - Figures whole_net_charge_pc and arm_charge_pc of the pulse bench,
       with known-answer tests in ``tests/test_measure.py``.
   * - W6
     - The crossing runs and the pulse plot named commit 1c43159, from
       before the codes bench became a transient.
     - minor
     - Both are run again on the drawn stage, with dac6 and discharge drawn
       in the crossing configuration.
     - ``make crossings`` and ``make pulse``, recorded with their commit
       (design note 8.3, README section 6).

6. Findings of the review of the second release's plan
======================================================

The plan of the second release (the whole stage drawn, active charge
balance, four electrodes) was read by a reviewer who had no part in it. Its
serious findings were fixed in the plan as below. B1 to B4 belong to the
active charge balance, which is built after this release, and B5 to this
release.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - HI and LO of the window comparator were sampled straight from a
       continuous-time comparator. In the last rounds the input sits within
       2 mV of a threshold, where no delay is bounded, and the state
       register and the output flops could resolve apart.
     - serious
     - HI and LO pass two flops, and a round takes three cycles.
     - Not built yet: the sequencer bench with HI changing on the sampling
       edge, and the model's comparator at its threshold.
   * - B2
     - BALANCE after TAIL either ran packets into a DAC that had turned off
       or turned the DAC off under the dummy leg with no other path.
     - serious
     - SECOND, BALANCE, TAIL, DISCHARGE, with DAC_EN high to the end of
       BALANCE and the exit only through TAIL.
     - Not built yet: the sequencer bench checks that DAC_EN never moves
       under a diagonal with bal_en set.
   * - B3
     - 16 um2 a side gives 2.2 mV to 2.9 mV of offset sigma for the pair
       alone, so a 20 mV window falls under 10 mV in a 30-sample run.
     - serious
     - Sigma of at most 1.7 mV for pair and load, about 100 um2 a side, or a
       cancelled offset.
     - Not built yet: the window row with 30 samples at each corner.
   * - B4
     - At code 8 a round moves 0.37 mV, so a phase cut to two thirds needs
       417 us, longer than a 2 kHz period leaves.
     - serious
     - bal_code 32 by default, bal_max from the time left, a trig in
       BALANCE ignored.
     - Not built yet: the BALANCE bench from 100 mV of each sign, rounds
       counted.
   * - B5
     - The first release already used 140 of its 150 CPU minutes, and the
       programme of four pulses alone would need about 20 CPU minutes at
       three corners.
     - serious
     - A CI budget for the second release: long records on the model, the
       pairs of electrodes on nominal devices, one code sweep timed on each
       newly drawn block first (design note 6.7).
     - ``.ci/run`` prints its wall and CPU time (README, Results).
