Design review
=============

The plan was reviewed before design work by reading and hand calculation from the kit's VBIC and PSP cards. Findings DR-1 to DR-10 were folded into the plan. A second reading of the plan and the specification gave cases C-1 to C-4, which were checked against the first whole-circuit runs. A review of the first whole-circuit design, run as netlists, gave R-1 to R-4 and DR-11 to DR-15, which were taken up before and while the core was drawn. A review of the drawn core, the model and the plan beyond the specification gave R-5, R-6 and DR-16 to DR-20. Each row names the row of ``signoff/faiga.toml`` or the run that now covers it. Figures quoted here come from ``signoff sim signoff/faiga.toml BENCH --corner tt`` on the schematic unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The steering law without emitter resistance, high injection, self-heating and base current promised 30 dB of attenuation at code 0. With every term counted and Nx = 4 steering devices the range fell to 13.6 dB.
     - blocks
     - Steering devices are three Nx = 10 per side, three times the cascode area. The code end points were set from whole-circuit AC runs, not from the law.
     - rows gain_top, gain_bottom, function_tt, function
   * - DR-2
     - A constant control voltage spreads the code-0 attenuation by 5 to 6 dB over temperature, resistors and beta, so either gain_bottom or thd_bottom fails at a corner.
     - blocks
     - The control voltage difference is a resistor times a PTAT unit current from a delta-Vbe branch fed by iref. Base current on the 72 ohm ladder legs is at most about 36 uA (2.6 mV). Code 0 sits near -2 dB at typical.
     - rows gain_bottom and thd_bottom at every corner
   * - DR-3
     - A sink rail held near threshold in power-down leaks 0.13 to 0.57 mA through the sink mirror at 85 C.
     - blocks
     - Every sink gate (vbn and the DAC rail) is pulled to gnd in power-down and every PMOS mirror gate to vcc. The charge-sharing replica was replaced by a 0.5 mA boost mirror that drives vbn on release.
     - rows pd_current (85 C) and wakeup
   * - DR-4
     - Counting only base resistance and RE, the noise estimate missed shot noise, emitter resistance, RL and the output stage, and reached 4.1 to 4.3 nV/rtHz at the hot corners.
     - risks a row
     - Input followers and pair are two Nx = 10 per side with no base resistor. The top code must be fully unsteered, because the compensation branch adds noise at the outputs while it conducts (see the failure notes).
     - row noise at every corner
   * - DR-5
     - Gain budgeted from n VT/I alone gave 14.9 dB at typical and 13.9 dB at fast_hot.
     - risks a row
     - The CML carries the gain with four Nx = 10 per side. The top code gives 22.0 dB at typical.
     - rows gain_top, function
   * - DR-6
     - A closed-form model misses the transistors by up to 10 dB at code 0.
     - blocks
     - The model takes its gain per code from block runs at the same corner: the control difference at the core's pins from the model bench's own DC run of bias mirror, DAC and core, and the gain of input buffer and core swept against that difference.
     - row model_gain at every corner; planted fault gain_bits_crossed
   * - DR-7
     - Faults, DRC, LVS and extraction push CI past its 30-minute aim on two cores.
     - minor
     - The function bench has no power-down pulse. The planted fault targets the function bench, which runs at the typical corner alone for the row function_tt, because the ac bench now carries three step-response transients at every corner. CI time is recorded in the README.
     - CI log, README
   * - DR-8
     - Ladder currents and the gain-cell pole were mis-budgeted.
     - minor
     - Ladders were rebuilt (C-2). Power is 239 mW at typical against 250 mW.
     - row power
   * - DR-9
     - Self-heating makes a thermal pole-zero pair near 30 MHz that costs group delay at 0.3 GHz.
     - risks a row
     - The CML pair is spread over four Nx = 10 per side, and each compensation copy has its own sink. The steering devices carry 60 ohm collector resistors, chosen on a transient step response, because without them their self-heating lowers the bottom-code gain after the heat settles by 0.64 dB. AC shows the thermal term inverted, so the ac bench takes group delay below 3 GHz from a step-response transient and AC above, and prints where the two overlap.
     - rows gd_top, gd_mid, gd_bottom, gd_overlap; group-delay plot in the README
   * - DR-10
     - Without a back-termination the cascoded output reflects with more than unit magnitude near 100 MHz and 50 GHz, so mu falls below 1.
     - blocks
     - Each output has a 1 kohm rppd back-termination to vcc.
     - row stability at every corner and code
   * - C-1
     - A strong input at code 31 before the gain is reduced fully switches the gain cell, and the output followers may exceed 1.6 V.
     - risks a row
     - The stress bench applies the largest input, 0.76 Vppd, at codes 31 and 0 and through power-down and wake-up, at both supply ends. The output followers' 20 ohm collector resistor takes 0.19 V off their Vce.
     - rows vce_max and vce_supply_ends at every corner
   * - C-2
     - Separate vcas and vctrl ladders, each dropping about 0.4 V, turn a 1% current mismatch into 4 mV of control error, about 1.2 dB at code 0.
     - blocks
     - Both control nodes hang from one ladder top. Only the PTAT offset (8 units on vcas) and the code current (on vctrl) differ, each on 72 ohm, so no 0.4 V drop is subtracted. A fixed-seed mismatch run of code-0 gain is a row of its own; it is met since R-2.
     - row gain_bottom_mismatch (30 samples)
   * - C-3
     - A wake-up bench at code 31 hides slow settling of the control difference, which matters most at code 0.
     - risks a row
     - The wakeup bench runs codes 31, 16 and 0 and reports the longest settling time. The case held: code 0 is the slowest (42 ns at slow_cold), and one intermediate DAC with long mirror devices took about 130 ns.
     - row wakeup
   * - C-4
     - Model noise scaled from the top code is far too low at low gain, because noise arising after the steering is not attenuated.
     - risks a row
     - The model adds output noise whose density at each of the 32 codes comes from .noise at the output of the model bench's blocks.
     - model bench: noise_model_* beside noise_macro_* at codes 0 and 31
   * - R-1
     - ngspice 45's AC, .noise and .sp stamp the VBIC self-heating feedback with the wrong sign. On the macro at tt and code 31 the group-delay variation was 2.17 ps by transient and 3.62 ps by AC, and the steering collector resistors had been tuned on AC.
     - risks a row
     - The ac bench takes group delay below 3 GHz from a small-signal step response (41 ns at 5 ps) and AC above, and prints their largest difference over 2 to 3 GHz. The low-frequency steps of the gain cell and output stage are taken by transient, and the steering collector resistors were re-chosen on them (60 ohm, then 68 ohm after the crossings). The difference misses 0.1 ps at three corners (0.150 ps at fast_cold), because AC's own thermal error is still that large at 2 GHz. Four recorded attempts did not close it, and the row stays printed as unmet with that analysis.
     - rows gd_top, gd_mid, gd_bottom (step response); gd_overlap (unmet, on the pending list)
   * - R-2
     - The kit draws each npn13G2 instance's area with its own 10% sigma, so the code-0 gain had 0.87 dB sigma and one of 30 samples reached +0.19 dB.
     - risks a row
     - The DAC's PTAT core is split into 4 x Nx = 1 against 32 x Nx = 1, and the cascodes and steering devices into two Nx = 5 each at the same area (0.27 GHz of bandwidth at slow_hot on the schematic). The mismatch row is met on the extracted core.
     - row gain_bottom_mismatch (30 samples)
   * - R-3
     - At code 0 the tails woke before the DAC's PTAT rail, so the gain first rose about 10 to 14 dB above its final value.
     - minor
     - The DAC holds vbn low until its units carry about two thirds of their current, so the gain approaches its final value from below. The wakeup bench prints the largest amplitude after release over the final one.
     - wakeup.overshoot_db (printed, no row); row wakeup
   * - R-4
     - Unpinned Python packages could change a figure between two runs of one revision.
     - minor
     - requirements.txt pins every package that CI installs.
     - CI install
   * - DR-11
     - The first wire budget left the top-code bandwidth at 19.9 GHz at slow_hot.
     - risks a row
     - The tighter budget was added to the schematic as capacitors (benches/blocks/wire_budget.sp) and gave 20.99 and 20.96 GHz at the top and middle codes at slow_hot with the split devices. The drawn core exceeds the budget on the load nets (about 30 fF against 16 fF) because their wiring is kept near 0.5 ohm; the gain cell's CE was raised to 280 fF a side to hold the bandwidth, and the extracted core gives 21.2 GHz (core_bw_top) at slow_hot. The layout notes list the extracted capacitance against the budget.
     - rows bw_top, bw_mid, bw_bottom, core_bw_top; wire_* stretch rows of the core configuration
   * - DR-12
     - A control difference taken from the DAC alone misses the core's base current on the vctrl leg, so the model would miss by 0.8 to 1.5 dB with no fault planted.
     - blocks
     - The model bench takes the control difference at the core's pins from one DC run of bias mirror, DAC, input buffer and core wired in its own deck, not through the top level. The core's gain is swept against that difference with the sink's current returned to the ladder top (see the failure note on the model sweep).
     - row model_gain at every corner; planted fault gain_bits_crossed
   * - DR-13
     - Splitting only the cascode and steering devices leaves the DAC's PTAT core, a third of the code-0 gain spread, and costs bandwidth for every extra instance.
     - risks a row
     - As R-2: the PTAT core split into unit devices, the cascode and steering devices two ways only.
     - row gain_bottom_mismatch; rows bw_* at slow_hot
   * - DR-14
     - The model was to take the wakeup bench's settling time, but benches share no results.
     - blocks
     - The model bench runs its own wake-up transient of bias mirror, DAC, input buffer and core at code 0 and writes wake_ns and overshoot_db into the model's parameters.
     - model bench: model.wake_ns, model.overshoot_db; model/check.sv in make test
   * - DR-15
     - A step response at 0.5 ps over 41 ns costs about 4 minutes a run, and a planted fault on the ac bench would rerun it at five corners.
     - minor
     - The step response runs at 5 ps with trapezoidal integration (within 0.02 ps of a 1 ps run below 3 GHz) and is spliced onto AC above 3 GHz. The planted circuit fault wires the core's vctrl pin to vcas at the top level and fails function_tt, which runs at tt alone.
     - CI time in the README; the fault entry of signoff/faiga.toml
   * - R-5
     - The overlap row compared the step response with AC over 2 to 3 GHz, where AC's own thermal error, 2·ε·ω_p/ω², is still 0.15 ps at fast_cold and code 16, so no circuit could meet it. Four recorded attempts changed the circuit for an error of the simulator.
     - risks a row
     - The splice and its overlap band moved up to where AC's thermal error and the step response's own time-step error are both well under 0.05 ps (see the note on self-heating in AC and transient). The limit stays 0.1 ps.
     - row gd_overlap; rows gd_* at every corner; the crossing fast_rwcs_cold rerun (crossings page)
   * - R-6
     - The extraction pools the emitters of parallel npn13G2 with identical terminals and splits them by the schematic's Nx, so the two Nx = 5 cascodes of a side are simulated as one Nx = 10 device. The kit draws area sigma per instance, so a mismatch row on the extracted core sees one draw where two are drawn.
     - risks a row
     - Each matched group's instance count in the extracted netlist is compared with the drawing in the layout notes. The compensation copies are built of units (four Nx = 1 and three Nx = 3 a side), whose pools of 4 and 9 emitters are no Nx that the schematic uses, so they stay as drawn. The cascodes stay merged, so the mismatch rows on the extracted core under-count their spread, and the schematic's run of the same rows stands in (layout notes).
     - rows gain_bottom_mismatch, offset, offset_loop_*; schematic runs in the layout notes
   * - DR-16
     - The untrimmed offset, σ = 81, 183 and 86 mV at codes 31, 16 and 0, comes a third from the compensation copies and the steering devices, which the first correction points (output tails, degeneration) could not reach at every code.
     - blocks
     - The compensation copies were rebuilt from unit instances (4 and 9 × Nx = 1 a side). An offset loop senses the outputs through high-value rppd legs, integrates on cap_cmim and corrects with a differential current into midp and midn through 1 kohm rppd in the core, one point after the steering that reaches every part of the offset at every code.
     - rows offset_loop_top, offset_loop_mid, offset_loop_bottom (30 samples each), loop_corner, loop_margin, loop_release
   * - DR-17
     - With the loop on, its high-pass corner droops the 41 ns step record, the step's settling check refuses it, and a truncated high-pass tail would spoil the group delay below the splice.
     - blocks
     - The step response runs with ocen high, as the macro runs. The measurement fits the record's end with the loop's droop and one settling exponential and carries both on after the record.
     - rows gd_top, gd_mid, gd_bottom with the loop on
   * - DR-18
     - The gain law in even steps puts a V_BE difference into the control difference. At code 0 the gain moves 0.28 dB per mV, and one instance against one adds about 1 dB of sigma.
     - risks a row
     - The law's diode and its reference are each built from at least 16 unit instances in common centroid. The law is not built yet.
     - pending row gain_law; row gain_bottom_mismatch once built
   * - DR-19
     - Both planted circuit faults patch circuits/faiga.spice. On a flat extraction of the whole macro that file is no longer simulated, so neither fault would be caught.
     - blocks
     - The macro's configuration keeps the top-level schematic over the leaves' own extractions, and a configuration of the drawn macro bounds the top-level wires. The whole macro is not drawn yet.
     - pending row macro_layout
   * - DR-20
     - CI took 2387 s against the 30-minute aim. The model bench ran ten times, because its planted fault reran model_gain at every corner, and the loop adds three 30-sample rows and microsecond transients.
     - minor
     - The gain-bits fault aims at model_gain_tt, a copy of the model row at tt alone. The model bench runs its seven decks side by side, the decks with many operating points leave plain Newton after 100 iterations, the thd correction pass and the wake-up bench's sleep are shorter, and signoff runs eight jobs. The loop's transients run at coarse steps with no signal. The stress bench keeps its 180 ns, since the followers' peak comes 55 ns after release. CI took 1649 s.
     - CI time and the five longest benches in the README

