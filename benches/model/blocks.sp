faiga model bench, bias mirror, dac, input buffer and core wired in the bench
.include ../../circuits/faiga.spice
.include ../ports.spice
.include ../code.spice
.param code=0 isweep=0 asleep=0 amp=0 step=0 hold=2.5

xbuf vcc 0 inp inn bufp bufn vbn faiga_input_buffer
xcore vcc 0 bufp bufn outp outn vcas vctrl vcas2 vbn injp injn faiga_core
xbias vcc 0 iref pd vbn vcas2 iref_dac faiga_bias
xdac vcc 0 gain4 gain3 gain2 gain1 gain0 pd iref_dac vbn vcas vctrl faiga_dac
xoffset vcc 0 outp outn ocen pd vbn injp injn faiga_offset
xwires 0 inp inn bufp bufn outp outn vbn vcas vctrl vcas2 faiga_wires
XCWinjp injp 0 cparasitic c=5f
XCWinjn injn 0 cparasitic c=5f
vocen ocen 0 {vdd}

* the offset loop's hold nodes float in power-down, so the wake-up starts them at the
* awake loop's common mode with zero correction
.ic v(xoffset.holdp)={hold} v(xoffset.holdn)={hold}

* control difference moved by a sink on the ladder's vctrl leg
* its current returns to the ladder top, as a unit steered away from vctrl does, to hold the top's level
vsense vctrl sink 0
isweep sink 0 dc {isweep}
ftop vcc xdac.top vsense 1

vpd pd 0 pwl(0 {asleep*vdd} 2n {asleep*vdd} 2.02n 0)
vsigp srcp tonep dc 0 ac 0.5 pwl(0 0 0.5n 0 0.52n {step/2})
vsign srcn tonen dc 0 ac -0.5 pwl(0 0 0.5n 0 0.52n {-step/2})
vtonep tonep cm sin(0 {amp/2} 1g)
vtonen tonen cm sin(0 {-amp/2} 1g)

.control
set num_threads=1
save inp inn bufp bufn outp outn vctrl vcas

* control difference, common mode and output noise at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  op
  let difference = v(vctrl)-v(vcas)
  let level = (v(outp)+v(outn))/2
  echo "code $code difference $&difference level $&level"
  noise v(outp,outn) vsigp lin 3 9.9g 10.1g
  setplot previous
  set file = noise_{$code}.txt
  wrdata $file onoise_spectrum
end

* buffer and core against the control difference, code 0 and the sink swept
* one dc sweep gives every point's difference, and the sink is altered rather than reparsed for each ac
alterparam code=0
reset
dc isweep -0.25m 4.95m 0.2m
let difference = v(vctrl)-v(vcas)
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let value = difference[$point]
  echo "point $point difference $&value"
end
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let current = $point*200e-6-0.25e-3
  alter isweep dc = $&current
  ac dec 20 1g 80g
  let vin = v(inp)-v(inn)
  let vbuf = v(bufp)-v(bufn)
  let vout = v(outp)-v(outn)
  set file = ac_{$point}.txt
  wrdata $file vin vbuf vout
end

* thermal tail from small steps at a few points
alterparam step=2m
foreach point 1 6 12 18
  let current = $point*200e-6-0.25e-3
  alterparam isweep=$&current
  reset
  tran 40p 25n 0 40p
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  set file = step_{$point}.txt
  wrdata $file vin vout
end

* wake-up at code 0 with a 1 GHz tone
alterparam step=0
alterparam isweep=0
reset
op
let hold = (v(xoffset.holdp)+v(xoffset.holdn))/2
alterparam hold=$&hold
alterparam asleep=1
alterparam amp=0.4
reset
tran 20p 115n 0 20p
let vout = v(outp)-v(outn)
let level = (v(outp)+v(outn))/2
wrdata wakeup.txt vout level
.endc
.end
