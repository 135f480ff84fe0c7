* stim_core alone: full-scale current into 1 kOhm, extracted top

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
rload ela elb 1k

* Full scale, cathodic: the code, DAC_EN, TOP_B and BOT_A high
vc_d0     c_d0     0 {vddl}
vc_d1     c_d1     0 {vddl}
vc_d2     c_d2     0 {vddl}
vc_d3     c_d3     0 {vddl}
vc_d4     c_d4     0 {vddl}
vc_d5     c_d5     0 {vddl}
vc_dac_en c_dac_en 0 {vddl}
vc_top_a  c_top_a  0 0
vc_top_b  c_top_b  0 {vddl}
vc_bot_a  c_bot_a  0 {vddl}
vc_bot_b  c_bot_b  0 0
vc_dummy  c_dummy  0 0
vc_dis    c_dis    0 0

* Each latch starts in the state its input asks for. The top is extracted
* flat, so a shifter's X and Y are named xls_NAME_x and xls_NAME_y.
.nodeset v(xdut.xls_d0_x)=0      v(xdut.xls_d0_y)={vdd}
.nodeset v(xdut.xls_d1_x)=0      v(xdut.xls_d1_y)={vdd}
.nodeset v(xdut.xls_d2_x)=0      v(xdut.xls_d2_y)={vdd}
.nodeset v(xdut.xls_d3_x)=0      v(xdut.xls_d3_y)={vdd}
.nodeset v(xdut.xls_d4_x)=0      v(xdut.xls_d4_y)={vdd}
.nodeset v(xdut.xls_d5_x)=0      v(xdut.xls_d5_y)={vdd}
.nodeset v(xdut.xls_dac_en_x)=0  v(xdut.xls_dac_en_y)={vdd}
.nodeset v(xdut.xls_top_a_x)={vdd} v(xdut.xls_top_a_y)=0
.nodeset v(xdut.xls_top_b_x)=0   v(xdut.xls_top_b_y)={vdd}
.nodeset v(xdut.xls_bot_a_x)=0   v(xdut.xls_bot_a_y)={vdd}
.nodeset v(xdut.xls_bot_b_x)={vdd} v(xdut.xls_bot_b_y)=0
.nodeset v(xdut.xls_dummy_x)={vdd} v(xdut.xls_dummy_y)=0
.nodeset v(xdut.xls_dis_x)={vdd}   v(xdut.xls_dis_y)=0

* ----------------------------------------------------------------------------
* Operating point, latches checked
* ----------------------------------------------------------------------------

.control
op
.include latch_check.inc
let ifs_ma = (v(elb) - v(ela)) / 1000 * 1e3
print ifs_ma
.endc
