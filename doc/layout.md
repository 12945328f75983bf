# Core layout

The gain cell and the output stage are drawn together as one cell, faiga_core, by `layout/faiga_core.py` from the kit's PCells (library SG13_dev). `make layout` writes `build/gds/faiga_core.gds`, which is not committed. The cell is 222 um wide and 202.5 um tall. Its devices, sizes and ports are those of `circuits/faiga_core.spice`, and every PCell instance carries the name of the schematic device it draws.

![core](plots/core_layout.png)

## Floorplan

The signal runs from the bottom to the top, and the cell is mirror-symmetric about the vertical axis: the positive half of each differential net lies on the left, the negative half on the right. Every HBT is placed in the same orientation.

| Rows, bottom to top | Content |
|---|---|
| tail | XMt in two halves, their tap strip and the gnd bus on TopMetal1 |
| pair | XQ1a XQ2a XQ2b XQ1b as one ABBA row; under each device its own RE segment (7 um wide) and CE segment (9.65 um MIM) to the tail strap |
| steering | per side two rows of three steering devices beside one cascode, each row on a shared emitter strip; the emitters meet on a slotted Metal5 plane fed by the pair collector, and each collector rises on its own Metal3 column |
| channel | Metal4 tracks for vcas, stp, stn, vctrl, midp and midn |
| replicas and loads | on each side the three Q8 units in one row from the load row outward, the four Q7 units centred under it and the injection resistor at its outer end; the load and steering-collector resistors in one row between two dummies (RSp1 RSn1 RLp1 RLn1 RLn2 RLp2 RSn2 RSp2); their vcc heads face down onto a Metal2 strap, their signal heads face up onto two Metal2 straps, one a side |
| followers | XQefp and XQefn with XRbs under each and XRefc above on a Metal1 strap that joins both collectors; the follower sinks stand at the outer edges, and the replica sinks below them beside the steering rows |
| output pair | two rows, ABBA over BAAB (XQp1 XQn1 XQn2 XQp2, then XQn3 XQp3 XQp4 XQn4); each neighbouring p and n device share one RE3 segment (24 um), one Ce quarter (17.32 um MIM) over them and a quarter of each tail sink under them |
| cascodes | XQcasp and XQcasn with the back-terminations XRbtp and XRbtn above them |

The pair, the RE3 segments and the load array are split in the schematic as drawn, so that LVS compares them one to one: RE and CE in two halves a side, RE3 and Ce in four, RL and RS in two halves a side. The tail sinks of the output pair are drawn as four quarters each, which LVS merges into the schematic's single device.

The compensation copies are drawn as the schematic splits them, four Q7 units (Nx = 1) and three Q8 units (Nx = 3) a side. The kit draws the emitter area of each instance once, so matching improves with the number of instances, while every Q8 instance adds its own collector-substrate capacitance on midp or midn. The units of a row abut without a gap, and the Q7 row is centred under the Q8 row. The Q8 collectors are joined by Metal1 bridges at the collector strips and leave the row at its inner end, where a short Metal1 line takes them up to the far end of the follower base resistor's lower head, which is on midp. The Q8 collectors therefore need no channel track. The Q8 bases drop to the vctrl track through the 2.2 um gap between the inner ends of the two rows, and the Q7 bases drop to the vcas track from the second unit. The Q7 collectors run inward on Metal1 to the vcc head of the end dummy of the load row. Every emitter reaches one Metal3 plane through its own four Via2 cuts, so no copy sees more emitter wiring than another, and the rows have no emitter bridges. The plane covers the lower half of the Q8 row and the whole Q7 row. It starts above the stn landings of the channel, which stand under the n-side Q7 row. The replica sink takes the plane at its centre through a Metal2 arm that passes above the steering collector tabs and rises between two steering collector columns.

The injection resistors XRip and XRin (1 kΩ, w = 0.5 um, l = 2 um) hang from the outer end of the Q8 rows, each with its midp or midn head on the last collector strip. injp and injn run on Metal5 from the lower head to x = ∓101 um, beside the vbn rails at the outer edges, and are labelled there. The run is 37 um long, from the end of the Q8 row 64 um from the axis. Metal5 is kept for it because its fringe capacitance, which dominates on a wire this narrow, is the lowest of the kit's metals in the extraction rules. The resistor hides little of a small capacitance at 20 GHz. In a trial on a first version of this drawing (`signoff sim` of the core bench at slow_hot, extracted layout, 2026-12-21), 3.9 fF of Metal2 on injp and injn out to the cell edge lowered core_bw_top by 0.43 GHz, about 0.11 GHz a femtofarad, which is the rate on midp. Any wire that the top level adds to injp or injn costs bandwidth at that rate.

The extraction pools the emitters of parallel npn13G2 with identical terminals and splits the pool by the schematic's Nx, so the netlist that every row simulates can hold fewer instances than the drawing. Counts a side, from the extracted netlist of the sign-off run of 2026-12-21 named below:

| Group | Drawn | Extracted netlist |
|---|---|---|
| input pair, XQ1 and XQ2 | 2 × Nx = 10 | 2 × Nx = 10 |
| cascodes, XQ3 and XQ4 | 2 × Nx = 5 | 1 × Nx = 10 |
| steering, XQ5 and XQ6 | 6 × Nx = 5 | 6 × Nx = 5 |
| compensation, XQ7 | 4 × Nx = 1 | 4 × Nx = 1 |
| compensation, XQ8 | 3 × Nx = 3 | 3 × Nx = 3 |
| output pair, XQp and XQn | 4 × Nx = 10 | 4 × Nx = 10 |

Only the cascodes are merged, because their 10 emitters make an Nx that the schematic uses elsewhere. A mismatch row on the extracted netlist therefore sees one area draw for each cascode pair, which under-counts the spread that the cascodes add, and the schematic's run of the same row stands in for it. For gain_bottom_mismatch, `signoff sim signoff/faiga.toml match --corner tt --schematic --samples 30` (2026-12-21, before the offset loop, which does not act at 1 GHz) gives a worst sample of −0.94 dB (σ 0.79 dB), met. The offset rows with the loop closed see the open offset only through the loop's finite gain (under 3.3 mV left of a 360 mV open offset in the loop's block bench at tt, schematic), so the merge bears on them little.

Power: vcc runs on TopMetal2 (a rail on the axis and bars over the loads and the terminations); every sink's sources reach a TopMetal1 bus, and the buses end on TopMetal2 gnd rails at both edges. vbn runs on Metal4 rails beside them. Tap strips under every sink row tie the substrate.

## Wire resistance

The extraction is capacitance only, so no simulation sees the resistance of the wiring. The figures below are computed from the layout script's geometry with the kit's typical sheet resistances (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per square) and via resistances (9 ohm for each Via1 to Via4 cut, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2). Wiring in series with a current source (the pair and steering collectors, the sink drains) is left out, because it does not change the current it carries.

| Path | In series with | Wiring |
|---|---|---|
| output-pair emitter to its RE3 segment, per column (straps 17 um wide, 36 and 54 Via1 cuts) | one 14.4 ohm segment | 0.47 ohm |
| the same, per side of the pair (four columns in parallel) | 1.8 ohm | 0.06 ohm |
| gain-cell pair emitter to its RE segment and tail head, per device | one 38 ohm segment | 0.53 ohm |
| the same, per side | 19 ohm | 0.27 ohm |
| RLp1 and RLp2 heads to the base-resistor tap on the midp strap | 100 ohm each | 0.72 and 1.37 ohm |
| RLn1 and RLn2 heads to the tap on the midn strap | 100 ohm each | 0.77 and 0.44 ohm |
| XRbs head to its load strap | 10 ohm | 1.2 ohm |
| RSp1 and RSp2 heads to the nearest steering collector column | 136 ohm each | 2.1 and 8.4 ohm |
| RSn1 and RSn2 heads to the nearest steering collector column | 136 ohm each | 5.7 and 2.5 ohm |
| pair base to the bufp or bufn track, per device | the source and input followers | 3.8 ohm |
| tail sink XMt sources to the gnd rail (TopMetal1 bus) | 14 mA | 0.27 ohm |
| compensation emitter to the emitter plane, every emitter (four Via2 cuts) | the emitter | 2.3 ohm |

The emitter wiring in series with RE3 is 0.06 ohm a side, within the plan's 0.2 ohm. An ngspice operating point of the kit's rppd at tt gives 100 ohm for each load half (w = 5 um, l = 1.66 um) and 136 ohm for each steering-collector half (l = 2.345 um), so a load side is 50 ohm and a steering-collector side 68 ohm. The load wiring adds 0.52 ohm on midp and 0.30 ohm on midn to the 50 ohm of the two halves in parallel. This raises the gain of midp by 0.09 dB and of midn by 0.05 dB, the differential gain by about 0.07 dB over the extracted simulation, and leaves a 0.2 ohm difference between the sides. The steering-collector wiring adds 3.8% (stp) and 3.0% (stn) to the 68 ohm of the two halves in parallel, because the halves sit on opposite sides of the axis and meet on a 0.8 um track. A wider track was tried and cost 3 fF on midp and 0.4 GHz at slow_hot.

Every compensation emitter carries the same via resistance, which acts as a small emitter resistance in each. A resistor network of the emitter plane on a 0.2 um grid, with the sink at the arm's via stack and the whole 7 mA in the Q8 units, gives at most 0.12 mV between the Q8 emitters. Beyond the drop in their own vias they sit on average 0.2 mV above the Q7 emitters, which moves under 1% of the current. The Q8 collector current reaches midp along the base resistor's head, which is in series with a current source and left out.

## Extracted capacitance

The wire budget comes from the plan: at most 16 fF on midp and midn, 10 fF on outp and outn inside the core, 10 fF on efp, efn, emp and emn, each side within 1 fF of the other and at most 0.5 fF between a net and its opposite. The figures are printed by the core configuration's wiring bench from the C-only extraction of `signoff run signoff/faiga_core.toml` in the clean-clone CI run of d5ae56c on 2026-12-22 (extracted layout). They include the metal inside the PCells (collector, base and emitter strips, resistor heads). The rows are stretch rows, because the bandwidth rows gate.

| Net | Budget (fF) | Extracted (fF) |
|---|---|---|
| midp | 16 | 28.32 |
| midn | 16 | 27.54 |
| outp | 10 | 3.11 |
| outn | 10 | 3.11 |
| efp | 10 | 50.67 |
| efn | 10 | 54.61 |
| emp | 10 | 55.14 |
| emn | 10 | 59.25 |
| midp to midn | 0.5 | 2.55 |
| outp to outn | 0.5 | 0.00 |
| efp to efn | 0.5 | 0.98 |
| emp to emn | 0.5 | 2.28 |

The load nets exceed the budget by about 12 fF a side, mostly the two halves of the load joined across the axis, the follower's base-resistor head and the straps that keep the load wiring near 0.5 ohm. The previous drawing, with nine Nx = 1 Q8 units a side and 1 kΩ injection resistors, gave 31.35 fF on midp and 30.51 fF on midn in its sign-off run of 2026-12-21. The three Q8 units need 10 um of collector bridges instead of 39 um, so each load net carries 3.0 fF less. About 0.2 fF of it comes from taking the Q7 collectors to the load row, which removed a TopMetal2 vcc bar that crossed the follower base resistors. In trials with `signoff extract` on 2026-12-21 (extracted layout), that step took 0.22 fF off midp, 0.09 fF off injp and 0.16 fF off efp and efn. The sides differ by 0.78 fF, mostly because the midp strap is 12 um longer than the midn strap and its riser to the channel twice as tall.

injp and injn carry 2.43 fF each, summed from the capacitors of the same run's extracted netlist, which is 1.67 fF more than in the previous drawing, because their Metal5 run to the edge is 30 um longer. Each couples 0.005 fF to its own load net and nothing to the other side.

The follower-output nets join the follower's emitter strip and the base strips and base lines of four output-pair devices in two rows, and the pair-collector nets the emitter strips and stacks of eight steering and cascode devices and their Metal5 plane. Both are low-impedance nodes, and their budget of 10 fF was not met. The bandwidth row is met with this extraction. core_bw_top is 20.51 GHz at slow_hot, its worst corner, in the clean-clone CI run of d5ae56c on 2026-12-22, with the offset loop block in the bench and the followers' 20 ohm collector resistor (table below; 20.53 GHz with 10 ohm in the CI run of 8aa664b). Before the loop block was in the bench, the same drawing gave 20.88 GHz (a sign-off run of the same day), against 20.53 GHz with nine Nx = 1 Q8 units a side and 21.21 GHz with the single Nx = 4 and Nx = 9 copies. At 0.11 GHz a femtofarad, the 3.0 fF less on midp and the 1.7 fF more on injp against the nine-unit drawing account for about 0.15 GHz, and the rest comes with the schematic's fewer Q8 instances (the note on the unit compensation copies).

| Corner | core_bw_top (GHz), CI run of d5ae56c, extracted core |
|---|---|
| tt | 29.28 |
| slow_cold | 25.84 |
| slow_hot | 20.51 |
| fast_cold | 41.89 |
| fast_hot | 31.99 |

The load nets weigh most. With every extracted capacitor of a net pair removed from a copy of the macro's ac deck at slow_rbcs_hot (2026-12-21, extracted core with the earlier copies, code 31), bw_top rises from 20.04 GHz by 2.8 GHz for midp and midn, 0.7 GHz for efp and efn and 0.3 GHz for emp and emn, and by 4.7 GHz with all wiring removed. A variant that replaced the steering Metal5 plane by one strap per row, joined the replica collectors at the base-resistor taps and narrowed the channel tracks took 3 to 9 fF off the emitter nets and 2 fF off the load nets and gave 0.22 GHz at slow_hot. It was not kept, because its straps put 0.6 to 1.0 ohm between the pair collector and each cascode, which the C-only extraction does not see (see the note on the crossing group delay).

## Checks

`signoff run signoff/faiga_core.toml` runs the kit's KLayout DRC deck (zero errors), Magic and netgen LVS (match) and the C-only extraction, and the core bench at five corners on the extracted netlist. The planted layout fault `tests/faults/cml_strap_short.patch` stops the emitter straps of four output-pair devices short of their emitters, and LVS refuses it.
