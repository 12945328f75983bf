# Compensation branch moved gain and common mode

Two faults were seen on the gain-cell block bench (tt, schematic). With one shared emitter node for both compensation copies, the output swing moved current between the copies through their self-heating and added 0.35 dB of low-frequency gain at deep attenuation. With the main 1:3 area ratio the copies, which run at a higher density, led the main split and the output common mode dipped by 40 mV.

Fix: one replica pair per output, each on its own 7 mA sink, with a 1:2.25 area ratio (Nx = 4 cascode copy, Nx = 9 parallel copy). The common mode then stays within -12.6 and +21.3 mV over the whole control range.
