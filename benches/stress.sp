faiga collector-emitter stress through every state at the largest input
.include ../circuits/faiga.spice
.include rig.spice
.param amp=0.76 asleep=1 hold=2.5
* largest input, 0.76 Vppd at the pins, at every code
vsigp srcp cm dc 0 sin(0 {amp/2} 2g)
vsign srcn cm dc 0 sin(0 {-amp/2} 2g)
* asleep, awake at code 31, code 0, asleep again, awake
vpd pd 0 pwl(0 {vdd*asleep} 5n {vdd*asleep} 5.02n 0 100n 0 100.02n {vdd} 140n {vdd} 140.02n 0)
vg4 gain4 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg3 gain3 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg2 gain2 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg1 gain1 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)
vg0 gain0 0 pwl(0 {vdd} 60n {vdd} 60.02n 0)

* the offset loop's hold nodes float in power-down, so the run starts them at the
* awake loop's common mode with zero correction
.ic v(xdut.xoffset.holdp)={hold} v(xdut.xoffset.holdn)={hold}

.control
set num_threads=1
set filetype=binary
alterparam asleep=0
reset
op
let hold = (v(xdut.xoffset.holdp)+v(xdut.xoffset.holdn))/2
alterparam hold=$&hold
alterparam asleep=1
reset
tran 20p 180n 0 20p
write stress.raw
.endc
.end
