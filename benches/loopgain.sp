faiga offset loop gain at the top and bottom codes, loop broken at the correction currents
.include ../circuits/faiga.spice
.include ports.spice
.include code.spice
.param code=31

* the macro's blocks wired as at the top level, with the correction wires split
xbuf vcc 0 inp inn bufp bufn vbn faiga_input_buffer
xcore vcc 0 bufp bufn outp outn vcas vctrl vcas2 vbn corep coren faiga_core
xbias vcc 0 iref pd vbn vcas2 iref_dac faiga_bias
xdac vcc 0 gain4 gain3 gain2 gain1 gain0 pd iref_dac vbn vcas vctrl faiga_dac
xoffset vcc 0 outp outn ocen pd vbn drainp drainn faiga_offset
xwires 0 inp inn bufp bufn outp outn vbn vcas vctrl vcas2 faiga_wires
XCWinjp corep 0 cparasitic c=20f
XCWinjn coren 0 cparasitic c=20f
vpd pd 0 0
vocen ocen 0 {vdd}
vsigp srcp cm 0
vsign srcn cm 0

* break: closed at dc through the inductors; in ac the drains return into ac ground
* and a differential test current enters the core, so the loop gain is minus the
* returned differential current over the injected one
lbreakp drainp corep 1e6
lbreakn drainn coren 1e6
creturnp drainp returnp 1
creturnn drainn returnn 1
vreturnp returnp 0 0
vreturnn returnn 0 0
iinjectp 0 corep dc 0 ac 0.5
iinjectn 0 coren dc 0 ac -0.5

.control
set num_threads=1

* AC moves the loop gain at the crossover by up to 16% and its phase by under 1 degree,
* because ngspice stamps the hbt self-heating with the wrong sign; the thermal pole lies near 30 MHz
foreach code 31 0
  alterparam code=$code
  reset
  ac dec 20 1 100meg
  let loop = -(i(vreturnp)-i(vreturnn))
  if $code = 31
    wrdata loop_top.txt loop
  end
  if $code = 0
    wrdata loop_bottom.txt loop
  end
end
.endc
.end
