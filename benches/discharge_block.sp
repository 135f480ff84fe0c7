* Discharge switch alone: on-resistance across the electrodes' swing

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}
vsafe safe 0 0

* DIS at VDDH swing through two inverters, as a level shifter's output stage
vcmd cmd 0 pulse(0 {vdd} 100n 1n 1n 1 2)
xpi1 cmd_b cmd   vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni1 cmd_b cmd   0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 dis   cmd_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni2 dis   cmd_b 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vddh 0 ela elb dis safe discharge

* ----------------------------------------------------------------------------
* Electrodes: 50 mV across the switch, common mode ramped over the swing
* ----------------------------------------------------------------------------

* The point where both devices of the gate are weakest lies between 0.55 and
* 0.7 of VDDH and moves with the corner, so the common mode is ramped slowly
* from 0.1 V to VDDH - 0.1 V and the largest resistance is taken.
vcm  cm  0 pwl(0 0.1 1u 0.1 31u {vdd - 0.1})
eela ela 0 cm 0 1
vsw  ela elb 50m

* ----------------------------------------------------------------------------
* Largest resistance over the ramp, with the gates checked
* ----------------------------------------------------------------------------

.control
save v(cm) v(vddh) i(vsw) v(xdut.gaten) v(xdut.gatep)
tran 10n 31u 1u 10n
let ron = -50m / i(vsw)
meas tran ron_peak max ron from=1u to=31u
meas tran gaten_low min v(xdut.gaten) from=1u to=31u
meas tran gatep_high max v(xdut.gatep) from=1u to=31u

* Every point of the ramp must see both gates fully driven
let supply = v(vddh)[0]
if gaten_low lt 0.98 * supply or gatep_high gt 0.02 * supply
  echo Error: the switch's gates are not at the rails during the ramp
else
  let ron_ohm = ron_peak
  print ron_ohm
end
.endc
