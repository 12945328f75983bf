faiga output offset at the top code, offset loop open
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 0
vsigp srcp cm 0
vsign srcn cm 0

.control
set num_threads=1
alterparam loop=0
reset
op
let vos_mv = (v(outp)-v(outn))*1000
echo "vos_mv = $&vos_mv"
.endc
.end
