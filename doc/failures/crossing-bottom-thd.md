# Bottom-code THD at the fast, wcs-passive, hot crossing

`make crossings` (schematic) runs the thd bench at fast_rwcs_hot, that is ff MOS, bcs HBTs, wcs resistors and capacitors, 3.63 V and 85 C. At code 0 the bench's levelling on peak-to-peak swing left the fundamental at 424.8 mVppd, outside its ±5% window, with -22.9 dBc. A copy of the deck that levels on the fundamental gave -24.6 dBc at 404 mVppd against the -30 dBc limit, and -36.4 dBc at the fast_hot corner. Codes 31 and 16 stay at -49.3 dBc.

Cause: the distortion arises in the gain cell's split between cascode and steering devices (-23.9 dBc at the gain-cell output, -73.7 dBc at the input buffer in the same run). The bottom codes rely on the steering devices' soft saturation in their collector resistors to offset the pair's compression, and with wcs resistors at 85 C that offset is lost.

| Attempt | Change, in a copy of the circuits | THD at code 0, fast_rwcs_hot |
|---|---|---|
| 1 | none | -24.6 dBc |
| 2 | ladder resistor Ra 50 to 63 ohm, vcas and vctrl 88 mV lower | -38.8 dBc |
| 3 | 7 offset units in place of 8 | -40.3 dBc |

Neither change was run at the other corners. Attempt 3 raises the bottom-code gain everywhere, and slow_cold_vmax already sits at -0.64 dB against the 0 dB limit. Attempt 2 takes headroom from the pair at the cold corners. Not fixed yet. The fix is to be made with the core's steering collector resistors.
