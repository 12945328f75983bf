# Top code was still steered

The first join of the blocks put code 31 at a control difference of -124 mV. The gain-cell sweep showed that this steers about 10% of the signal (0.9 dB below the unsteered gain), and the whole macro's input noise was 4.48 nV/rtHz at tt against the 4 nV/rtHz limit, because the compensation copies conduct and add noise at the gain-cell outputs.

Fix: the ladder legs went from 50 to 68 ohm and the PTAT offset from 9.5 to 8 units, so the codes span +60 to -167 mV. The top gain rose to 22.0 dB and the noise fell to 3.80 nV/rtHz (benches/noise.sp, tt, schematic).
