faiga collector-emitter stress through every state at the largest input
.include ../circuits/faiga.spice
.include rig.spice
.param amp=0.64
* largest input, 0.64 Vppd at the pins, at every code
vsigp srcp cm dc 0 sin(0 {amp/2} 2g)
vsign srcn cm dc 0 sin(0 {-amp/2} 2g)
* asleep, awake at code 31, code 0, asleep again, awake
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 100n 0 100.02n {vdd} 140n {vdd} 140.02n 0)
vg4 gain4 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg3 gain3 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg2 gain2 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg1 gain1 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg0 gain0 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)

.control
set num_threads=1
set filetype=binary
tran 20p 180n 0 20p
write stress.raw
.endc
.end
