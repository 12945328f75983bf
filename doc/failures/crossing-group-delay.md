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

The zero's capacitance was raised from 235 to 280 fF a side to hold bw_top at slow_hot on the extracted core, and at slow_rbcs_hot (bcs passives, where the zero sits highest) bw_top clears 20 GHz by 0.04 GHz on the extracted core. Part of the variation is the low-frequency thermal step: the group delay at 0.3 GHz lies 2.3 ps below its 1 GHz value (see the note on self-heating in AC and transient).

## Attempts

Each attempt changed a scratch copy of the core's schematic netlist and ran the macro's ac bench through `scripts/run_block.sh benches/ac.sp CORNER measure.ac` on 2026-12-21. Attempt 4 changed a copy of the layout script and ran on its extracted core, through `signoff sim signoff/faiga.toml ac --corner slow_hot,fast_cold` and copies of those two decks with only the resistor and capacitor libraries changed. The schematic reads gd_bottom 0.13 ps lower at fast_rwcs_cold and bw_top 4.8 GHz higher at slow_rbcs_hot than the extracted core (6.08 ps and 20.04 GHz), so a fix must keep the schematic's bw_top above about 24.8 GHz there.

| Attempt | gd_bottom at fast_rwcs_cold (ps) | bw_top at slow_rbcs_hot (GHz) | Outcome |
|---|---|---|---|
| none, the core as signed off | 5.95 | 24.85 | |
| 1: output pair six devices a side, for a smaller thermal step | 6.02 | not run; 21.22 at slow_hot | the step at code 0 falls by 0.11 dB, but the high-frequency rise grows; not kept |
| 2: 30 ohm between each load and its cascodes | 5.61 | 23.58 | 1.3 GHz lost; not kept |
| 3: emitter capacitor 250 fF a side instead of 280 (cap_cmim 9.13 um square) | 5.45 | 24.00 | 0.9 GHz lost; not kept |
| 4: less wiring capacitance in the drawn core (see the note on self-heating in AC and transient), extracted layout | 6.02 | 20.24 | 0.20 GHz won back, too little for attempt 3; the steering straps add 0.6 to 1.0 ohm that no simulation sees; not kept |
| 4 with attempt 3's 250 fF emitter capacitor, extracted layout | 5.48 | 19.59 | bw_top misses by 0.41 GHz (20.45 GHz at slow_hot); not kept |

Each change that lowers the variation at fast_rwcs_cold costs bandwidth at the slow corners that the extracted core does not have. With attempt 4's layout the 250 fF capacitor costs 0.65 GHz at slow_rbcs_hot, so about 0.4 GHz more would be needed, which only midp and midn could give (about 4 fF less on each), and their wiring is held short to keep about 0.5 ohm in series with the loads. The case stays on the pending list as crossing_gd_bottom, unmet after four recorded attempts, best figure 6.08 ps on the extracted core as signed off.
