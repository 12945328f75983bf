# Bottom-code gain under mismatch

A fixed-seed mismatch run of the code-0 gain (benches/match.sp, 30 samples at tt, schematic) is recorded here attempt by attempt, because one sample must not exceed 0 dB.

| Attempt | Change | Control difference at code 0 | Code-0 gain |
|---|---|---|---|
| 1 | PTAT mirror 5 and 20 um by 1 um, DAC rail and units 0.5 um long | sigma 2.14 mV | -2.94 to +0.91 dB, sigma 0.90 dB |
| 2 | PTAT mirror 20 and 80 um by 4 um, DAC rail and units 20 um by 2 um, PTAT devices and resistor four times larger | sigma 1.43 mV | -2.16 to +1.52 dB, sigma 0.78 dB |

Cause: code 0 sits at a control difference of about +60 mV, which is the PTAT offset current times 68 ohm, so any error in the PTAT current chain scales it directly. The remaining spread also holds the Vbe mismatch between each cascode and its steering devices, which the ladder cannot correct.
