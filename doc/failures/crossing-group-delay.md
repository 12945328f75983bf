# Bottom-code group delay at fast_rwcs_cold

A copy of the sign-off ac deck on the extracted core, with the corner lines set to fast_rwcs_cold (ff MOS, bcs HBTs, wcs resistors and capacitors, 3.63 V, -20 C), gives a group-delay variation of 6.08 ps at code 0 against the 6 ps limit of gd_bottom. `make crossings` gives 5.95 ps there on the schematic.

| Passives, on the fast_cold corner (extracted core) | gd_top (ps) | gd_mid (ps) | gd_bottom (ps) |
|---|---|---|---|
| resistors bcs, capacitors bcs (the fast_cold sign-off corner) | 3.26 | 4.30 | 3.31 |
| resistors wcs, capacitors bcs | 3.55 | 4.24 | 4.59 |
| resistors bcs, capacitors wcs | 4.41 | 5.45 | 4.46 |
| resistors wcs, capacitors wcs (fast_rwcs_cold) | 5.04 | 5.73 | 6.08 |

The first row is from the last `signoff run signoff/faiga.toml`, the others from copies of its fast_cold ac deck with only the resistor and capacitor libraries changed.

Cause: each spread alone adds about 1.2 ps at code 0, and the two together add 2.8 ps, as the product of the gain cell's emitter resistor and MIM capacitor sets the emitter zero near 30 GHz: at the wcs end of both the zero falls further below the fast transistors' poles, and its lift shows as group-delay variation within 20 GHz.

Fix: none yet, and no attempt has been run. The zero's capacitance was raised from 235 to 280 fF a side to hold bw_top at slow_hot on the extracted core, and at slow_rbcs_hot (bcs passives, where the zero sits highest) bw_top clears 20 GHz by 0.04 GHz, so a smaller capacitor trades one row for the other. The case is listed in the pending list as crossing_gd_bottom.
