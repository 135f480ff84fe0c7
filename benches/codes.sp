* Torvel codes bench: DC code sweep into 1 kOhm, full scale in each polarity

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.include dc_controls.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* Once the DAC carries current, no point converges from the point before, so
* every point falls back to gmin stepping. The plain Newton attempt that opens
* each fallback never converges here either, and is skipped.
.option noopiter

* The load current is taken from ELA to ELB, so the cathodic current is
* negative there and is printed with its sign turned.
.control
alterparam cathodic = 0
alterparam code = 63
reset
op
.include latch_check.inc
let ifs_ma = 1e3 * (v(ela) - v(elb)) / 1000
print ifs_ma

* The sweep starts from the nodesets of code 0 and walks up one code a
* point, so each latch flips from a solved state.
alterparam cathodic = 1
alterparam code = 0
reset
dc vcode 0 63 1
.include latch_check.inc
let current = (v(elb) - v(ela)) / 1000
wrdata codes.dat current
let ifs_ma = 1e3 * current[63]
print ifs_ma
.endc
