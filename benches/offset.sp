faiga output offset at the top code, offset loop open
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0
vsigp srcp cm 0
vsign srcn cm 0

* plain newton gives up after 100 iterations here and gmin stepping takes over;
* the 500 of the project's options are for the model bench's macro deck at fast_hot
.control
set num_threads=1
alterparam loop=0
reset
option itl1=100
op
let vos_mv = (v(outp)-v(outn))*1000
echo "vos_mv = $&vos_mv"
.endc
.end
