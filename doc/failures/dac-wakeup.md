# Control difference woke up slowly

After the PTAT mirror was lengthened to 4 um and the DAC units to 2 um for matching, the wakeup bench (benches/wakeup.sp, tt, schematic) showed the gain holding about 11 dB low at code 31 for 60 ns after release and reaching its final value only after about 130 ns. The measurement refused the run, because the amplitude had not settled within the window.

Cause: the 25 uA PTAT branch and the 100 uA DAC rail had to charge about 1 pF and 4 pF of gate area from zero, because every sink gate is grounded in power-down.

Fix: the PTAT mirror went to 2 um and the DAC rail and units to 1 um. The longest settling time, at code 0, became 37 ns. The bottom-code mismatch note records what this cost in matching.
