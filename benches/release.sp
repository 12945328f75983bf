faiga offset after release from power-down, offset loop starting from zero correction
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31 offset=25m asleep=1 loop=0 enable=100n

* A 25 mV dc input offset gives about 300 mV at the output at code 31, the size of
* the largest of the 30 mismatch samples. Power-down with ocen low equalizes the
* integrator, and pd falls as ocen rises at 100 ns.
vpd pd 0 pwl(0 {asleep*vdd} 100n {asleep*vdd} 100.02n 0)
.ic v(xdut.xoffset.holdp)={vdd-0.9} v(xdut.xoffset.holdn)={vdd-0.9}
vsigp srcp cm {offset/2}
vsign srcn cm {-offset/2}

.control
set num_threads=1
save outp outn

* settled loop, then the release, 20 us before the figure
alterparam asleep=0
alterparam loop=1
reset
op
let final = (v(outp)-v(outn))*1000
set final = $&final
alterparam asleep=1
alterparam loop=0
reset
tran 10n 22u 0 50n
let vo = (v(outp)-v(outn))*1000
meas tran at_settle find vo at=20.1u
let error_mv = at_settle-$final
echo "final_mv = $final"
echo "error_mv = $&error_mv"
wrdata release.txt vo
.endc
.end
