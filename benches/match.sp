faiga bottom-code gain with mismatch
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=0
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5
vsign srcn cm dc 0 ac -0.5

* plain newton gives up after 100 iterations here and gmin stepping takes over;
* the 500 of the project's options are for the model bench's macro deck at fast_hot
.control
set num_threads=1
option itl1=100
op
let dv_mv = (v(xdut.vctrl)-v(xdut.vcas))*1000
echo "dv_mv = $&dv_mv"
ac lin 3 0.99g 1.01g
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gain_bottom_db = gain[1]
echo "gain_bottom_db = $&gain_bottom_db"
.endc
.end
