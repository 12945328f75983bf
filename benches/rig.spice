.include ports.spice
xdut vcc 0 inp inn outp outn gain4 gain3 gain2 gain1 gain0 pd iref faiga
