* Torvel rout bench: output impedance at full scale into 1.8 kOhm

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

* The 1.8 kOhm electrode puts SNK at its compliance voltage. A 0 V source in
* series with it applies the test voltage and reads the current.
.include stage.inc
.include dc_controls.inc
rload ela probe 1.8k
vprobe probe elb dc 0 ac 1

* ----------------------------------------------------------------------------
* Small-signal sweep
* ----------------------------------------------------------------------------

.control
op
.include latch_check.inc
ac lin 1 10 10
let rout_mohm = (1 / mag(i(vprobe)) - 1800) / 1e6
print rout_mohm
.endc
