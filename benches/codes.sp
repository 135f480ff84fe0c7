* Torvel codes bench: code steps into 1 kOhm, full scale in each polarity

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.param code=0 cathodic=1
.include controls.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Code and polarity from a digital source that the control section writes
* ----------------------------------------------------------------------------

* The run starts from the operating point of cathodic code 0. The cathodic
* codes 1 to 63 follow in order, then the anodic full scale, each held for
* 20 us and read half-way, 10 us after its edge.
acode [s_d5 s_d4 s_d3 s_d2 s_d1 s_d0 s_top_a s_top_b s_bot_a s_bot_b] code_source
.model code_source d_source(input_file="codes.txt")
adac [s_d5 s_d4 s_d3 s_d2 s_d1 s_d0 s_top_a s_top_b s_bot_a s_bot_b]
+    [c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_top_a c_top_b c_bot_a c_bot_b] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Only the operating point of code 0 is solved cold: the plain Newton attempt
* that opens its gmin stepping does not converge here, and is skipped.
.option noopiter

.control
* codes.txt, one line a step: its start, then d5 to d0, top_a, top_b,
* bot_a, bot_b. Code c starts at (c - 0.5) * 20 us and is read at c * 20 us.
echo "0 0s 0s 0s 0s 0s 0s 0s 1s 1s 0s" > codes.txt
let code = 1
repeat 63
  let start = (code - 0.5) * 20e-6
  let rest = code
  set bits = ""
  foreach weight 32 16 8 4 2 1
    if rest ge $weight
      set bits = "$bits 1s"
      let rest = rest - $weight
    else
      set bits = "$bits 0s"
    end
  end
  echo "$&start $bits 0s 1s 1s 0s" >> codes.txt
  let code = code + 1
end
echo "1.27e-3 1s 1s 1s 1s 1s 1s 1s 0s 0s 1s" >> codes.txt

* Each code is a DC point reached through a transient. The level shifters
* are latches: a DC sweep cannot flip one from the point before, so every
* point of a DC code sweep fell back to gmin stepping from a cold start.
* Here each latch flips in time, and the second-order Gear method with a
* loose charge tolerance then takes steps of up to 20 us, which damp every
* mode of the stage, so the point read is the DC solution, to the relative
* tolerance of each Newton solve (design notes, CI cost).
option method=gear trtol=1000 chgtol=1e-11
save v(ela) v(elb) v(vddl) v(vddh)
foreach latch d0 d1 d2 d3 d4 d5 dac_en top_a top_b bot_a bot_b dummy dis
  save v(b_$latch) v(xdut.h_$latch) v(xdut.hb_$latch)
end
tran 20u 1.28m 0 20u

* One point every 20 us: cathodic codes 0 to 63, then the anodic full scale.
* Every point is checked for latches.
linearize
.include latch_check.inc
let current = (v(elb) - v(ela)) / 1000
let ifs_ma = -1e3 * current[64]
print ifs_ma
let ifs_ma = 1e3 * current[63]
print ifs_ma
let cathodic = current[0,63]
set codes_plot = $curplot
setplot new
let code = vector(64)
let current = {$codes_plot}.cathodic
setscale code
wrdata codes.dat current
.endc
