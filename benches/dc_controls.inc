* ----------------------------------------------------------------------------
* dc_controls.inc  controls of the DC benches: code and polarity as sources
* ----------------------------------------------------------------------------

* Full scale, cathodic, until a deck alters them
.param code=63 cathodic=1
.include controls.inc

* The code is a voltage, set by the parameter code.
* The quarter step keeps floor() away from its jumps.
vcode code 0 {code}
bc_d0     c_d0     0 v = {vddl} * (floor((v(code) + 0.25)/1) - 2*floor((v(code) + 0.25)/2))
bc_d1     c_d1     0 v = {vddl} * (floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
bc_d2     c_d2     0 v = {vddl} * (floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
bc_d3     c_d3     0 v = {vddl} * (floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
bc_d4     c_d4     0 v = {vddl} * (floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
bc_d5     c_d5     0 v = {vddl} * (floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))

* Bridge switches
vc_top_a  c_top_a  0 {vddl * bit_top_a}
vc_top_b  c_top_b  0 {vddl * bit_top_b}
vc_bot_a  c_bot_a  0 {vddl * bit_bot_a}
vc_bot_b  c_bot_b  0 {vddl * bit_bot_b}
