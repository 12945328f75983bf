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
