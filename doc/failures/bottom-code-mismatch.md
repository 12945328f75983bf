# Bottom-code gain under mismatch

A fixed-seed mismatch run of the code-0 gain (benches/match.sp, 30 samples at tt, schematic) is recorded here attempt by attempt, because one sample must not exceed 0 dB.

| Attempt | Change | Control difference at code 0 | Code-0 gain |
|---|---|---|---|
| 1 | PTAT mirror 5 and 20 um by 1 um, DAC rail and units 0.5 um long | sigma 2.14 mV | -2.94 to +0.91 dB, sigma 0.90 dB |
| 2 | PTAT mirror 20 and 80 um by 4 um, DAC rail and units 20 um by 2 um, PTAT devices and resistor four times larger | sigma 1.43 mV | -2.16 to +1.52 dB, sigma 0.78 dB |
| 3 | 68 ohm legs, 8 offset units, PTAT mirror 2 um and units 1 um long for wake-up | sigma 1.64 mV | -4.17 to -0.17 dB, sigma 0.86 dB (met) |
| 4 | gain-cell RE 19 ohm and 72 ohm legs for noise, offset retuned to 8 units | sigma 1.72 mV | -3.92 to +0.19 dB, sigma 0.88 dB (missed in one sample) |
| 5a | cascodes and steering devices each split into two instances of half the emitters (Nx = 5), same total area | sigma 2.37 mV | -4.00 to -0.55 dB, sigma 0.99 dB (met) |
| 5b | PTAT core split from one Nx = 2 against two Nx = 8 into 4 x Nx = 1 against 32 x Nx = 1, same density ratio and current | sigma 1.36 mV | -3.86 to -0.30 dB, sigma 0.95 dB (met) |

Attempts 1 to 3 and 5 ran `signoff sim signoff/faiga.toml match --corner tt`, attempt 4 the whole `signoff run` (its control difference from the same command afterwards). With `--samples 300`, attempt 5a alone brought the gain sigma from 0.99 to 0.87 dB and the largest gain from +0.19 to -0.45 dB; it cost 0.27 GHz of top-code bandwidth at slow_hot on the schematic (22.63 to 22.36 GHz, ac bench). The split of attempt 5 also reshuffles the draws of every other device, so the 30-sample sigma moves by chance. The same command with `--samples 300` on attempts 4 and 5b gives a control difference sigma of 1.86 and 1.19 mV, a gain sigma of 0.99 and 0.90 dB, and a largest gain of +0.19 and -0.30 dB (two samples above 0 dB, then none). The cascodes and the steering devices now hold most of the spread.
The wake-up hold added later to the DAC reshuffles the draws once more, and the same 30-sample command then gave -3.77 to -0.23 dB, sigma 0.91 dB, with a control difference sigma of 1.22 mV.

Cause: code 0 sits at a control difference of about +60 mV, which is the PTAT offset current times 68 ohm, so any error in the PTAT current chain scales it directly. The remaining spread also holds the mismatch between each cascode and its steering devices, which the ladder cannot correct. The kit's HBT mismatch model draws every instance's area with a 10% sigma, whatever its emitter count, so only more parallel instances or a lower centre of the code-0 gain can narrow it. A lower centre takes the fast corners below -4 dB, where the bottom code compresses before it reaches 400 mVppd (attempt with 8.6 units at RE 16 ohm: -24.2 dBc at fast_hot).

On the extracted core the whole `signoff run signoff/faiga.toml` of the final revision gives -4.27 to -0.74 dB over the 30 samples (2026-12-21, extracted core), and the row is met.
