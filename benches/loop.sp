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
* Codes 1, 8 and 63
* ----------------------------------------------------------------------------

.control
foreach code 1 8 63
  alterparam code = $code
  reset
  op
  .include latch_check.inc
  let pair_a = abs(@m.xdut.xsink.xmpa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xsink.xmpa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let pair_b = abs(@m.xdut.xsink.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xsink.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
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
