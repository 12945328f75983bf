faiga four-port s parameters at every code
.include ../circuits/faiga.spice
.include code.spice
.param code=31
vcc vcc 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 100u
vpd pd 0 0
vocen ocen 0 {vdd}

* ports at the pins, outputs returned to vcc through the port impedance
vp1 inp 0 dc {vdd-0.3} ac 1 portnum 1 z0 50
vp2 inn 0 dc {vdd-0.3} ac 1 portnum 2 z0 50
vp3 outp 0 dc {vdd} ac 1 portnum 3 z0 50
vp4 outn 0 dc {vdd} ac 1 portnum 4 z0 50
xdut vcc 0 inp inn outp outn gain4 gain3 gain2 gain1 gain0 pd ocen iref faiga

* plain newton gives up after 100 iterations here and gmin stepping takes over;
* the 500 of the project's options are for the model bench's macro deck at fast_hot
.control
set num_threads=1
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  option itl1=100
  sp dec 20 10meg 100g
  wrdata sp_{$code}.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
.endc
.end
