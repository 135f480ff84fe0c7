* Torvel loop bench: loop gain of the regulated cascode at codes 1, 8 and 63

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.include dc_controls.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------

* The loop cannot be opened inside the sink, so it is measured closed, one
* stage at a time. A test current at the bottom drain X gives the amplifier
* gain A = -v(vcg)/v(x), and one at the cascode gate gives the follower gain
* B = v(x)/v(vcg). The gate-source capacitance of the cascode couples the two
* stages both ways, so T = A B reads the margin low, never high.
iprobe_x   0 xdut.xsink.x   dc 0 ac 0
iprobe_vcg 0 xdut.xsink.vcg dc 0 ac 0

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

  alter @iprobe_x[acmag] = 1
  alter @iprobe_vcg[acmag] = 0
  ac dec 40 1k 1g
  let amplifier = -v(xdut.xsink.vcg) / v(xdut.xsink.x)
  set amplifier_plot = $curplot

  alter @iprobe_x[acmag] = 0
  alter @iprobe_vcg[acmag] = 1
  ac dec 40 1k 1g
  let loop_gain = {$amplifier_plot}.amplifier * v(xdut.xsink.x) / v(xdut.xsink.vcg)
  let loop_real = real(loop_gain)
  let loop_imag = imag(loop_gain)
  wrdata loop_code{$code}.dat loop_real loop_imag
end
.endc
