# Top code was still steered

The first join of the blocks put code 31 at a control difference of -124 mV. The gain-cell sweep showed that this steers about 10% of the signal (0.9 dB below the unsteered gain), and the whole macro's input noise was 4.48 nV/rtHz at tt against the 4 nV/rtHz limit, because the compensation copies conduct and add noise at the gain-cell outputs.

Fix: the ladder legs went from 50 ohm to 68 ohm (72 ohm after the noise work) and the PTAT offset was retuned, so code 31 sits near -169 mV. The noise fell to 3.80 nV/rtHz at tt (benches/noise.sp, schematic). The later noise attempts are in the input-noise note.
