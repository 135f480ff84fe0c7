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
* Clock, reset and trigger
* ----------------------------------------------------------------------------

* The clock stops after 160 cycles, once the sequencer is held in reset, so
* the 3 ms of decay run without clock breakpoints.
vhi   hi    0 {vddl}
vclk  clk   0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u 160)
vrstn rst_n 0 pwl(0 0 2u 0 2.002u {vddl} 143u {vddl} 143.002u 0)
vtrig trig  0 pwl(0 0 5u 0 5.002u {vddl} 7u {vddl} 7.002u 0)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* amp 63, width 100, gap 40, so the reset falls in the middle of GAP
aadc [clk rst_n trig
+     hi hi hi hi hi hi
+     0 hi hi 0 0 hi 0 0
+     0 0 hi 0 hi 0 0 0]
+    [s_clk s_rst_n s_trig s_a5 s_a4 s_a3 s_a2 s_a1 s_a0
+     s_w7 s_w6 s_w5 s_w4 s_w3 s_w2 s_w1 s_w0
+     s_g7 s_g6 s_g5 s_g4 s_g3 s_g2 s_g1 s_g0] adc_in
aseq [s_clk s_rst_n s_trig s_a5 s_a4 s_a3 s_a2 s_a1 s_a0
+     s_w7 s_w6 s_w5 s_w4 s_w3 s_w2 s_w1 s_w0
+     s_g7 s_g6 s_g5 s_g4 s_g3 s_g2 s_g1 s_g0]
+    [q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dac_en q_top_a q_top_b q_bot_a q_bot_b
+     q_dummy q_dis q_busy] sequencer
adac [q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dac_en q_top_a q_top_b q_bot_a q_bot_b
+     q_dummy q_dis q_busy]
+    [c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_dac_en c_top_a c_top_b c_bot_a c_bot_b
+     c_dummy c_dis busy] dac_out

.model adc_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model dac_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stim_seq_cosim.vvp"]

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The decay is read 0.5 ms and 1.5 ms after the reset for its time
* constant, and 3 ms after it for what is left.
.control
save v(electrode) v(elb) v(c_dummy) v(c_dis) v(hi)
tran 100n 3.2m 0 1u
let cell = v(elb) - v(electrode)

* The reset must fall in GAP: dummy leg on, discharge switch open
meas tran gap_dummy find v(c_dummy) at=142u
meas tran gap_dis find v(c_dis) at=142u
if gap_dummy lt 0.5 * v(hi)[0] or gap_dis gt 0.5 * v(hi)[0]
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
