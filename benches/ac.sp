faiga ac response at the top, middle and bottom codes
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac -0.5

.control
set num_threads=1
save inp inn outp outn

alterparam code=31
reset
ac dec 100 10meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac_top.txt h

alterparam code=16
reset
ac dec 100 10meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac_mid.txt h

alterparam code=0
reset
ac dec 100 10meg 100g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac_bottom.txt h
.endc
.end
