* Torvel supply bench: power-up, VDDL lost in a phase, slow VDDL ramps, sequencer in d_cosim

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDH comes up with VDDL at 0 V, then VDDL. VDDL is lost in a phase at
* 180 us and returns, then ramps down through the SAFE trip over 1 ms from
* 300 us and back up over 1 ms from 1350 us.
vddh vddh 0 pwl(0 0 5u 0 55u {vdd})
vddl vddl 0 pwl(0 0 80u 0 130u {vddl} 180u {vddl} 181u 0 230u 0 240u {vddl}
+               300u {vddl} 1300u 1.25 1350u 1.25 2350u {vddl} 2400u {vddl})

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* The reference source loses its current as the pin nears 0 V, as a real sink
* would, so it cannot pull the pin below ground while VDDH is down.
biref iref 0 i = 29.8u * 0.5 * (1 + tanh((v(iref) - 0.15) / 0.05))
rref  iref 0 100meg

* ----------------------------------------------------------------------------
* Stage and electrode
* ----------------------------------------------------------------------------

.include core.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Host: clock, reset and triggers
* ----------------------------------------------------------------------------

* The clock is digital, as in the pulse bench, and the control section writes
* its cycles into clock.txt. rst_n is released at 2 us and stays high, so
* only SAFE resets the sequencer after that.
aclock [s_clk] clock_source
.model clock_source d_source(input_file="clock.txt")

vhi   hi    0 {vddl}
vrstn rst_n 0 pwl(0 0 2u 0 2.002u {vddl})

* Each trig starts a full-scale pulse of width 255, whose FIRST begins 18 us
* to 19 us later. The first holds FIRST across the loss at 180 us, the second
* from about 100 us before the slow ramp reaches 1.45 V to about 155 us after.
.param trig_loss = 140u
.param trig_ramp = {300u + 1m * (vddl - 1.45) / (vddl - 1.25) - 120u}
vtrig trig 0 pwl(0 0 {trig_loss} 0 {trig_loss + 2n} {vddl} {trig_loss + 2u} {vddl} {trig_loss + 2.002u} 0
+                {trig_ramp} 0 {trig_ramp + 2n} {vddl} {trig_ramp + 2u} {vddl} {trig_ramp + 2.002u} 0)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* amp 63, width 255 and gap 10 as constant bits; dis_len 50 and cathodic first
* are compiled into the wrapper. SAFE_L of the stage is the sequencer's second
* reset.
aadc [rst_n safe_l trig
+     hi hi hi hi hi hi
+     hi hi hi hi hi hi hi hi
+     0 0 0 0 hi 0 hi 0]
+    [s_rst_n s_safe s_trig s_a5 s_a4 s_a3 s_a2 s_a1 s_a0
+     s_w7 s_w6 s_w5 s_w4 s_w3 s_w2 s_w1 s_w0
+     s_g7 s_g6 s_g5 s_g4 s_g3 s_g2 s_g1 s_g0] adc_in
aseq [s_clk s_rst_n s_safe s_trig s_a5 s_a4 s_a3 s_a2 s_a1 s_a0
+     s_w7 s_w6 s_w5 s_w4 s_w3 s_w2 s_w1 s_w0
+     s_g7 s_g6 s_g5 s_g4 s_g3 s_g2 s_g1 s_g0]
+    [q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dac_en q_top_a q_top_b q_bot_a q_bot_b
+     q_dummy q_dis q_busy] sequencer
adac [q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_dac_en q_top_a q_top_b q_bot_a q_bot_b
+     q_dummy q_dis q_busy]
+    [c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_dac_en c_top_a c_top_b c_bot_a c_bot_b
+     c_dummy c_dis busy] dac_out

* The bridge's threshold is fixed at half the corner's VDDL. SAFE_L swings to
* VDDL itself, so it reads low once VDDL is below that threshold although
* SAFE is high. The sequencer then waits in IDLE with trig low, and SAFE_L
* resets it again on the way up, before SAFE releases. The control buffers
* on VDDL hold every control near VDDL or below, as the sequencer's own
* outputs would be.
.model adc_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model dac_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stim_seq_cosim.vvp"]

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* KLU: the transient runs take about a quarter less CPU than with Sparse
* 1.3 (design notes, CI cost)
.option klu

* Steps are limited to 0.5 us, the clock's half period. With the 2 us of the
* bench without the sequencer, ngspice rejected a step of 1 us that ended at
* the clock edge starting FIRST of the second pulse, and the Icarus shim,
* which cannot go back in time, reported a time reversal (design notes, reset
* bench without co-simulation).
.control
let stop = 2400e-6
let cycles = floor(stop / 1e-6) + 30
echo "0 0s" > clock.txt
let cycle = 0
repeat $&cycles
  let rise = 0.5e-6 + cycle * 1e-6
  let fall = rise + 0.5e-6
  echo "$&rise 1s" >> clock.txt
  echo "$&fall 0s" >> clock.txt
  let cycle = cycle + 1
end

save v(ela) v(elb) v(xdut.safe) v(vddh) v(vddl) v(safe_l) v(busy) v(c_bot_a)
tran 50n $&stop 0 0.5u
let load = (v(ela) - v(elb)) / 1000
wrdata supply.dat load v(xdut.safe) v(vddh) v(vddl)
wrdata supply_sequencer.dat v(safe_l) v(busy) v(c_bot_a)
.endc
