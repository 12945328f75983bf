# Unit compensation copies cost bandwidth

The compensation copies were rebuilt from unit instances to lower the untrimmed offset at the middle codes, because the kit draws each npn13G2 instance's emitter area with its own 10% sigma whatever its Nx. The first cut split each side's Q7 (Nx = 4) into four Nx = 1 and Q8 (Nx = 9) into nine Nx = 1. The core bench of the core configuration at slow_hot on the schematic (`signoff sim signoff/faiga_core.toml core --corner slow_hot --schematic`, 2026-12-21) fell from 26.17 to 25.46 GHz, and the drawn core's core_bw_top from 21.21 to 20.53 GHz (`signoff run signoff/faiga_core.toml`, extracted layout).

Cause: every Q8 instance puts its own collector-substrate junction on midp or midn, and a Nx = 1 device is far larger per emitter than a Nx = 9 one. The Q7 collectors sit on vcc and cost nothing.

Runs of the same bench, one change at a time from the first cut:

| Q7 a side | Q8 a side | Injection resistors | core bench bw_top at slow_hot (GHz) |
|---|---|---|---|
| 1 × Nx = 4 | 1 × Nx = 9 | none | 26.17 |
| 4 × Nx = 1 | 1 × Nx = 9 | 1 kohm | 26.13 |
| 4 × Nx = 1 | 3 × Nx = 3 | 1 kohm | 25.76 |
| 4 × Nx = 1 | 9 × Nx = 1 | none | 25.49 |
| 4 × Nx = 1 | 9 × Nx = 1 | 1 kohm | 25.46 |

The untrimmed offset in 30 fixed-seed samples at tt (`signoff sim signoff/faiga.toml offset_loop --corner tt --schematic --samples 30`) has σ = 120 mV at code 16 with nine Nx = 1, 131 mV with three Nx = 3 and 141 mV with one Nx = 9, each with Q7 as four Nx = 1; the samples differ with the instance count, so these differ by less than their own scatter.

Fix: Q7 stays four Nx = 1 a side, and Q8 is three Nx = 3 a side. The offset loop corrects what remains.
