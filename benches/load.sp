* Torvel load bench: full-scale current against load resistance

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

* A 0 V source in series with the electrode reads the load current.
.include stage.inc
.include dc_controls.inc
rload ela probe 1k
vprobe probe elb 0

* ----------------------------------------------------------------------------
* Load from 100 Ohm to 3 kOhm at VDDH 3.0 V and 3.3 V, cathodic full scale
* ----------------------------------------------------------------------------

* As in the codes bench, the plain Newton attempt before gmin stepping fails
* at every point here, and is skipped.
.option noopiter

* load_limit_ohm is the load at which the current has fallen 2% below its
* value into 1 kOhm, the tolerance of row (2). Every point of each sweep is
* checked for latches.
.control
save v(ela) v(elb) v(xdut.snk) v(vddl) v(vddh) vprobe#branch
foreach latch d0 d1 d2 d3 d4 d5 dac_en top_a top_b bot_a bot_b dummy dis
  save v(b_$latch) v(xdut.h_$latch) v(xdut.hb_$latch)
end

foreach supply 3.0 3.3
  alter vddh dc = $supply
  dc rload 100 3000 100
  .include latch_check.inc
  let current = -i(vprobe)
  let load = (v(elb) - v(ela)) / current
  let snk = v(xdut.snk)
  meas dc i_1k_a find current at=1000
  meas dc i_1k8_a find current at=1800
  let ifs_change_pct = 100 * (i_1k8_a - i_1k_a) / i_1k_a
  print ifs_change_pct
  let threshold = 0.98 * i_1k_a
  meas dc load_limit_ohm find load when current=$&threshold fall=last
  wrdata load_{$supply}.dat current snk
end
.endc
