faiga gain settling after a code change from 31 to 0 and from 0 to 31
.include ../circuits/faiga.spice
.include rig.spice
.param high_first=1 amp=0.02 change=10n edge=50p
vpd pd 0 0
vsigp srcp cm dc 0 ac 0.5 sin(0 {amp/2} 1g)
vsign srcn cm dc 0 ac -0.5 sin(0 {-amp/2} 1g)

* every gain pin moves at once, 31 to 0 or 0 to 31
vg4 gain4 0 pwl(0 {vdd*high_first} {change} {vdd*high_first} {change+edge} {vdd*(1-high_first)})
vg3 gain3 0 pwl(0 {vdd*high_first} {change} {vdd*high_first} {change+edge} {vdd*(1-high_first)})
vg2 gain2 0 pwl(0 {vdd*high_first} {change} {vdd*high_first} {change+edge} {vdd*(1-high_first)})
vg1 gain1 0 pwl(0 {vdd*high_first} {change} {vdd*high_first} {change+edge} {vdd*(1-high_first)})
vg0 gain0 0 pwl(0 {vdd*high_first} {change} {vdd*high_first} {change+edge} {vdd*(1-high_first)})

.control
set num_threads=1
save outp outn

* one input level for both runs, about 400 mVppd out at code 31
alterparam high_first=1
reset
ac lin 3 0.99g 1.01g
let emf_gain = mag(v(outp)-v(outn))
let amp = 0.2/emf_gain[1]
alterparam amp=$&amp
echo "emf_amplitude = $&amp"

foreach first 1 0
  alterparam high_first=$first
  reset
  tran 10p 50n 0 10p
  let vo = v(outp)-v(outn)
  if $first = 1
    wrdata codestep_down.txt vo
  else
    wrdata codestep_up.txt vo
  end
end
.endc
.end
