* Torvel psrr bench: load current per volt of VDDH ripple at full scale

* ----------------------------------------------------------------------------
* Stage, controls and electrode
* ----------------------------------------------------------------------------

.include stage.inc
.include dc_controls.inc
rload ela elb 1k

* ----------------------------------------------------------------------------
* Ripple on VDDH
* ----------------------------------------------------------------------------

.control
op
.include latch_check.inc

alter @vddh[acmag] = 1
ac dec 20 100 10meg
let load_ua = 1e6 * mag(v(ela) - v(elb)) / 1000
meas ac psrr_1k_ua_per_v find load_ua at=1e3
meas ac psrr_100k_ua_per_v find load_ua at=1e5
meas ac psrr_1m_ua_per_v find load_ua at=1e6
wrdata psrr.dat load_ua
.endc
