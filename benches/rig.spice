.include ports.spice
.param loop=1
xdut vcc 0 inp inn outp outn gain4 gain3 gain2 gain1 gain0 pd ocen iref faiga
vocen ocen 0 {vdd*loop}
