faiga offset after release from power-down, offset loop starting from zero correction
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31 offset=25m asleep=1 loop=0 enable=100n hold=2.5

* 25 mV dc at the source, code 31; pd falls as ocen rises at 100 ns
vpd pd 0 pwl(0 {asleep*vdd} 100n {asleep*vdd} 100.02n 0)
vsigp srcp cm {offset/2}
vsign srcn cm {-offset/2}

* integrator discharged: both hold nodes at the settled loop's common mode
* The hold nodes float in power-down, so the operating point needs them set.
.ic v(xdut.xoffset.holdp)={hold} v(xdut.xoffset.holdn)={hold}

.control
set num_threads=1
save outp outn

* settled loop
alterparam asleep=0
alterparam loop=1
reset
op
let final = (v(outp)-v(outn))*1000
set final = $&final
let hold = (v(xdut.xoffset.holdp)+v(xdut.xoffset.holdn))/2
set hold = $&hold

* release, and the offset 50 us later against the settled one
alterparam asleep=1
alterparam loop=0
alterparam hold=$hold
reset
tran 10n 52u 0 50n
let vo = (v(outp)-v(outn))*1000
meas tran at_time find vo at=50.1u
let error_mv = at_time-$final
let time_us = 50
echo "final_mv = $final"
echo "error_mv = $&error_mv"
echo "time_us = $&time_us"
wrdata release.txt vo
.endc
.end
