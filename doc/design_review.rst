Design review
=============

The plan was reviewed before design work by reading and hand calculation from the kit's VBIC and PSP cards. Findings DR-1 to DR-10 were folded into the plan. A second reading of the plan and the specification gave cases C-1 to C-4, which were checked against the first whole-circuit runs. Each row names the row of ``signoff/faiga.toml`` or the run that now covers it. Figures quoted here come from ``signoff sim signoff/faiga.toml BENCH --corner tt`` on the schematic unless stated otherwise.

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
     - The model will take its gain per code from block runs. The model is not built yet and stands on the pending list.
     - row model_gain (pending)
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
     - The stress bench applies the largest input, 0.64 Vppd at the pins, at codes 31 and 0 and through power-down and wake-up. The output followers share a 10 ohm collector resistor that takes 0.1 V off their Vce at full switching. They remain the worst devices, at 1.48 V at slow_cold.
     - row vce_max at every corner
   * - C-2
     - Separate vcas and vctrl ladders, each dropping about 0.4 V, turn a 1% current mismatch into 4 mV of control error, about 1.2 dB at code 0.
     - blocks
     - Both control nodes hang from one ladder top. Only the PTAT offset (8 units on vcas) and the code current (on vctrl) differ, each on 72 ohm, so no 0.4 V drop is subtracted. The PTAT mirror and unit devices were enlarged. A fixed-seed mismatch run of code-0 gain is a row of its own. It still misses by 0.19 dB in one of 30 samples, because the kit draws each HBT's area with a 10% sigma, and is listed as pending.
     - row gain_bottom_mismatch (30 samples)
   * - C-3
     - A wake-up bench at code 31 hides slow settling of the control difference, which matters most at code 0.
     - risks a row
     - The wakeup bench runs codes 31, 16 and 0 and reports the longest settling time. The case held: code 0 is the slowest (42 ns at slow_cold), and one intermediate DAC with long mirror devices took about 130 ns.
     - row wakeup
   * - C-4
     - Model noise scaled from the top code is far too low at low gain, because noise arising after the steering is not attenuated.
     - risks a row
     - The model must add code-dependent output noise from .noise at every code. Not built yet and listed as pending.
     - pending list (model_noise)
