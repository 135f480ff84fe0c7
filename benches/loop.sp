* Torvel loop bench: loop gain of the regulated cascode at codes 1, 8 and 63

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.include dc_controls.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------

* The test source sits across the metal piece between X and the pair input
* (xsense), so it adds a voltage in series with the loop while the DC point
* stays closed. The pair's gate impedance is some thirty times that of X at
* the crossover, so T = -v(x)/v(xsense) is the loop gain within a few percent.
vinject xdut.xsink.xsense xdut.xsink.x dc 0 ac 1

* ----------------------------------------------------------------------------
* Replica of the pair
* ----------------------------------------------------------------------------

* A drawn sink's devices are renamed by extraction, so the pair margin is read
* from copies of the two pair devices in the bench. Their terminals follow the
* sink's inner nets through ideal sources, so each copy carries the same
* current and has the same vdsat as the device it copies.
erep_tail     rep_tail     0  xdut.xsink.tail    0  1
erep_gate_a   rep_gate_a   0  xdut.xsink.xsense  0  1
erep_drain_a  rep_drain_a  0  xdut.xsink.vcg     0  1
erep_gate_b   rep_gate_b   0  xdut.xsink.ref     0  1
erep_drain_b  rep_drain_b  0  xdut.xsink.mirror  0  1
xrep_a  rep_drain_a  rep_gate_a  rep_tail  vddh  sky130_fd_pr__pfet_g5v0d10v5  w=60  l=4  ad=17.4  as=17.4  pd=120.6  ps=120.6
xrep_b  rep_drain_b  rep_gate_b  rep_tail  vddh  sky130_fd_pr__pfet_g5v0d10v5  w=60  l=4  ad=17.4  as=17.4  pd=120.6  ps=120.6

* ----------------------------------------------------------------------------
* Codes 1, 8 and 63
* ----------------------------------------------------------------------------

* The code is changed on its source, without reset: a reset loads the whole
* netlist again, which takes longer than the operating point. The latches'
* nodesets stay those of code 63, so each operating point is solved cold and
* then checked for latches.
.control
foreach code 1 8 63
  alter vcode dc = $code
  op
  .include latch_check.inc
  let pair_a = abs(@m.xrep_a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrep_a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let pair_b = abs(@m.xrep_b.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xrep_b.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let pair_margin_v = pair_a
  if pair_b lt pair_a
    let pair_margin_v = pair_b
  end
  print pair_margin_v

  ac dec 40 1k 1g
  let loop_gain = -v(xdut.xsink.x) / v(xdut.xsink.xsense)
  let loop_real = real(loop_gain)
  let loop_imag = imag(loop_gain)
  wrdata loop_code{$code}.dat loop_real loop_imag
end
.endc
