.include faiga_input_buffer.spice
.include faiga_core.spice
.include faiga_bias.spice
.include faiga_dac.spice
.include faiga_offset.spice

.subckt faiga vcc gnd inp inn outp outn gain4 gain3 gain2 gain1 gain0 pd ocen iref

xbuf vcc gnd inp inn bufp bufn vbn faiga_input_buffer
xcore vcc gnd bufp bufn outp outn vcas vctrl vcas2 vbn injp injn faiga_core
xbias vcc gnd iref pd vbn vcas2 iref_dac faiga_bias
xdac vcc gnd gain4 gain3 gain2 gain1 gain0 pd iref_dac vbn vcas vctrl faiga_dac
xoffset vcc gnd outp outn ocen pd vbn injp injn faiga_offset

* correction wires, kept out of faiga_wires while the model bench wires that subcircuit with its old ports
XCWinjp injp gnd cparasitic c=5f ; offset block placed at the core's injection resistors
XCWinjn injn gnd cparasitic c=5f

xwires gnd inp inn bufp bufn outp outn vbn vcas vctrl vcas2 faiga_wires

.ends faiga

* wire loads between blocks
.subckt faiga_wires gnd inp inn bufp bufn outp outn vbn vcas vctrl vcas2
XCWinp inp gnd cparasitic c=10f
XCWinn inn gnd cparasitic c=10f
XCWbufp bufp gnd cparasitic c=8f
XCWbufn bufn gnd cparasitic c=8f
XCWoutp outp gnd cparasitic c=10f
XCWoutn outn gnd cparasitic c=10f
XCWvbn vbn gnd cparasitic c=100f ; rail runs to every sink
XCWvcas vcas gnd cparasitic c=30f
XCWvctrl vctrl gnd cparasitic c=30f
XCWvcas2 vcas2 gnd cparasitic c=30f
.ends faiga_wires
