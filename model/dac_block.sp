* Torvel model: DAC into its sink, supply current and discharge switch

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
iref iref 0 29.8u
rref iref 0 100meg

* ----------------------------------------------------------------------------
* DAC and sink
* ----------------------------------------------------------------------------

* The code and the enable reach the DAC at VDDH swing, as from the level
* shifters. Each PWL source steps between 0 and 1 with 1 ns edges, and is
* scaled to VDDH. The code is 63 to 90 us, then 1, 2, 4, 8, 16, 32 and 0 for
* 8 us each, and 63 again from 146 us.
vu_en  u_en  0 pwl(0 0 10u 0 10.001u 1 156u 1 156.001u 0)
vu_d0  u_d0  0 pwl(0 1 98u 1 98.001u 0 146u 0 146.001u 1)
vu_d1  u_d1  0 pwl(0 1 90u 1 90.001u 0 98u 0 98.001u 1 106u 1 106.001u 0 146u 0 146.001u 1)
vu_d2  u_d2  0 pwl(0 1 90u 1 90.001u 0 106u 0 106.001u 1 114u 1 114.001u 0 146u 0 146.001u 1)
vu_d3  u_d3  0 pwl(0 1 90u 1 90.001u 0 114u 0 114.001u 1 122u 1 122.001u 0 146u 0 146.001u 1)
vu_d4  u_d4  0 pwl(0 1 90u 1 90.001u 0 122u 0 122.001u 1 130u 1 130.001u 0 146u 0 146.001u 1)
vu_d5  u_d5  0 pwl(0 1 90u 1 90.001u 0 130u 0 130.001u 1 138u 1 138.001u 0 146u 0 146.001u 1)
ben    en    0 v = {vdd} * v(u_en)
ben_b  en_b  0 v = {vdd} * (1 - v(u_en))
bd0    d0    0 v = {vdd} * v(u_d0)
bd1    d1    0 v = {vdd} * v(u_d1)
bd2    d2    0 v = {vdd} * v(u_d2)
bd3    d3    0 v = {vdd} * v(u_d3)
bd4    d4    0 v = {vdd} * v(u_d4)
bd5    d5    0 v = {vdd} * v(u_d5)
bd0_b  d0_b  0 v = {vdd} * (1 - v(u_d0))
bd1_b  d1_b  0 v = {vdd} * (1 - v(u_d1))
bd2_b  d2_b  0 v = {vdd} * (1 - v(u_d2))
bd3_b  d3_b  0 v = {vdd} * (1 - v(u_d3))
bd4_b  d4_b  0 v = {vdd} * (1 - v(u_d4))
bd5_b  d5_b  0 v = {vdd} * (1 - v(u_d5))

xdac   vddh vddl 0 iref en en_b d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b
+      iout_dac vbp vbn safe safe_l dac6
viout  iout_dac iout 0
xsink  vddh 0 iout snk vbp rgc_sink

* SNK is held where a phase into 1 kOhm puts it, 1.2 V below VDDH. It is
* 0.5 V lower from 30 to 40 us, and ramps down to 0.05 V from 45 to 85 us.
vu_low  u_low  0 pwl(0 0 30u 0 30.001u 1 40u 1 40.001u 0)
vu_ramp u_ramp 0 pwl(0 0 45u 0 85u 1 85.001u 0)
bsnk    snk_set 0 v = v(vddh) - 1.2 - 0.5 * v(u_low) - (v(vddh) - 1.25) * v(u_ramp)
vsnk    snk_set snk 0

* wire loads of stim_core
cw_iout iout 0 60f
cw_snk  snk  0 120f
cw_vbp  vbp  0 80f
cw_vbn  vbn  0 200f
cw_safe safe 0 200f

* ----------------------------------------------------------------------------
* Discharge switch
* ----------------------------------------------------------------------------

* Closed, 0.1 V across it, the electrodes 0.6 V below VDDH, where they meet
* after a phase into 1 kOhm
vdis   dis 0 {vdd}
xdis   vddh 0 ela elb dis safe discharge
vcm    elb 0 {vdd - 0.6}
vacross ela elb 0.1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
* Each segment is read 0.5 us before its end (us):
*   0 to 10     DAC off, code 63         supply current with the DAC off
*   10 to 30    DAC on at 10             turn-on, then full scale
*   30 to 40    SNK 0.5 V lower          output conductance
*   45 to 85    SNK ramp                 compliance
*   90 to 146   codes 1 to 32, then 0    bit weights
*   146 to 156  code 63
*   156 to 166  DAC off at 156           turn-off
* Gear integration, because the trapezoidal rule rings in the source
* currents of capacitive nodes once the step grows, by several percent here
option method=gear
save i(viout) i(vsnk) i(vddh) i(vacross) v(snk) v(en)
tran 10n 166u 0 0.2u
let dac = i(viout)
let sink = i(vsnk)
let supply = -i(vddh)
let discharge = -i(vacross)
wrdata dac_block.dat dac sink supply discharge v(snk) v(en)
.endc
