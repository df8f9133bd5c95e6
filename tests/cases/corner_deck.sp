corner case deck
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/spd.spice
.param vdd=1.8
.temp 27
.param vtf=0.5 k0=0
.control
let fcen = 2.005e9
.endc
.end
