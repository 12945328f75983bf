# Crossings

The sign-off corners move MOS, HBTs and passives together and tie the supply to the process (slow at 2.97 V, fast at 3.63 V). The specification's ranges also allow the combinations below, which are run outside CI by `make crossings`. It runs each block bench in `benches/blocks/` and the macro's ac and thd benches once at each crossing through `scripts/run_block.sh`, and leaves each run's deck, log and `figures.txt` in `build/blocks/BENCH/CROSSING/`. The ac and thd figures are read by the same measurement code as in sign-off.

The results table comes from the schematic (ngspice 45, IHP SG13G2 kit, the core as its hand-written netlist without wire loads), from one `make crossings` run on 2026-12-21 with the steering collector resistors at 68 ohm. In that run the gain-cell and output-stage benches found no operating point at fast_rwcs_hot; their rows at that crossing come from a rerun of the two benches, each started from the mirror's level (`.nodeset` on vbn), after which they converged. The input buffer's rows come from a rerun of its bench at the largest input, 0.76 Vppd at the pins, on 2026-12-22. The extracted-core figures under Findings come from copies of the sign-off ac and thd decks of the `signoff run signoff/faiga.toml` of 2026-12-21 before the offset loop (extracted core), with only the corner lines changed; its noise row comes from a copy of the noise deck with the loop, on 2026-12-22.

| Crossing | MOS | HBT | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|---|
| slow_cold_vmax | ss | wcs | wcs | 3.63 V | -20 C |
| fast_hot_vmin | ff | bcs | bcs | 2.97 V | 85 C |
| slow_rbcs_cold | ss | wcs | bcs | 2.97 V | -20 C |
| slow_rbcs_hot | ss | wcs | bcs | 2.97 V | 85 C |
| fast_rwcs_cold | ff | bcs | wcs | 3.63 V | -20 C |
| fast_rwcs_hot | ff | bcs | wcs | 3.63 V | 85 C |

The passives-against-transistors crossings keep the supply of their transistor corner and are run at both ends of the temperature range.

## What each block must deliver

| Block | Requirement |
|---|---|
| input buffer | followers forward-active, Vce at most 1.6 V at 0.76 Vppd input, gain near 0 dB, bandwidth far above 20 GHz |
| core, gain cell | tail sink in saturation (Vds above the 0.7 V that the card needs at slow_cold), every HBT at most 1.6 V, output common mode within ±30 mV over the control range, bandwidth far above 20 GHz |
| core, output stage | 12 mA tail, pair forward-active, Vce at most 1.6 V with the pair fully switched, Sdd22 below 1 |
| bias mirror and DAC | control difference at code 0 and 31 that gives the gain rows, vcas near 0.40 V below vcc, PTAT device forward-active, unit sinks in saturation, tail rail released after wake-up (hold near 0 V) |
| macro | the rows gain_top, gain_bottom, bw_*, gd_* and thd_* of the specification |

The gain-cell and output-stage benches drive the core from ideal rails (vcas at vcc - 0.40 V through 100 ohm, vbn from a diode-connected NMOS), so whether the DAC's control difference gives the gain rows is judged from the macro's ac and thd benches at the same crossing. The output-stage bench reads the fully switched case with 1.4 Vppd at the core's input, nearly twice the 0.76 Vppd that the input buffer passes at the largest input (the datasheet's operating conditions).

## Results

| Crossing | Block | Bench | Figure | Status |
|---|---|---|---|---|
| slow_cold_vmax | input buffer | input_buffer | Vce max 1.35 V, gain -0.03 dB, bandwidth 192 GHz | met |
| slow_cold_vmax | core, gain cell | gain_cell | tail Vds 1.41 V, Vce max 1.37 V, common-mode shift -27.5 to +25.5 mV, least bandwidth 67 GHz | met |
| slow_cold_vmax | core, output stage | output_stage | tail 12.1 mA, Vce max 1.20 V at 0.4 Vppd out and 1.63 V fully switched, pair Vbc 0.04 V, gain 17.5 dB, bandwidth 36.8 GHz, Sdd22 0.933 | met at 0.4 Vppd; above 1.6 V only under 1.4 Vppd overdrive, see findings |
| slow_cold_vmax | bias mirror and DAC | bias_dac | control difference 59.9 mV at code 0 and -158.2 mV at code 31, vcas 405 mV below vcc, PTAT device Vce 0.61 V and Vbc 0.12 V, least unit Vds 2.04 V, hold released | met |
| slow_cold_vmax | macro | ac | gain 24.36 dB at code 31 and -0.64 dB at code 0, least bandwidth 35.0 GHz, group-delay variation at most 5.39 ps, overlap 0.100 ps | met, 0.64 dB from the gain_bottom limit |
| slow_cold_vmax | macro | thd | -49.1, -49.2 and -51.1 dBc at codes 31, 16 and 0 | met |
| fast_hot_vmin | input buffer | input_buffer | Vce max 1.22 V, gain -0.03 dB, bandwidth 148 GHz | met |
| fast_hot_vmin | core, gain cell | gain_cell | tail Vds 0.88 V, Vce max 1.25 V, common-mode shift -2.1 to +19.4 mV, least bandwidth 74 GHz | met |
| fast_hot_vmin | core, output stage | output_stage | tail 12.4 mA, Vce max 1.07 V at 0.4 Vppd out and 1.40 V fully switched, pair Vbc 0.10 V, gain 15.1 dB, bandwidth 42.9 GHz, Sdd22 0.919 | met |
| fast_hot_vmin | bias mirror and DAC | bias_dac | control difference 71.6 mV at code 0 and -195.9 mV at code 31, vcas 430 mV below vcc, PTAT device Vce 0.48 V and Vbc 0.10 V, least unit Vds 1.44 V, hold released | met |
| fast_hot_vmin | macro | ac | gain 21.42 dB at code 31 and -4.32 dB at code 0, least bandwidth 38.3 GHz, group-delay variation at most 2.21 ps, overlap 0.102 ps | met |
| fast_hot_vmin | macro | thd | -43.6, -43.7 and -32.1 dBc at codes 31, 16 and 0 | met |
| slow_rbcs_cold | input buffer | input_buffer | Vce max 1.33 V, gain -0.03 dB, bandwidth 179 GHz | met |
| slow_rbcs_cold | core, gain cell | gain_cell | tail Vds 0.78 V, Vce max 1.36 V, common-mode shift -21.9 to +16.7 mV, least bandwidth 56 GHz | met |
| slow_rbcs_cold | core, output stage | output_stage | tail 11.3 mA, Vce max 1.19 V at 0.4 Vppd out and 1.48 V fully switched, pair Vbc 0.13 V, gain 16.0 dB, bandwidth 36.6 GHz, Sdd22 0.914 | met |
| slow_rbcs_cold | bias mirror and DAC | bias_dac | control difference 55.4 mV at code 0 and -148.7 mV at code 31, vcas 350 mV below vcc, PTAT device Vce 0.59 V and Vbc 0.14 V, least unit Vds 1.43 V, hold released | met |
| slow_rbcs_cold | macro | ac | gain 21.99 dB at code 31 and -2.67 dB at code 0, least bandwidth 31.3 GHz, group-delay variation at most 2.80 ps, overlap 0.127 ps | met |
| slow_rbcs_cold | macro | thd | -42.8, -42.9 and -33.5 dBc at codes 31, 16 and 0 | met |
| slow_rbcs_hot | input buffer | input_buffer | Vce max 1.24 V, gain -0.03 dB, bandwidth 137 GHz | met |
| slow_rbcs_hot | core, gain cell | gain_cell | tail Vds 0.86 V, Vce max 1.30 V, common-mode shift -9.8 to +23.2 mV, least bandwidth 46 GHz | met |
| slow_rbcs_hot | core, output stage | output_stage | tail 12.2 mA, Vce max 1.09 V at 0.4 Vppd out and 1.39 V fully switched, pair Vbc 0.11 V, gain 14.4 dB, bandwidth 30.1 GHz, Sdd22 0.912 | met |
| slow_rbcs_hot | bias mirror and DAC | bias_dac | control difference 70.5 mV at code 0 and -191.5 mV at code 31, vcas 418 mV below vcc, PTAT device Vce 0.40 V and Vbc 0.20 V, least unit Vds 1.28 V, hold released | met |
| slow_rbcs_hot | macro | ac | gain 19.98 dB at code 31 and -3.32 dB at code 0, least bandwidth 24.9 GHz, group-delay variation at most 1.71 ps, overlap 0.087 ps | met; extracted core 0.04 GHz above the limit, see findings |
| slow_rbcs_hot | macro | thd | -42.7, -42.8 and -33.3 dBc at codes 31, 16 and 0 | met |
| fast_rwcs_cold | input buffer | input_buffer | Vce max 1.34 V, gain -0.03 dB, bandwidth 220 GHz | met |
| fast_rwcs_cold | core, gain cell | gain_cell | tail Vds 1.42 V, Vce max 1.32 V, common-mode shift -9.1 to +21.3 mV, least bandwidth 101 GHz | met |
| fast_rwcs_cold | core, output stage | output_stage | tail 12.4 mA, Vce max 1.18 V at 0.4 Vppd out and 1.63 V fully switched, pair Vbc 0.03 V, gain 18.2 dB, bandwidth 51.4 GHz, Sdd22 0.940 | met at 0.4 Vppd; above 1.6 V only under 1.4 Vppd overdrive, see findings |
| fast_rwcs_cold | bias mirror and DAC | bias_dac | control difference 60.9 mV at code 0 and -162.1 mV at code 31, vcas 420 mV below vcc, PTAT device Vce 0.71 V and Vbc 0.01 V, least unit Vds 2.20 V, hold released | met |
| fast_rwcs_cold | macro | ac | gain 25.85 dB at code 31 and -2.44 dB at code 0, least bandwidth 54.1 GHz, group-delay variation at most 5.95 ps, overlap 0.120 ps | met on the schematic; extracted core misses gd_bottom, see findings |
| fast_rwcs_cold | macro | thd | -50.0, -50.1 and -63.4 dBc at codes 31, 16 and 0 | met |
| fast_rwcs_hot | input buffer | input_buffer | Vce max 1.24 V, gain -0.03 dB, bandwidth 160 GHz | met |
| fast_rwcs_hot | core, gain cell | gain_cell | tail Vds 1.51 V, Vce max 1.25 V, common-mode shift -2.0 to +28.1 mV, least bandwidth 89 GHz | met |
| fast_rwcs_hot | core, output stage | output_stage | tail 13.1 mA, Vce max 1.12 V at 0.4 Vppd out and 1.56 V fully switched, pair Vbc 0.01 V, gain 16.6 dB, bandwidth 41.9 GHz, Sdd22 0.937 | met |
| fast_rwcs_hot | bias mirror and DAC | bias_dac | control difference 76.9 mV at code 0 and -208.6 mV at code 31, vcas 488 mV below vcc, PTAT device Vce 0.50 V and Vbc 0.07 V, least unit Vds 2.06 V, hold released | met |
| fast_rwcs_hot | macro | ac | gain 23.87 dB at code 31 and -2.57 dB at code 0, least bandwidth 42.5 GHz, group-delay variation at most 5.00 ps, overlap 0.081 ps | met |
| fast_rwcs_hot | macro | thd | -49.4, -49.4 and -43.2 dBc at codes 31, 16 and 0 | met |

The control difference printed by the bias_dac bench is that of the DAC alone. In the macro the steering devices' base current lowers it by about 3 mV at code 0. The overlap figure is the project row gd_overlap (at most 0.1 ps), measured then over 2 to 3 GHz.

## Findings

| Crossing | Row | Extracted core | Limit | Status |
|---|---|---|---|---|
| fast_rwcs_cold | gd_top, gd_mid, gd_bottom | 5.04, 5.73, 6.08 ps | at most 6 ps | gd_bottom missed, listed as pending |
| slow_rbcs_hot | bw_top, bw_mid, bw_bottom | 20.04, 20.57, 22.51 GHz | at least 20 GHz | met, 0.04 GHz margin |
| slow_cold_vmax | gain_bottom | -0.62 dB | at most 0 dB | met |
| slow_cold_vmax | gd_bottom, bw_top | 5.05 ps, 28.57 GHz | at most 6 ps, at least 20 GHz | met |
| fast_hot_vmin | thd_bottom | -30.33 dBc | at most -30 dBc | met, 0.33 dB margin |
| slow_rbcs_cold | thd_bottom | -31.66 dBc | at most -30 dBc | met |
| slow_rbcs_hot | thd_bottom | -31.95 dBc | at most -30 dBc | met |
| slow_rbcs_hot | noise | 4.30 nV/√Hz, with the offset loop | at most 4 nV/√Hz | missed, listed as pending (crossing_noise) |

The group-delay variation at the bottom code misses by 0.08 ps at fast_rwcs_cold on the extracted core (5.95 ps on the schematic). That crossing differs from the fast_cold sign-off corner (3.31 ps, extracted) only in the passives, which sit at their wcs end; the cause and four recorded attempts are in the failure note on the crossing group delay. The bandwidth at slow_rbcs_hot, where the passives sit at the bcs end, clears the limit by 0.04 GHz, and each attempt that lowered the variation (a 250 fF emitter capacitor gave 5.45 ps on the schematic) cost between 0.9 and 1.3 GHz there, so the case stays listed.

The bottom-code THD, which failed at fast_rwcs_hot with 75 ohm steering collector resistors, is met at every crossing with 68 ohm; the extracted core's worst is -30.33 dBc at fast_hot_vmin.

The output-stage bench's fully switched case puts 1.63 V on the output followers at slow_cold_vmax and fast_rwcs_cold, under the 1.4 Vppd overdrive above. The macro's stress bench at the largest input, 0.76 Vppd, with the followers' 20 ohm collector resistor, gives 1.511 V at slow_cold_vmax (the row vce_supply_ends, slow_cold at 3.63 V) and 1.548 V at fast_rwcs_cold (a copy of that run's deck with the crossing's corner lines), both on the output followers and on the extracted core, so vce_max holds there for every input that the macro takes. The other crossings were not run with the stress bench: their supply or passives lower the followers' Vce.

The gain cell's output common mode reaches -27.5 mV at slow_cold_vmax and +28.1 mV at fast_rwcs_hot, inside ±30 mV with little room. Every other block figure has clear margin, and the DAC's hold let go of the tail rail at every crossing.

## With the offset loop

The offset loop and the unit compensation copies were checked at the three crossings that were closest to a limit. The figures with the loop come from copies of the ac, noise and stress decks of `signoff sim` runs on 2026-12-22 (extracted core with the followers' 20 ohm collector resistor, offset loop and the other blocks on the schematic, splice at 6 GHz, step response with the loop on, stress at 0.76 Vppd) with only the corner lines changed; those before the loop come from the runs of 2026-12-21 above (stress at 0.64 Vppd on the schematic, 10 ohm). The other crossings were not rerun.

| Crossing | Row | Before the loop | With the loop | Limit | Status |
|---|---|---|---|---|---|
| fast_rwcs_cold | gd_top, gd_mid, gd_bottom | 5.04, 5.73, 6.08 ps | 4.02, 4.59, 6.53 ps | at most 6 ps | gd_bottom missed, pending (crossing_gd_bottom) |
| slow_rbcs_hot | bw_top, bw_mid, bw_bottom | 20.04, 20.57, 22.51 GHz | 19.09, 19.69, 22.93 GHz | at least 20 GHz | bw_top and bw_mid missed, pending (crossing_bw) |
| slow_rbcs_hot | noise | not run | 4.30 nV/√Hz | at most 4 nV/√Hz | missed, pending (crossing_noise) |
| fast_rwcs_cold | vce_max | 1.573 V | 1.548 V | at most 1.6 V | met, on the output followers |
| slow_cold_vmax | vce_max | 1.542 V | 1.511 V | at most 1.6 V | met |

The overlap at fast_rwcs_cold is 0.020 ps and at slow_rbcs_hot 0.010 ps. The loop's common-mode current lowers the gain cell's outputs by about 32 mV, which adds as much to the output followers' Vce, and the followers' collector resistor of 20 ohm takes it back (the note on the followers' Vce). The loop's injection branch loads the gain cell's outputs at high frequency (the note on the offset loop's cost). The input-referred noise at code 31 misses at slow_rbcs_hot, where the bcs rppd loads lower the gain ahead of the later stages' noise.
