* Torvel codes bench: code steps into 1 kOhm, full scale in each polarity

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

* The controls reach the stage as ideal levels, without the control buffers
* of the other benches: each code is read as a DC point, where a buffer's
* output is its rail, and the 78 devices of the buffers cost an eighth of
* every run (design notes, CI cost).
.include supplies.inc
.include dut.inc
.param code=1 cathodic=1
.include controls.inc
vw_dac_en b_dac_en c_dac_en 0
vw_dummy  b_dummy  c_dummy  0
vw_dis    b_dis    c_dis    0
rload ela elb 1k

* ----------------------------------------------------------------------------
* Code and polarity, as PWL sources that the control section fills in
* ----------------------------------------------------------------------------

* The run starts from the operating point of cathodic code 1. The cathodic
* codes 2 to 63 follow in order, then the anodic full scale, each held for
* 20 us with 1 ns edges and read half-way, 10 us after its edge. Each source
* steps between 0 and 1 V and is scaled to VDDL. Code 0 is an operating point
* of its own, solved after the run.
vu_d0    u_d0    0 pwl(0 1 1 1)
vu_d1    u_d1    0 pwl(0 0 1 0)
vu_d2    u_d2    0 pwl(0 0 1 0)
vu_d3    u_d3    0 pwl(0 0 1 0)
vu_d4    u_d4    0 pwl(0 0 1 0)
vu_d5    u_d5    0 pwl(0 0 1 0)
vu_top_a u_top_a 0 pwl(0 0 1 0)
vu_top_b u_top_b 0 pwl(0 1 1 1)
vu_bot_a u_bot_a 0 pwl(0 1 1 1)
vu_bot_b u_bot_b 0 pwl(0 0 1 0)
ec_d0    b_d0    0 u_d0    0 {vddl}
ec_d1    b_d1    0 u_d1    0 {vddl}
ec_d2    b_d2    0 u_d2    0 {vddl}
ec_d3    b_d3    0 u_d3    0 {vddl}
ec_d4    b_d4    0 u_d4    0 {vddl}
ec_d5    b_d5    0 u_d5    0 {vddl}
ec_top_a b_top_a 0 u_top_a 0 {vddl}
ec_top_b b_top_b 0 u_top_b 0 {vddl}
ec_bot_a b_bot_a 0 u_bot_a 0 {vddl}
ec_bot_b b_bot_b 0 u_bot_b 0 {vddl}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Only the operating points of codes 1 and 0 are solved cold: the plain Newton
* attempt that opens their gmin stepping does not converge here, and is
* skipped.
.option noopiter

* KLU: the transient runs take about a quarter less CPU than with Sparse
* 1.3 (design notes, CI cost)
.option klu

* On the extracted top, KLU's default pivot threshold let gmin and source
* stepping of the operating points fail in 45 of the 93 runs, which then fell
* back to a transient operating point. A pivot ten times larger relative to
* its column converges by gmin stepping (design notes, CI cost).
.option pivrel=1e-2

.control
* Points of each source: step 0 is code 1 from the start, steps 1 to 62 the
* codes 2 to 63, step 63 the anodic full scale. Step n starts at (n - 0.5) *
* 20 us and is read at n * 20 us. Bit b of the code is floor(code / 2^b) less
* twice floor(code / 2^(b + 1)).
let signal = 0
let weight = 1
foreach name d0 d1 d2 d3 d4 d5 top_a top_b bot_a bot_b
  let points = vector(254)
  let step = 0
  let k = 1
  repeat 64
    let step_code = step + 1 - floor((step + 1) / 64)
    let step_cathodic = 1 - floor((step + 1) / 64)
    let level = floor(step_code / weight) - 2 * floor(step_code / (2 * weight))
    if signal eq 6 or signal eq 9
      let level = 1 - step_cathodic
    end
    if signal eq 7 or signal eq 8
      let level = step_cathodic
    end
    if step eq 0
      let points[1] = level
    else
      let edge = (step - 0.5) * 20e-6
      let points[2 * k] = edge
      let points[2 * k + 1] = before
      let points[2 * k + 2] = edge + 1e-9
      let points[2 * k + 3] = level
      let k = k + 2
    end
    let before = level
    let step = step + 1
  end
  alter vu_$name pwl = points
  let signal = signal + 1
  let weight = 2 * weight
end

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
tran 20u 1.26m 0 20u

* One point every 20 us: cathodic codes 1 to 63, then the anodic full scale.
* Every point is checked for latches.
linearize
.include latch_check.inc
let current = (v(elb) - v(ela)) / 1000
let ifs_ma = -1e3 * current[63]
print ifs_ma
let ifs_ma = 1e3 * current[62]
print ifs_ma
let cathodic = current[0,62]
set steps_plot = $curplot

* Code 0: the sink is starved there, and a step from it to code 1 settles
* too slowly for the run above, so both codes are operating points. The
* sources' values at time 0 give code 1; d0 is cleared for code 0.
alter vu_d0 pwl = [ 0 0 1 0 ]
op
.include latch_check.inc
let current0 = (v(elb) - v(ela)) / 1000
set zero_plot = $curplot

* codes.dat: each code and its cathodic load current
setplot new
let code = vector(64)
let current = vector(64)
let current[0] = {$zero_plot}.current0
let n = 1
repeat 63
  let current[n] = {$steps_plot}.cathodic[n - 1]
  let n = n + 1
end
setscale code
wrdata codes.dat current
.endc
