# Bottom-code THD at the crossings

`make crossings` (schematic) runs the thd bench at the crossings of supply, temperature, transistors and passives. With the steering collector resistors at 75 ohm, the code-0 THD at fast_rwcs_hot (ff MOS, bcs HBTs, wcs resistors and capacitors, 3.63 V, 85 C) collapsed: the bench's levelling left the fundamental at 424.8 mVppd with -22.9 dBc, and a copy of the deck levelling on the fundamental gave -24.6 dBc at 404 mVppd (-36.4 dBc at the fast_hot corner). With 60 ohm, chosen on the thermal step, the same crossing gave -50.3 dBc, but fast_hot_vmin (ff, bcs, bcs, 2.97 V, 85 C) fell to -30.0 dBc against the -30 dBc limit.

Cause: the distortion arises in the gain cell's split between cascode and steering devices (-23.9 dBc at the gain-cell output, -73.7 dBc at the input buffer in the 75 ohm run). At the bottom code the pair's input is near its linear range, and the steering devices' soft saturation in their collector resistors offsets the pair's compression. Too little resistance leaves the compression, too much saturates the steering devices, and wcs resistors at 85 C push the same value from one side to the other. At fast_hot_vmin the code-0 gain is -4.4 dB, so the pair's input is largest there.

| Attempt | Change, on the schematic | Code-0 THD, fast_hot_vmin | Code-0 THD, fast_rwcs_hot |
|---|---|---|---|
| 1 | 75 ohm | -39.0 dBc | collapsed, not levelled |
| 2 | 75 ohm, ladder resistor Ra 50 to 63 ohm (vcas and vctrl 88 mV lower) | not run | -38.8 dBc |
| 3 | 75 ohm, 7 offset units in place of 8 | not run | -40.3 dBc |
| 4 | 60 ohm | -30.0 dBc | -50.3 dBc |
| 5 | 72 ohm | -34.5 dBc | -31.7 dBc |
| 6 | 68 ohm | -32.1 dBc | -43.2 dBc |

Attempts 2 and 3 ran on the revision before the gain cell and output stage were joined into the core, on a copy of the thd deck that levels on the fundamental. They move the control levels and raise the bottom-code gain at slow_cold_vmax, which sits at -0.7 dB against the 0 dB limit, so they were not kept. Attempts 1 and 4 to 6 ran the thd bench through `scripts/run_block.sh` on copies of the circuits that differ only in the resistors.

Fix: 68 ohm a side (attempt 6). The final `make crossings` run gives -32.1 dBc at fast_hot_vmin on the schematic; a copy of the sign-off thd deck on the extracted core gives -30.33 dBc there, met with 0.33 dB to spare. The whole crossing table after the change is in the crossings document.
