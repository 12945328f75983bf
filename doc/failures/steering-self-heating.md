# Steering resistors were sized on an inverted thermal term

The steering collector resistors XRSn and XRSp were first sized on AC. With the steering collectors straight to vcc, AC showed the gain cell's gain below 30 MHz rising by up to 0.93 dB at deep attenuation, and 75 ohm brought the AC step to -0.23 dB. ngspice 45's AC analysis stamps the HBT self-heating feedback with the wrong sign (see the note on self-heating in AC and transient), so that sizing rested on a step of the wrong sign.

Cause: the steering devices carry most of the tail current at low codes, and their self-heating moves their emitter impedance at the signal rate, which shifts the current split below the thermal corner. In a transient the effect lowers the gain. With the collectors straight to vcc the gain cell's gain after the heat settles is 0.64 dB below its 1 GHz gain at code 0. The signal drop across XRS lowers the steering devices' Vce and power at current peaks and works against this, and 75 ohm overshoots.

## Attempts

The gain steps below are from the transient section of the gain-cell block bench (benches/blocks/gain_cell.sp, tt, schematic): the gain at the end of a 41 ns step response against the 1 GHz AC gain, at the control differences that the macro sets at codes 31, 16 and 0 (-173, -58 and +63 mV). The macro figures come from the ac and thd benches at tt on the schematic, run on scratch copies of the circuits with each value (not kept), and at 60 ohm also from `signoff sim` of the ac and thd benches. Code 31 is unsteered, so its figures do not move (gain-cell step +0.148 dB, macro step +0.387 dB, macro group-delay variation 2.13 ps).

| XRS (ohm) | Cell step, code 16 (dB) | Cell step, code 0 (dB) | Macro step, code 0 (dB) | Macro GD variation, code 16 / code 0 (ps) | Macro THD, code 0, tt / fast_hot (dBc) |
|---|---|---|---|---|---|
| 0 | +0.235 | -0.643 | not run | not run | not run |
| 40 | +0.265 | -0.248 | -0.024 | 2.42 / 1.89 | -37.0 / -33.7 |
| 50 | +0.272 | -0.152 | +0.096 | 2.50 / 2.03 | -37.9 / -34.9 |
| 60 | +0.279 | -0.059 | +0.213 | 2.58 / 2.20 | -39.6 / -37.7 |
| 75 | +0.290 | +0.080 | +0.386 | 2.71 / 3.08 | -48.8 / -37.2 |
| 90 | +0.300 | +0.215 | +0.554 | 2.85 / 4.48 | no figure, the output is 466 mVppd at the end of the amplitude search |
| 100 | +0.307 | +0.304 | not run | not run | not run |
| 120 | +0.321 | +0.476 | not run | not run | not run |

## Fix

XRSn and XRSp were first set to 60 ohm on the table above: the gain cell's own bottom-code step is -0.06 dB, and the macro's bottom-code group-delay variation at tt falls from 3.08 ps to 2.20 ps. The crossings then showed that 60 ohm leaves the bottom-code THD at -30.0 dBc at fast_hot_vmin (ff, 2.97 V, 85 C), while 75 ohm lets it collapse at fast_rwcs_hot (wcs resistors, 3.63 V, 85 C); the note on the bottom-code THD at the crossings holds the figures. They are now 68 ohm a side, drawn as two interdigitated halves (rppd w = 5 um, l = 2.345 um each), where the thd bench on the schematic gives -41.8 to -43.7 dBc at the four outer sign-off corners, -32.1 dBc at fast_hot_vmin and -43.2 dBc at fast_rwcs_hot. Lower values flatten the low-frequency step a little more but lose the bottom-code THD at the fast, hot, low-supply crossing; higher values collapse it with wcs resistors.
