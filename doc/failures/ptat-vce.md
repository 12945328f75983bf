# PTAT branch exceeded 1.6 V Vce

The first stress run of the whole macro (benches/stress.sp, tt, schematic) reported 3.34 V on the DAC's PTAT device. Its collector sat on a PMOS diode near vcc - 1.2 V in operation, and was clamped to vcc in power-down.

Fix: an hv NMOS cascode between the PTAT collector and the PMOS diode, its gate on a two-Vbe stack, holds the collector near 0.8 V. The next stress run gave 1.41 V at tt, on the output followers.
