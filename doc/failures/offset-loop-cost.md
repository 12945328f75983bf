# Offset loop's cost to bandwidth, noise and headroom

The offset loop reaches every part of the offset at every code by a differential current into midp and midn, through a 1 kohm rppd in the core (injp, injn). It meets its own rows, but it costs more than its budget, and it moved two crossings outside the sign-off corners past a limit.

| Figure | Before the loop | With the loop | Budget or limit | Source |
|---|---|---|---|---|
| bw_top at slow_hot | 21.21 GHz | 20.53 GHz | at most 0.25 GHz less | `make signoff`, 2026-12-21, extracted core |
| noise at slow_hot | 3.912 nV/√Hz | 3.950 nV/√Hz | at most 0.02 more | same run |
| supply power at tt | 239.5 mW | 243.9 mW | at most 5 mW more | same run |
| vce_max at fast_cold | 1.474 V | 1.505 V | 1.6 V | same run |
| bw_top at slow_rbcs_hot | 20.04 GHz | 19.10 GHz | 20 GHz | the run's ac deck with the crossing's corner lines, extracted core |
| vce_max at fast_rwcs_cold, 0.64 Vppd, 10 ohm XRefc | 1.573 V | 1.610 V | 1.6 V | `scripts/run_block.sh benches/stress.sp fast_rwcs_cold`, schematic |

Cause: the injection branch loads midp with about 1 kohm at 20 GHz, since the correction pair's drain and its wire sit behind the resistor, whose impedance falls below the resistor's at a few GHz. That costs about 5% of the gain at the top of the band, and it also lowers the 10 GHz gain by which the output noise is referred to the input. The Q8 units' extra collector junctions on midp cost the rest of the bandwidth (the note on the unit compensation copies). The correction pair's common-mode current, half its 1.3 mA tail on each side, lowers midp and midn by about 32 mV, which raises the output followers' Vce by as much.

Runs of the core bench of the core configuration at slow_hot on the schematic (`signoff sim signoff/faiga_core.toml core --corner slow_hot --schematic`, 2026-12-21), with the Q8 units at three Nx = 3, each one change from the first cut:

| Attempt | bw_top (GHz) | Gain at 1 GHz (dB) | Kept |
|---|---|---|---|
| no loop block | 25.76 | 21.67 | |
| first cut: correction pair w = 80 um, 20 fF top-level wire on injp and injn | 25.31 | 21.53 | no |
| correction pair w = 20 um | 25.12 | 21.58 | yes |
| 5 fF top-level wire | 25.24 | 21.55 | yes |
| 2 kohm injection resistors | 25.84 | 21.46 | no |

The bandwidth figure is taken against the 1 GHz gain, so a smaller drain capacitance, which lowers the loading at 1 GHz, reads as less bandwidth. The 2 kohm resistors hid the branch, but at 1.2 mA on one side at the edge of the range they drop the correction device's drain into triode at slow_hot, which loads midp at every frequency (gain 0.2 dB lower). The resistors therefore stay at 1 kohm.

The followers' Vce at fast_rwcs_cold is met since their collector resistor went from 10 to 20 ohm: 1.548 V at 0.76 Vppd (the note on the followers' Vce). Open: the injection branch's loading is to be lowered before the bandwidth at slow_rbcs_hot can be met; it stands on the pending list as crossing_bw.
