* Torvel pulse bench: one full-scale pulse from reset, sequencer in d_cosim

* ----------------------------------------------------------------------------
* Stage and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.param rl=1k
.csparam rl={rl}
rload ela elb {rl}

* ----------------------------------------------------------------------------
* Clock, reset and trigger
* ----------------------------------------------------------------------------

* The 1 MHz clock is digital and reaches the sequencer without an analog edge.
* An analog clock source puts four breakpoints into every cycle, and each of
* them restarts the time step, which took most of the time of a run. The
* control section writes the cycles into clock.txt, past the end of the run.
* clk carries the clock through a bridge like the other controls, for the
* measurement.
aclock [s_clk] clock_source
aclkout [s_clk] [clk] dac_out
.model clock_source d_source(input_file="clock.txt")

vhi   hi    0 {vddl}
vrstn rst_n 0 pwl(0 0 2u 0 2.002u {vddl})
vtrig trig  0 pwl(0 0 5u 0 5.002u {vddl} 7u {vddl} 7.002u 0)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* Code, one source a bit
.param amp=63
vamp5 amp5 0 {vddl * (floor((amp + 0.25)/32) - 2*floor((amp + 0.25)/64))}
vamp4 amp4 0 {vddl * (floor((amp + 0.25)/16) - 2*floor((amp + 0.25)/32))}
vamp3 amp3 0 {vddl * (floor((amp + 0.25)/8) - 2*floor((amp + 0.25)/16))}
vamp2 amp2 0 {vddl * (floor((amp + 0.25)/4) - 2*floor((amp + 0.25)/8))}
vamp1 amp1 0 {vddl * (floor((amp + 0.25)/2) - 2*floor((amp + 0.25)/4))}
vamp0 amp0 0 {vddl * (floor((amp + 0.25)/1) - 2*floor((amp + 0.25)/2))}

* Width, one source a bit; gap 10, and dis_len 50 is compiled into the wrapper
.param width=100
.csparam width={width}
vwid7 wid7 0 {vddl * (floor((width + 0.25)/128) - 2*floor((width + 0.25)/256))}
vwid6 wid6 0 {vddl * (floor((width + 0.25)/64) - 2*floor((width + 0.25)/128))}
vwid5 wid5 0 {vddl * (floor((width + 0.25)/32) - 2*floor((width + 0.25)/64))}
vwid4 wid4 0 {vddl * (floor((width + 0.25)/16) - 2*floor((width + 0.25)/32))}
vwid3 wid3 0 {vddl * (floor((width + 0.25)/8) - 2*floor((width + 0.25)/16))}
vwid2 wid2 0 {vddl * (floor((width + 0.25)/4) - 2*floor((width + 0.25)/8))}
vwid1 wid1 0 {vddl * (floor((width + 0.25)/2) - 2*floor((width + 0.25)/4))}
vwid0 wid0 0 {vddl * (floor((width + 0.25)/1) - 2*floor((width + 0.25)/2))}

* SAFE_L of the stage is the sequencer's second reset
aadc [rst_n safe_l trig
+     amp5 amp4 amp3 amp2 amp1 amp0
+     wid7 wid6 wid5 wid4 wid3 wid2 wid1 wid0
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

* One threshold, so a slow edge never reads as two edges
.model adc_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model dac_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stim_seq_cosim.vvp"]

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* A relative tolerance of 1e-3 and a step limit of 1 us keep every figure
* within 1% of a run at 1e-4 and 20 ns.
.option reltol=1e-3

* KLU: the transient runs take about a quarter less CPU than with Sparse
* 1.3 (design notes, CI cost)
.option klu

.control
* The run lasts 92 us and two widths, 292 us at width 100, so that it holds
* the end of DISCHARGE (dis_len 50) at 285.5 us
let stop = 92e-6 + 2e-6 * width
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

save v(ela) v(elb) i(vddh) i(vddl) v(clk) v(c_bot_a) v(c_bot_b) v(xdut.snk) v(c_dummy) v(c_dis) v(busy)
tran 2n $&stop 0 1u
let load = (v(ela) - v(elb)) / rl
let supply = -i(vddh) - i(vddl)
wrdata pulse.dat load supply v(clk) v(c_bot_a) v(c_bot_b)
wrdata pulse_plot.dat load v(xdut.snk) v(c_dummy) v(c_dis)
wrdata pulse_busy.dat load v(busy)
.endc
