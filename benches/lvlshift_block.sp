* Level shifter alone: delay from IN to OUT at VDDL 1.62 V and VDDH 3.6 V

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vsafe safe 0 0

* VBN from two DAC units into the diode that dac6 uses
ibn  vddh vbn 3.72u
xbnd vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Input buffer, shifter and its loads
* ----------------------------------------------------------------------------

vin  cin 0 pulse(0 {vddl} 50n 1n 1n 200n 400n)
xbuf cin 0 0 vddl vddl in sky130_fd_sc_hd__buf_2

xdut vddh vddl 0 vbn safe in out out_b lvlshift

* OUT drives a hold cell's two input inverters and about 40 fF of wire
xpl1 l1 out vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnl1 l1 out 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpl2 l2 out vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
xnl2 l2 out 0    0    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xcw  out 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwb out_b 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ----------------------------------------------------------------------------
* Delay of each edge
* ----------------------------------------------------------------------------

.control
tran 0.05n 450n
let half_low = v(vddl)[0] / 2
let half_high = v(vddh)[0] / 2
meas tran delay_rise trig v(in) val=$&half_low rise=1 targ v(out) val=$&half_high rise=1
meas tran delay_fall trig v(in) val=$&half_low fall=1 targ v(out) val=$&half_high fall=1
let delay_ns = delay_rise * 1e9
print delay_ns
let delay_ns = delay_fall * 1e9
print delay_ns
.endc
