* Torvel zout bench: output impedance against frequency at full scale

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

* As in the rout bench, the 1.8 kOhm electrode puts SNK at its compliance
* voltage, and a 0 V source in series with it applies the test voltage.
.include stage.inc
.include dc_controls.inc
rload ela probe 1.8k
vprobe probe elb dc 0 ac 1

* ----------------------------------------------------------------------------
* Small-signal sweep at VDDH 3.0 V and 3.3 V
* ----------------------------------------------------------------------------

* As in the codes bench, the plain Newton attempt before gmin stepping fails
* at each operating point here, and is skipped.
.option noopiter

* The test source drives the path of electrode and stage in series, so the
* stage's impedance is that of the path less 1.8 kOhm, as complex numbers.
* i(vprobe) flows into the source's + node, so the path is -1/i(vprobe).
.control
foreach supply 3.0 3.3
  alter vddh dc = $supply
  op
  .include latch_check.inc
  ac dec 10 10 100meg
  let zout = -1 / i(vprobe) - 1800
  let zout_real = real(zout)
  let zout_imag = imag(zout)
  meas ac rout_10hz_ohm find zout_real at=10
  wrdata zout_{$supply}.dat zout_real zout_imag
end
.endc
