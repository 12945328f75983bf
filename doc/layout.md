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
| replicas and loads | Q7 and Q8 of each side at the outer edges; the load and steering-collector resistors in one row between two dummies (RSp1 RSn1 RLp1 RLn1 RLn2 RLp2 RSn2 RSp2); their vcc heads face down onto a Metal2 strap, their signal heads face up onto two Metal2 straps, one a side |
| followers | XQefp and XQefn with XRbs under each and XRefc above; the follower and replica sinks stand in columns at the outer edges |
| output pair | two rows, ABBA over BAAB (XQp1 XQn1 XQn2 XQp2, then XQn3 XQp3 XQp4 XQn4); each neighbouring p and n device share one RE3 segment (24 um), one Ce quarter (17.32 um MIM) over them and a quarter of each tail sink under them |
| cascodes | XQcasp and XQcasn with the back-terminations XRbtp and XRbtn above them |

The pair, the RE3 segments and the load array are split in the schematic as drawn, so that LVS compares them one to one: RE and CE in two halves a side, RE3 and Ce in four, RL and RS in two halves a side. The tail sinks of the output pair are drawn as four quarters each, which LVS merges into the schematic's single device.

Power: vcc runs on TopMetal2 (a rail on the axis and bars over the loads, the replica collectors and the terminations); every sink's sources reach a TopMetal1 bus, and the buses end on TopMetal2 gnd rails at both edges. vbn runs on Metal4 rails beside them. Tap strips under every sink row tie the substrate.

## Wire resistance

The extraction is capacitance only, so no simulation sees the resistance of the wiring. The figures below are computed from the layout script's geometry with the kit's typical sheet resistances (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm per square) and via resistances (9 ohm for each Via1 to Via4 cut, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2). Wiring in series with a current source (the pair and steering collectors, the sink drains) is left out, because it does not change the current it carries.

| Path | In series with | Wiring |
|---|---|---|
| output-pair emitter to its RE3 segment, per column (straps 17 um wide, 36 and 54 Via1 cuts) | one 14.4 ohm segment | 0.47 ohm |
| the same, per side of the pair (four columns in parallel) | 1.8 ohm | 0.06 ohm |
| gain-cell pair emitter to its RE segment and tail head, per device | one 38 ohm segment | 0.53 ohm |
| the same, per side | 19 ohm | 0.27 ohm |
| RLp1 and RLp2 heads to the base-resistor tap on the midp strap | 50 ohm each | 0.72 and 1.37 ohm |
| RLn1 and RLn2 heads to the tap on the midn strap | 50 ohm each | 0.77 and 0.44 ohm |
| XRbs head to its load strap | 10 ohm | 1.2 ohm |
| RSp1 and RSp2 heads to the nearest steering collector column | 68 ohm each | 2.1 and 8.4 ohm |
| RSn1 and RSn2 heads to the nearest steering collector column | 68 ohm each | 5.7 and 2.5 ohm |
| pair base to the bufp or bufn track, per device | the source and input followers | 3.8 ohm |
| tail sink XMt sources to the gnd rail (TopMetal1 bus) | 14 mA | 0.27 ohm |

The emitter wiring in series with RE3 is 0.06 ohm a side, within the plan's 0.2 ohm. The load wiring adds about 0.5 ohm on midp and 0.3 ohm on midn to the 25 ohm of the two halves in parallel, which raises the gain by about 0.15 dB over the extracted simulation and leaves a 0.2 ohm difference between the sides. The steering-collector wiring adds 7.5% (stp) and 5.9% (stn) to the 34 ohm of the two halves in parallel, because the halves sit on opposite sides of the axis and meet on a 0.8 um track; a wider track was tried and cost 3 fF on midp and 0.4 GHz at slow_hot.

## Extracted capacitance

The wire budget comes from the plan: at most 16 fF on midp and midn, 10 fF on outp and outn inside the core, 10 fF on efp, efn, emp and emn, each side within 1 fF of the other and at most 0.5 fF between a net and its opposite. The figures are printed by the core configuration's wiring bench from the C-only extraction of `signoff run signoff/faiga_core.toml` on 2026-12-21 at this revision (extracted layout); they include the metal inside the PCells (collector, base and emitter strips, resistor heads). The rows are stretch rows, because the bandwidth rows gate.

| Net | Budget (fF) | Extracted (fF) |
|---|---|---|
| midp | 16 | 30.67 |
| midn | 16 | 30.21 |
| outp | 10 | 3.11 |
| outn | 10 | 3.11 |
| efp | 10 | 50.80 |
| efn | 10 | 54.74 |
| emp | 10 | 55.12 |
| emn | 10 | 59.22 |
| midp to midn | 0.5 | 2.59 |
| outp to outn | 0.5 | 0.00 |
| efp to efn | 0.5 | 0.98 |
| emp to emn | 0.5 | 2.28 |

The load nets exceed the budget by about 14 fF a side, mostly the two halves of the load joined across the axis, the follower's base-resistor head and the straps that keep the load wiring near 0.5 ohm. The follower-output nets join the follower's emitter strip and the base strips and base lines of four output-pair devices in two rows, and the pair-collector nets the emitter strips and stacks of eight steering and cascode devices and their Metal5 plane; both are low-impedance nodes, and their budget of 10 fF was not met. The bandwidth rows are met with this extraction: core_bw_top is 21.21 GHz at slow_hot, and the macro's bw_top 21.21 GHz (both from `signoff run` on the extracted core).

The load nets weigh most. With every extracted capacitor of a net pair removed from a copy of the macro's ac deck at slow_rbcs_hot (2026-12-21, extracted core, code 31), bw_top rises from 20.04 GHz by 2.8 GHz for midp and midn, 0.7 GHz for efp and efn and 0.3 GHz for emp and emn, and by 4.7 GHz with all wiring removed. A variant that replaced the steering Metal5 plane by one strap per row, joined the replica collectors at the base-resistor taps and narrowed the channel tracks took 3 to 9 fF off the emitter nets and 2 fF off the load nets and gave 0.22 GHz at slow_hot. It was not kept, because its straps put 0.6 to 1.0 ohm between the pair collector and each cascode, which the C-only extraction does not see (see the note on the crossing group delay).

## Checks

`signoff run signoff/faiga_core.toml` runs the kit's KLayout DRC deck (zero errors), Magic and netgen LVS (match) and the C-only extraction, and the core bench at five corners on the extracted netlist. The planted layout fault `tests/faults/cml_strap_short.patch` stops the emitter straps of four output-pair devices short of their emitters, and LVS refuses it.
