faiga ac response and small-signal step response at the top, middle and bottom codes
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0

* trapezoidal steps for the step response
* At a 5 ps step Gear reads the group delay below 3 GHz up to 0.18 ps low against
* a 1 ps run, and trapezoidal within 0.02 ps. AC does not depend on the method.
.option method=trap

* 2 mV differential step at 0.5 ns
vsigp srcp cm dc 0 ac 0.5 pwl(0 0 0.5n 0 0.52n 1m)
vsign srcn cm dc 0 ac -0.5 pwl(0 0 0.5n 0 0.52n -1m)

.control
set num_threads=1
save inp inn outp outn

alterparam code=31
reset
ac dec 100 10meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac_top.txt h
tran 5p 41n 0 5p
let vin = v(inp)-v(inn)
let vo = v(outp)-v(outn)
wrdata step_top.txt vin vo

alterparam code=16
reset
ac dec 100 10meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac_mid.txt h
tran 5p 41n 0 5p
let vin = v(inp)-v(inn)
let vo = v(outp)-v(outn)
wrdata step_mid.txt vin vo

alterparam code=0
reset
ac dec 100 10meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac_bottom.txt h
tran 5p 41n 0 5p
let vin = v(inp)-v(inn)
let vo = v(outp)-v(outn)
wrdata step_bottom.txt vin vo
.endc
.end
