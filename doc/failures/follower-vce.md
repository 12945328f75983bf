# Output followers' Vce at 3.63 V with the largest input

At ss MOS and wcs HBTs and passives, 3.63 V and -20 C, code 31, the stress bench with 0.71 Vppd at the pins put 1.603 V on xcore.XQefp against the 1.6 V invariant (`signoff sim signoff/faiga.toml stress --corner slow_cold --at vdd=3.63` with the deck's amplitude raised, extracted core, 10 ohm XRefc). The sign-off corners pair the slow transistors with 2.97 V only, so no row ran this case, and the stress bench applied 0.64 Vppd, the level of the plan's -4 dB floor on the code-0 gain. The thd bench applies 0.754 Vppd at code 0 at ff and bcs, 2.97 V, 85 C (code-0 gain about -4.4 dB), and the source sets the input level whatever the code.

Cause: at full switching the gain cell's tail current through the wcs load resistors pulls the followers' bases down, while their shared collector sits near vcc behind XRefc. The offset loop's common-mode correction current lowers midp and midn by about 32 mV more (the note on the offset loop's cost).

Fix: the stress bench applies 0.76 Vppd, the largest input given in the datasheet's operating conditions, and the row vce_supply_ends runs it at both ends of the supply at each corner. XRefc is 20 ohm (rppd w = 18 um, l = 1.12 um) instead of 10 ohm, which takes about 0.19 V instead of 0.09 V off the followers' Vce at their 9.4 mA. Their base-collector junction is then forward biased by at most 0.15 V (fast_rwcs_cold copy below, 0.76 Vppd), far from saturation. Input noise at slow_hot stays at 3.950 nV/√Hz (`signoff sim signoff/faiga.toml noise --corner slow_hot`). In the drawn core the narrower resistor is joined to both collectors by a Metal1 strap, and the supply via stack sits on its upper head; DRC and LVS pass (`signoff run signoff/faiga_core.toml --only drc,lvs`).

## Attempts

All runs on the extracted core. The 15 and 20 ohm runs were made on 2026-12-22 with `signoff sim` at slow_cold with 3.63 V and at slow_hot; the 10 ohm bandwidth comes from the CI run of 8aa664b. The stress figures at fast_rwcs_cold and the ac figures at the two crossings come from copies of the `signoff sim` run folders with only the corner lines changed, the ac deck already taking its step response with the offset loop on.

| XRefc | slow_cold at 3.63 V, 0.76 Vppd | fast_rwcs_cold, 0.76 Vppd | bw_top at slow_hot | bw_top, bw_mid at slow_rbcs_hot | gd_bottom at fast_rwcs_cold | Outcome |
|---|---|---|---|---|---|---|
| 10 ohm, as signed off | 1.603 V at 0.71 Vppd | not run | 20.53 GHz | not run with the loop on in the step | not run | fails the invariant |
| 15 ohm (w = 24 um, l = 1.12 um) | 1.566 V | 1.607 V | 20.52 GHz | 19.09, 19.70 GHz | 6.53 ps | meets the sign-off corners, misses at fast_rwcs_cold; not kept |
| 20 ohm (w = 18 um, l = 1.12 um) | 1.511 V | 1.548 V | 20.51 GHz | 19.09, 19.69 GHz | 6.53 ps | kept |

A 20 ohm resistor 1.57 um long at the old width moved its head by 0.45 um and broke the Metal1 spacing to the strap above it, so the width was cut instead. With the old ac deck (loop open in the step, its delay from two AC runs) 15 ohm left bw_top at slow_rbcs_hot at 19.09 GHz (19.10 with 10 ohm) and gd_bottom at fast_rwcs_cold at 6.39 ps (6.39 with 10 ohm). The listed misses crossing_bw and crossing_gd_bottom move by less than a tenth of their miss.
