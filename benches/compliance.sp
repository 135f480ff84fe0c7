* Torvel compliance bench: full scale into 1 kOhm and 1.8 kOhm

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.include dc_controls.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Two loads, cathodic full scale
* ----------------------------------------------------------------------------

.control
op
.include latch_check.inc
let light = (v(elb) - v(ela)) / 1000
set light_plot = $curplot

alter rload 1.8k
op
.include latch_check.inc
let heavy = (v(elb) - v(ela)) / 1800

let ifs_change_pct = 100 * (heavy - {$light_plot}.light) / {$light_plot}.light
let vsnk_v = v(xdut.snk)
print ifs_change_pct
print vsnk_v
.endc
