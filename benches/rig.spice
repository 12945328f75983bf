.include ports.spice
.param loop=1 enable=1
xdut vcc 0 inp inn outp outn gain4 gain3 gain2 gain1 gain0 pd ocen iref faiga

* ocen high closes the offset loop; with loop=0 it stays low until the time enable
vocen ocen 0 pwl(0 {vdd*loop} {enable} {vdd*loop} {enable+20p} {vdd})
