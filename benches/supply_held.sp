* Torvel supply bench, controls held: the supply sequences under a held phase

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDH comes up with VDDL at 0 V, then VDDL. VDDL is lost in a phase at
* 180 us and returns, then ramps down through the SAFE trip over 1 ms from
* 300 us and back up over 1 ms from 1350 us.
vddh vddh 0 pwl(0 0 5u 0 55u {vdd})
vddl vddl 0 pwl(0 0 80u 0 130u {vddl} 180u {vddl} 181u 0 230u 0 240u {vddl}
+               300u {vddl} 1300u 1.25 1350u 1.25 2350u {vddl} 2400u {vddl})

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* The reference source loses its current as the pin nears 0 V, as a real sink
* would, so it cannot pull the pin below ground while VDDH is down.
biref iref 0 i = 29.8u * 0.5 * (1 + tanh((v(iref) - 0.15) / 0.05))
rref  iref 0 100meg

* ----------------------------------------------------------------------------
* Controls and electrode
* ----------------------------------------------------------------------------

* The controls hold a cathodic full-scale phase through every sequence, as a
* sequencer without SAFE in its reset would after a VDDL loss. Each high
* control is taken from VDDL, as a sequencer output on VDDL would be, so it
* falls with VDDL.
.include core.inc
rc_d0     c_d0     vddl 1k
rc_d1     c_d1     vddl 1k
rc_d2     c_d2     vddl 1k
rc_d3     c_d3     vddl 1k
rc_d4     c_d4     vddl 1k
rc_d5     c_d5     vddl 1k
rc_dac_en c_dac_en vddl 1k
rc_top_b  c_top_b  vddl 1k
rc_bot_a  c_bot_a  vddl 1k
rc_top_a  c_top_a  0    1k
rc_bot_b  c_bot_b  0    1k
rc_dummy  c_dummy  0    1k
rc_dis    c_dis    0    1k
rload ela elb 1k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* KLU: the transient runs take about a quarter less CPU than with Sparse
* 1.3 (design notes, CI cost)
.option klu

.control
save v(ela) v(elb) v(xdut.safe) v(vddh) v(vddl)
tran 50n 2400u 0 2u
let load = (v(ela) - v(elb)) / 1000
wrdata supply.dat load v(xdut.safe) v(vddh) v(vddl)
.endc
