* H-bridge alone: on-resistance of each switch of both diagonals at 1.17 mA

* ----------------------------------------------------------------------------
* Supply, controls at VDDH swing, sink current and electrode
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}
.param cathodic=1
vtop_a top_a 0 {vdd * (1 - cathodic)}
vtop_b top_b 0 {vdd * cathodic}
vbot_a bot_a 0 {vdd * cathodic}
vbot_b bot_b 0 {vdd * (1 - cathodic)}
vdummy dummy 0 0

xdut vddh 0 ela elb snk top_a top_b bot_a bot_b dummy hbridge

* the electrode at the compliance load, and the full-scale sink current
rload ela elb 1.8k
isink snk 0 1.17m

* ----------------------------------------------------------------------------
* Top and bottom switch of each diagonal
* ----------------------------------------------------------------------------

.control
op
let ron_ohm = (v(vddh) - v(elb)) / 1.17e-3
print ron_ohm
let ron_ohm = (v(ela) - v(snk)) / 1.17e-3
print ron_ohm
alterparam cathodic = 0
reset
op
let ron_ohm = (v(vddh) - v(ela)) / 1.17e-3
print ron_ohm
let ron_ohm = (v(elb) - v(snk)) / 1.17e-3
print ron_ohm
.endc
