faiga supply power powered up and supply current in power-down
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31
vpd pd 0 pwl(0 0 30n 0 30.02n {vdd})
vsigp srcp cm 0
vsign srcn cm 0

.control
set num_threads=1
save vcc vcc#branch
tran 0.1n 330n
let power = -v(vcc)*vcc#branch
meas tran p_on avg power from=20n to=30n
meas tran i_off avg vcc#branch from=300n to=330n
let p_on_mw = p_on*1e3
let i_pd_ua = -i_off*1e6
echo "p_on_mw = $&p_on_mw"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
