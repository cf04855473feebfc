* Two sections in the layout of the kit's ngspice library, for the clock sweep's tests

* Typical corner (tt)
.lib tt
.param mc_mm_switch=0
* MOSFET
.include "corners/tt.spice"
* Resistor/Capacitor
.include "r+c/res_typical__cap_typical.spice"
.include "r+c/res_typical__cap_typical__lin.spice"
.endl tt

* Slow-Slow corner (ss)
.lib ss
.param mc_mm_switch=0
* MOSFET
.include "corners/ss.spice"
* Resistor/Capacitor
.include "r+c/res_typical__cap_typical.spice"
.include "r+c/res_typical__cap_typical__lin.spice"
.endl ss
