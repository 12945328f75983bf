faiga gain range in a pam-4 transient, code switched through the pins
.include ../circuits/faiga.spice
.include rig.spice
.include ../tests/cases/pam4_prbs7.spice
vpd pd 0 0
* code 31, then code 0 from 6.5 ns
vg4 gain4 0 pwl(0 {vdd} 6.5n {vdd} 6.52n 0)
vg3 gain3 0 pwl(0 {vdd} 6.5n {vdd} 6.52n 0)
vg2 gain2 0 pwl(0 {vdd} 6.5n {vdd} 6.52n 0)
vg1 gain1 0 pwl(0 {vdd} 6.5n {vdd} 6.52n 0)
vg0 gain0 0 pwl(0 {vdd} 6.5n {vdd} 6.52n 0)

.control
set num_threads=1
save inp inn outp outn
tran 2p 13.6n 0 2p
let vin = v(inp)-v(inn)
let vo = v(outp)-v(outn)
wrdata function.txt vin vo
.endc
.end
