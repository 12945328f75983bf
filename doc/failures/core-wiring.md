# Core wiring: resistance against capacitance

The core is extracted for capacitance only, so the resistance of its wiring never shows in a simulation, while every square of metal added against it does. The wiring went through four versions. Each figure below comes from `signoff run signoff/faiga_core.toml` on the extracted core (the wiring bench for the capacitance, the core bench for the bandwidth at slow_hot); the resistances are computed from the script's geometry as in the layout notes.

| Version | Wiring of the signal paths | midp (fF) | core_bw_top at slow_hot (GHz) |
|---|---|---|---|
| first cut | 0.5 um risers and lines; many joints through one via cut (9 ohm each), so that tens of ohms lay between the loads and the follower tap | 23.4 | 20.94 |
| attempt 1 | every riser, tab and track wide, a Metal4 emitter plane over the steering rows | 49.5 | 18.63 (missed) |
| attempt 2 | emitter plane on Metal5, slotted over the collector columns; narrower tracks; shorter tabs and row pitch | 29.1 | 20.11 |
| attempt 3 | loads flipped so that both halves of a load meet on a Metal2 strap under the follower's base resistor; wiring in series with a current source left narrow | 29.7 | 21.36 (CE 280 fF) |
| as signed off | attempt 3 with the steering collector resistors at 68 ohm (longer, same width) | 30.67 | 21.21 |

Cause: a joint through a single via cut or a long narrow line in the load path adds to the 25 ohm of a side's load and to the 10 ohm base resistor of the follower. Widening everything added capacitance on midp, the gain cell's output, where each femtofarad costs about 0.11 GHz at slow_hot, and the coupling of wide collector columns to an emitter plane added more.

Fix: resistance is kept low only where it matters, that is between the load resistors and the follower tap (about 0.5 ohm), in the emitter paths of both pairs, on the steering collector resistors and on the pair bases; the collector columns of the cascodes and steering devices, which sit in series with a current source, stay 0.6 um wide. Every landing on a track holds at least six via cuts. The remaining bandwidth was recovered in the circuit: the gain cell's emitter capacitance CE went from 235 fF to 280 fF a side (zero near 30 GHz), which on the schematic core raised the core bandwidth at slow_hot from 24.4 to 26.2 GHz; on the macro the group-delay variation stays below 4.4 ps and the peaking below 0.4 dB at fast_cold.
