* Torvel reset bench: sequencer reset in GAP with a charged 400 nF electrode

* ----------------------------------------------------------------------------
* Stage and electrode
* ----------------------------------------------------------------------------

* The electrode is 1 kOhm in series with 400 nF. A full-scale cathodic phase
* of 100 us leaves about 0.29 V on the capacitor before the reset.
.include stage.inc
rload ela electrode 1k
cload electrode elb 400n

* ----------------------------------------------------------------------------
* Sequencer, replayed
* ----------------------------------------------------------------------------

* The sequencer runs first in Icarus, in benches/reset_seq.sv: amp 63, width
* 100, gap 40, cathodic first, reset at 143 us in the middle of GAP. None of
* its inputs depends on the stage, so its outputs are replayed here through
* the same bridges as in the pulse bench. The control section runs it and
* reads back sequence.txt.
aseq [q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dac_en q_top_a q_top_b q_bot_a q_bot_b
+     q_dummy q_dis q_busy] sequence
.model sequence d_source(input_file="sequence.txt")
adac [q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dac_en q_top_a q_top_b q_bot_a q_bot_b
+     q_dummy q_dis q_busy]
+    [c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_dac_en c_top_a c_top_b c_bot_a c_bot_b
+     c_dummy c_dis busy] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* KLU: the transient runs take about a quarter less CPU than with Sparse
* 1.3 (design notes, CI cost)
.option klu

* The decay is read 0.5 ms and 1.5 ms after the reset for its time
* constant, and 3 ms after it for what is left.
.control
* The sequencer's own run prints into the run's log, an error too
shell vvp -n $ROOT/build/rtl/reset_seq.vvp

* Between the sequencer's edges only the stage's own settling moves, so a
* step limit of 5 us suffices
save v(electrode) v(elb) v(c_dummy) v(c_dis) v(vddl)
tran 100n 3.2m 0 5u
let cell = v(elb) - v(electrode)

* The reset must fall in GAP: dummy leg on, discharge switch open
meas tran gap_dummy find v(c_dummy) at=142u
meas tran gap_dis find v(c_dis) at=142u
if gap_dummy lt 0.5 * v(vddl)[0] or gap_dis gt 0.5 * v(vddl)[0]
  echo Error: the reset does not fall in GAP
end

meas tran electrode_v find cell at=143u
meas tran early find cell at=643u
meas tran late find cell at=1643u
meas tran left find cell at=3143u
let tau_us = 1e3 / ln(early / late)
let residual_mv = 1e3 * abs(left)
print electrode_v tau_us residual_mv
.endc
