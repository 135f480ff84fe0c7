* ----------------------------------------------------------------------------
* supplies.inc  supplies and the reference current
* ----------------------------------------------------------------------------

* Supplies
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}

* Reference current drawn from the pin, 100 MOhm source impedance
iref iref 0 29.8u
rref iref 0 100meg
