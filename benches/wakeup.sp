faiga wake-up from power-down at the top, middle and bottom codes
.include ../circuits/faiga.spice
.include rig.spice
.include code.spice
.param code=31 amp=0.02 asleep=1 hold=2.5
vpd pd 0 pwl(0 {asleep*vdd} 5n {asleep*vdd} 5.02n 0)
vsigp srcp cm dc 0 ac 0.5 sin(0 {amp/2} 1g)
vsign srcn cm dc 0 ac -0.5 sin(0 {-amp/2} 1g)

* the offset loop's hold nodes float in power-down, so the run starts them at the
* awake loop's common mode with zero correction
.ic v(xdut.xoffset.holdp)={hold} v(xdut.xoffset.holdn)={hold}

.control
set num_threads=1
save outp outn

* about 400 mVppd at the output once awake
foreach code 31 16 0
  alterparam code=$code
  alterparam asleep=0
  reset
  op
  let hold = (v(xdut.xoffset.holdp)+v(xdut.xoffset.holdn))/2
  alterparam hold=$&hold
  ac lin 3 0.99g 1.01g
  let emf_gain = mag(v(outp)-v(outn))
  let amp = 0.2/emf_gain[1]
  alterparam amp=$&amp
  alterparam asleep=1
  reset
  tran 40p 145n 0 40p
  let vo = v(outp)-v(outn)
  if $code = 31
    wrdata wakeup_top.txt vo
  end
  if $code = 16
    wrdata wakeup_mid.txt vo
  end
  if $code = 0
    wrdata wakeup_bottom.txt vo
  end
end
.endc
.end
