# Crossings

The sign-off corners move MOS, HBTs and passives together and tie the supply to the process (slow at 2.97 V, fast at 3.63 V). The specification's ranges also allow the combinations below, which are run outside CI by `make crossings`. It runs each block bench in `benches/blocks/` and the macro's ac and thd benches once at each crossing through `scripts/run_block.sh`, and leaves each run's deck, log and `figures.txt` in `build/blocks/BENCH/CROSSING/`. The ac and thd figures are read by the same measurement code as in sign-off.

Every figure on this page comes from the schematic (ngspice 45, IHP SG13G2 kit, estimated wire loads), from one `make crossings` run on 2026-12-20 at the revision that added this page. The gain cell and output stage are to be merged into one core, so their block benches will change, and the crossings are to be run again then.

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
| input buffer | followers forward-active, Vce at most 1.6 V at 0.64 Vppd input, gain near 0 dB, bandwidth far above 20 GHz |
| gain cell | tail sink in saturation (Vds above the 0.7 V that the card needs at slow_cold), every HBT at most 1.6 V, output common mode within ±30 mV over the control range, bandwidth far above 20 GHz |
| output stage | 12 mA tail, pair forward-active, Vce at most 1.6 V with the pair fully switched, Sdd22 below 1 |
| bias mirror and DAC | control difference at code 0 and 31 that gives the gain rows, vcas near 0.40 V below vcc, PTAT device forward-active, unit sinks in saturation, tail rail released after wake-up (hold near 0 V) |
| macro | the rows gain_top, gain_bottom, bw_*, gd_* and thd_* of the specification |

The block benches drive each block from ideal rails (the gain cell sees vcas at vcc - 0.40 V through 100 ohm), so whether the DAC's control difference gives the gain rows is judged from the macro's ac and thd benches at the same crossing.

## Results

| Crossing | Block | Bench | Figure | Status |
|---|---|---|---|---|
| slow_cold_vmax | input buffer | input_buffer | Vce max 1.32 V, gain -0.03 dB, bandwidth 192 GHz | met |
| slow_cold_vmax | gain cell | gain_cell | tail Vds 1.41 V, Vce max 1.36 V, common-mode shift -28.1 to +25.4 mV, least bandwidth 84 GHz | met |
| slow_cold_vmax | output stage | output_stage | tail 12.0 mA, Vce max 1.48 V (pair switched), pair Vbc 0.07 V, gain 17.5 dB, bandwidth 36.2 GHz, Sdd22 0.937 | met |
| slow_cold_vmax | bias mirror and DAC | bias_dac | control difference 59.9 mV at code 0 and -158.2 mV at code 31, vcas 405 mV below vcc, PTAT device Vce 0.61 V and Vbc 0.12 V, least unit Vds 2.04 V, hold released | met |
| slow_cold_vmax | macro | ac | gain 24.34 dB at code 31 and -0.64 dB at code 0, least bandwidth 30.0 GHz, group-delay variation at most 4.03 ps | met, 0.64 dB from the gain_bottom limit |
| slow_cold_vmax | macro | thd | -48.8, -48.9 and -60.5 dBc at codes 31, 16 and 0 | met |
| fast_hot_vmin | input buffer | input_buffer | Vce max 1.19 V, gain -0.03 dB, bandwidth 148 GHz | met |
| fast_hot_vmin | gain cell | gain_cell | tail Vds 0.88 V, Vce max 1.25 V, common-mode shift -2.4 to +19.3 mV, least bandwidth 101 GHz | met |
| fast_hot_vmin | output stage | output_stage | tail 12.3 mA, Vce max 1.39 V (pair switched), pair Vbc 0.07 V, gain 15.0 dB, bandwidth 42.5 GHz, Sdd22 0.921 | met |
| fast_hot_vmin | bias mirror and DAC | bias_dac | control difference 71.6 mV at code 0 and -195.9 mV at code 31, vcas 430 mV below vcc, PTAT device Vce 0.48 V and Vbc 0.10 V, least unit Vds 1.44 V, hold released | met |
| fast_hot_vmin | macro | ac | gain 21.39 dB at code 31 and -4.34 dB at code 0, least bandwidth 33.3 GHz, group-delay variation at most 4.44 ps | met |
| fast_hot_vmin | macro | thd | -43.6, -43.6 and -39.7 dBc at codes 31, 16 and 0 | met |
| slow_rbcs_cold | input buffer | input_buffer | Vce max 1.30 V, gain -0.03 dB, bandwidth 179 GHz | met |
| slow_rbcs_cold | gain cell | gain_cell | tail Vds 0.78 V, Vce max 1.36 V, common-mode shift -22.5 to +16.7 mV, least bandwidth 73 GHz | met |
| slow_rbcs_cold | output stage | output_stage | tail 11.1 mA, Vce max 1.50 V (pair switched), pair Vbc 0.07 V, gain 15.9 dB, bandwidth 36.5 GHz, Sdd22 0.917 | met |
| slow_rbcs_cold | bias mirror and DAC | bias_dac | control difference 55.4 mV at code 0 and -148.7 mV at code 31, vcas 350 mV below vcc, PTAT device Vce 0.59 V and Vbc 0.14 V, least unit Vds 1.43 V, hold released | met |
| slow_rbcs_cold | macro | ac | gain 21.90 dB at code 31 and -2.76 dB at code 0, least bandwidth 27.9 GHz, group-delay variation at most 5.20 ps | met |
| slow_rbcs_cold | macro | thd | -42.5, -42.6 and -34.2 dBc at codes 31, 16 and 0 | met |
| slow_rbcs_hot | input buffer | input_buffer | Vce max 1.21 V, gain -0.03 dB, bandwidth 137 GHz | met |
| slow_rbcs_hot | gain cell | gain_cell | tail Vds 0.86 V, Vce max 1.29 V, common-mode shift -10.1 to +23.2 mV, least bandwidth 66 GHz | met |
| slow_rbcs_hot | output stage | output_stage | tail 12.1 mA, Vce max 1.41 V (pair switched), pair Vbc 0.07 V, gain 14.4 dB, bandwidth 29.9 GHz, Sdd22 0.915 | met |
| slow_rbcs_hot | bias mirror and DAC | bias_dac | control difference 70.5 mV at code 0 and -191.5 mV at code 31, vcas 418 mV below vcc, PTAT device Vce 0.40 V and Vbc 0.20 V, least unit Vds 1.28 V, hold released | met |
| slow_rbcs_hot | macro | ac | gain 19.95 dB at code 31 and -3.34 dB at code 0, least bandwidth 22.4 GHz, group-delay variation at most 4.67 ps | met |
| slow_rbcs_hot | macro | thd | -42.6, -42.7 and -35.4 dBc at codes 31, 16 and 0 | met |
| fast_rwcs_cold | input buffer | input_buffer | Vce max 1.30 V, gain -0.03 dB, bandwidth 220 GHz | met |
| fast_rwcs_cold | gain cell | gain_cell | tail Vds 1.42 V, Vce max 1.32 V, common-mode shift -9.4 to +21.1 mV, least bandwidth 116 GHz | met |
| fast_rwcs_cold | output stage | output_stage | tail 12.3 mA, Vce max 1.46 V (pair switched), pair Vbc 0.07 V, gain 18.2 dB, bandwidth 50.5 GHz, Sdd22 0.945 | met |
| fast_rwcs_cold | bias mirror and DAC | bias_dac | control difference 60.9 mV at code 0 and -162.1 mV at code 31, vcas 420 mV below vcc, PTAT device Vce 0.71 V and Vbc 0.01 V, least unit Vds 2.20 V, hold released | met |
| fast_rwcs_cold | macro | ac | gain 25.82 dB at code 31 and -2.43 dB at code 0, least bandwidth 45.5 GHz, group-delay variation at most 4.04 ps | met |
| fast_rwcs_cold | macro | thd | -49.8, -49.8 and -40.0 dBc at codes 31, 16 and 0 | met |
| fast_rwcs_hot | input buffer | input_buffer | Vce max 1.20 V, gain -0.03 dB, bandwidth 160 GHz | met |
| fast_rwcs_hot | gain cell | gain_cell | tail Vds 1.51 V, Vce max 1.25 V, common-mode shift -2.3 to +27.9 mV, least bandwidth 115 GHz | met |
| fast_rwcs_hot | output stage | output_stage | tail 13.1 mA, Vce max 1.37 V (pair switched), pair Vbc 0.07 V, gain 16.6 dB, bandwidth 41.0 GHz, Sdd22 0.941 | met |
| fast_rwcs_hot | bias mirror and DAC | bias_dac | control difference 76.9 mV at code 0 and -208.6 mV at code 31, vcas 488 mV below vcc, PTAT device Vce 0.50 V and Vbc 0.07 V, least unit Vds 2.06 V, hold released | met |
| fast_rwcs_hot | macro | ac | gain 23.90 dB at code 31 and -2.50 dB at code 0, least bandwidth 35.7 GHz, group-delay variation at most 3.76 ps | met |
| fast_rwcs_hot | macro | thd | -49.3 dBc at codes 31 and 16 (read from the same waveforms), code 0 not levelled (424.8 mVppd against the 400 mVppd ±5% window) | missed, thd_bottom fails here |

The control difference printed by the bias_dac bench is that of the DAC alone. In the macro the steering devices' base current lowers it by about 3 mV at code 0.

## Findings

The bottom-code THD fails at fast_rwcs_hot. The thd bench levels the output on its peak-to-peak swing, and at code 0 its fundamental ended at 424.8 mVppd with -22.9 dBc, so the measurement refused the run and `make crossings` stops there. A copy of the thd deck for code 0 that levels on the fundamental gave -24.6 dBc at 404 mVppd, against the -30 dBc limit (the same copy gives -36.4 dBc at fast_hot). The stage probes of that run put the distortion in the gain cell's split between cascode and steering devices (-23.9 dBc at the gain-cell output, -73.7 dBc at the input buffer). The gain cell relies on the steering devices' soft saturation in their 75 ohm collector resistors to offset the pair's compression at the bottom codes, and at wcs resistors and 85 C that balance is lost. The same copy gave -38.8 dBc with Ra raised from 50 to 63 ohm, which lowers vcas and vctrl by 88 mV, and -40.3 dBc with 7 offset units in place of 8, so the balance depends on the control levels as well as on the collector resistors. Neither change has been run at the other corners. The failure is not mended yet. The fix belongs with the core's collector resistors, and any move of the control levels is to be made together with them.

The bottom-code gain at slow_cold_vmax is -0.64 dB, the closest of any corner or crossing to the 0 dB limit (-1.55 dB at slow_cold in the sign-off run). The mismatch row runs at tt only, where the 30 samples reach -0.23 dB.

The gain cell's output common mode reaches -28.1 mV at slow_cold_vmax and +27.9 mV at fast_rwcs_hot, inside ±30 mV with little room. Every other block figure has clear margin, and the DAC's hold let go of the tail rail at every crossing.
