* Torvel reset bench: sequencer reset in GAP with a charged 400 nF electrode

* ----------------------------------------------------------------------------
* Stage and electrode
* ----------------------------------------------------------------------------

* The electrode is 1 kOhm in series with 400 nF. It starts charged to the
* 0.29 V that a full-scale cathodic phase of 100 us leaves on it, so the
* bench runs a phase of one cycle in place of a whole one. The discharge
* switch takes about 2% of that charge in IDLE, before ARM opens it.
.include stage.inc
rload ela electrode 1k
cload electrode elb 400n
.ic v(electrode)=0 v(elb)=0.295

* ----------------------------------------------------------------------------
* Clock, reset and trigger
* ----------------------------------------------------------------------------

* The 1 MHz clock is digital, as in the pulse bench. The control section
* writes 60 cycles into clock.txt, so the clock stops once the sequencer is
* held in reset and the 3 ms of decay run without clock events.
aclock [s_clk] clock_source
.model clock_source d_source(input_file="clock.txt")

vhi   hi    0 {vddl}
vrstn rst_n 0 pwl(0 0 2u 0 2.002u {vddl} 44u {vddl} 44.002u 0)
vtrig trig  0 pwl(0 0 5u 0 5.002u {vddl} 7u {vddl} 7.002u 0)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* amp 63, width 1, gap 40, so the reset falls in the middle of GAP
aadc [rst_n trig
+     hi hi hi hi hi hi
+     0 0 0 0 0 0 0 hi
+     0 0 hi 0 hi 0 0 0]
+    [s_rst_n s_trig s_a5 s_a4 s_a3 s_a2 s_a1 s_a0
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
echo "0 0s" > clock.txt
let cycle = 0
repeat 60
  let rise = 0.5e-6 + cycle * 1e-6
  let fall = rise + 0.5e-6
  echo "$&rise 1s" >> clock.txt
  echo "$&fall 0s" >> clock.txt
  let cycle = cycle + 1
end

save v(electrode) v(elb) v(c_dummy) v(c_dis) v(hi)
tran 100n 3.1m 0 10u
let cell = v(elb) - v(electrode)

* The reset must fall in GAP: dummy leg on, discharge switch open
meas tran gap_dummy find v(c_dummy) at=43u
meas tran gap_dis find v(c_dis) at=43u
if gap_dummy lt 0.5 * v(hi)[0] or gap_dis gt 0.5 * v(hi)[0]
  echo Error: the reset does not fall in GAP
end

meas tran electrode_v find cell at=44u
meas tran early find cell at=544u
meas tran late find cell at=1544u
meas tran left find cell at=3044u
let tau_us = 1e3 / ln(early / late)
let residual_mv = 1e3 * abs(left)
print electrode_v tau_us residual_mv
.endc
