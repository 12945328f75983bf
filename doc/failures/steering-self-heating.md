# Steering devices raised the low-frequency gain

With the steering collectors straight to vcc, the gain cell's gain below 30 MHz rose by up to 0.93 dB at deep attenuation, and group-delay variation reached about 6 ps on the block bench (benches/blocks/gain_cell.sp, tt, schematic).

Cause: the steering devices carry most of the tail current at low codes, and their self-heating moves their emitter impedance at the signal rate, which shifts the current split below the thermal corner.

Fix: a 75 ohm rppd in series with each side's steering collectors lowers their Vce and power. The worst low-frequency gain step became -0.23 dB and the variation 1.86 ps. The value also sets bottom-code THD (60 ohm gave -33.0 dBc, 75 ohm -36.6 dBc, 100 ohm -25 dBc at a deeper setting).
