# Self-heating in AC and in transient disagree

ngspice 45 solves the VBIC self-heating of the npn13G2 correctly in DC and transient, but its AC analysis gets the thermal feedback wrong. The same small-signal matrix serves .noise and .sp. Every figure that depends on frequencies near or below the thermal corner (about 30 MHz, rth·cth about 5 ns) must therefore come from a transient.

## What AC and transient give

The deck benches/blocks/self_heating.sp holds one Nx = 10 common-emitter npn13G2 at 5.00 mA and 1.50 V Vce (360 ohm load from 3.3 V, base voltage searched for the current). It prints the incremental gain from two operating points 0.2 mV apart, the gain of a 1 mV, 10 kHz transient over one whole period, and the AC gain at 10 kHz, each with self-heating on (selft = 1, the kit default) and off (selft = 0). It runs with `scripts/run_block.sh benches/blocks/self_heating.sp tt`. The figures below are from that run on the device model at tt.

| Self-heating | DC | Transient, 10 kHz | AC, 10 kHz | Temperature rise |
|---|---|---|---|---|
| on | 37.32 | 37.30 | 40.28 | 10.7 K |
| off | 39.58 | 39.58 | 39.58 | 0 |

With self-heating on, DC and transient agree within 0.1% and lie 5.7% below the gain at frozen temperature. AC lies 1.8% above it, so it shows the thermal term with the wrong sign. With self-heating off all three agree.

On the whole macro (ac bench, schematic, tt, XRS = 60 ohm) the step response and AC differ as follows. The low-frequency step is the gain after the heat settles against the 1 GHz gain by transient, and the gain at 30 MHz against the 1 GHz gain by AC.

| Code | Low-frequency step, transient | Same by AC | Group-delay variation 0.3 to 20 GHz, transient below 3 GHz | Same by AC alone |
|---|---|---|---|---|
| 31 | +0.39 dB | -0.15 dB | 2.13 ps | 3.62 ps |
| 16 | +0.49 dB | -0.20 dB | 2.58 ps | 4.24 ps |
| 0 | +0.21 dB | -0.07 dB | 2.20 ps | 2.57 ps |

Between 0.3 and 2 GHz the AC group delay exceeds the transient's by an amount that falls as the square of frequency (3.9 ps at 0.3 GHz, 0.37 ps at 1 GHz and 0.08 ps at 2 GHz for code 31), as the tail of a pole-zero pair of the wrong sign does.

## Cause

The small-signal load of the VBIC thermal branch in ngspice 45's AC analysis does not reproduce the thermal feedback of the operating point, and its sign is wrong. The source line has not been located. The kit card is not at fault, because DC and transient of the same card agree.

## Consequence

- Group delay from 0.3 GHz, low-frequency gain steps and any sizing tuned on them are wrong by AC. The steering collector resistors had been sized on AC (see the note on the steering resistors).
- The error falls as the square of frequency but is still up to 0.15 ps at 2 GHz. The row gd_overlap first compared the two methods over 2 to 3 GHz against 0.1 ps. On the extracted core (`signoff run signoff/faiga.toml`) it missed at three of five corners, worst 0.150 ps at fast_cold at the middle code, although the step response agreed within 0.02 ps up to 3 GHz with a 1 ps-step run and within 0.001 ps with a 100 ns record. The band has since moved to 5 to 6 GHz (see the fix below).
- For a thermal pole-zero pair with a low-frequency step of ε (as a fraction of the gain) and its pole at ωp, the group delay well above the pole is ε·ωp/ω². AC shows the pair with the wrong sign, so its error is twice that. With ε = 7.8% (0.65 dB, fast_cold, middle code) and ωp = 2π·30 MHz the form gives 0.19 ps at 2 GHz, against the 0.15 ps measured. Over 2 to 3 GHz the overlap would stay under 0.1 ps only where the step is below about 5% (0.43 dB) at every corner and code. The step is set by the self-heating of the output pair, and at the middle code also by the cascodes, which carry three times the current density of the steering devices beside them. Halving it would take about twice the devices in both, adding their capacitance to nodes where the extracted core has about 1.2 GHz of bandwidth margin at slow_hot. The attempts below bear this out.
- Noise at 10 GHz, gain at 1 GHz and bandwidth lie far above the thermal corner. They were not checked against a transient.

## Fix

The simulator is not changed. The ac bench takes group delay below 6 GHz from a small-signal step response of the whole macro and AC from 6 GHz up. The step is 2 mV differential through the 50 ohm source with a tanh edge of 20 ps at 0.51 ns, and the transient runs 41 ns by the trapezoidal rule at one fixed 10 ps step. The record is transformed to a transfer function, and the record's last 12 ns are fitted with one exponential whose remaining settling is added to the spectrum, which removes a ripple of up to 0.09 ps near 0.3 GHz. The block benches take the low-frequency gain step from a transient (benches/blocks/gain_cell.sp, step section) or a 2 MHz tone (benches/blocks/output_stage.sp).

At a fixed step h the trapezoidal rule is the bilinear map, so the record holds the circuit's response at 2πf at the frequency (1/πh)·atan(πfh), and measure/step.py reads it there. The edge is a behavioural source because a pwl corner is a breakpoint, after which ngspice takes shorter steps of backward Euler that no single map describes. Gear integration read the group delay up to 0.18 ps low at a 5 ps step, and is not used.

The row gd_overlap compares the step response and AC over 5 to 6 GHz, where both errors are well under its 0.1 ps.

| Error over 5 to 6 GHz | Estimate | Source |
|---|---|---|
| AC, inverted thermal pair at fast_cold, middle code | 0.030 ps at 5 GHz, 0.021 ps at 6 GHz | 2·ε·ωp/ω² with ε = 7.8% and ωp = 2π·30 MHz |
| same, scaled as 1/ω² from the 0.150 ps measured at 2 GHz | 0.024 ps at 5 GHz, 0.017 ps at 6 GHz | |
| step response at the 10 ps step | at most 0.003 ps (0.004 ps over 0.3 to 6 GHz) | difference from the same run at 5 ps |

The step-response figures come from copies of the ac deck of `signoff sim signoff/faiga.toml ac --corner tt --schematic`, run with ngspice at the middle code with the offset loop open. The reference was the Richardson extrapolation of two runs with the former pwl edge at 2.5 and 1.25 ps. Against it the 10 ps record read within 0.004 ps from 0.3 to 8 GHz, the former 5 ps record without the warping undone 0.065 ps off over 5 to 6 GHz, and a 2.5 ps record without it 0.021 ps off. The tail fit moves the group delay at 0.3 GHz by about 0.008 ps when the edge moves by 0.09 ns, so the edge was placed where the pwl edge was. In the same tt run AC exceeded the step response by 0.524 ps at 1 GHz, 0.133 ps at 2 GHz and 0.019 ps at 5 GHz at the middle code, as 2·ε·ωp/ω² with ε·fp = 1.7 MHz predicts. The difference at 5 GHz is therefore AC's own thermal error, and the row guards the step response's transform and the splice.

On the schematic the overlap is 0.019 ps at tt (`signoff sim signoff/faiga.toml ac --corner tt --schematic`) and 0.023 ps at the fast_rwcs_cold crossing (`scripts/run_block.sh benches/ac.sp fast_rwcs_cold measure.ac`), both at the middle code, where the same runs over 2 to 3 GHz gave 0.118 and 0.136 ps. The extracted core has not been rerun on this band.

The macro gains an offset-cancellation loop, enabled by the pin ocen. The step first ran with the loop open, and the loop's own group delay was added as the difference of two AC runs, loop on and off. That difference does not cancel AC's thermal error: the correction pair's common-mode current moves the operating point, so the self-heating term differs between the two runs. At code 31 that method gave 1.59 ps at tt and 2.19 ps at fast_cold (CI run of 8aa664b), and the step with the loop on gives 1.71 and 2.40 ps (CI run of d5ae56c), both on the extracted core.

The step now runs with the loop on, as the macro runs, and AC from 10 MHz to 100 GHz with it. The loop's corner, 9 to 22 kHz, droops the 41 ns record by less than 1%. `measure/step.py` fits the record's last 20 ns as c + b·(t − T) + a·exp(−(t − T)/τ), τ scanned, and carries on after the record both the droop, from c back to the start with the time constant −c/b, and the exponential. In the tests a 10 kHz high-pass cut without the droop tail leaves more than 0.3 ps of ripple above 0.3 GHz, and with it the error stays below 0.01 ps. In a tt run of the ac bench (`signoff sim signoff/faiga.toml ac --corner tt`, 2026-12-22, extracted core) the fit's largest residual was 2·10⁻⁶ of the step and the droop's time constant about 10 µs at each code.

| Run, schematic | CPU time, former bench | CPU time, this bench |
|---|---|---|
| `signoff sim signoff/faiga.toml ac --corner tt --schematic` | 134 s | 68 s |
| `scripts/run_block.sh benches/ac.sp fast_rwcs_cold measure.ac` | 101 s | 72 s |

The transient takes nearly all of it, about 40 s a code at 5 ps and 20 s at 10 ps, against 0.6 s for a closed-loop AC sweep.

## Attempts at the thermal step

Each attempt changed a scratch copy of the core's schematic netlist (no wire loads) and ran the macro's ac bench through `scripts/run_block.sh benches/ac.sp CORNER measure.ac` on 2026-12-21, or the output-stage block bench where stated. Attempt 4 changed a copy of the layout script and ran on its extracted core through `signoff sim signoff/faiga.toml ac --corner slow_hot,fast_cold`. The first row is the same run on the core as signed off. On the extracted core the overlap of that design is 0.150 ps at fast_cold and bw_top 21.21 GHz at slow_hot (`signoff run signoff/faiga.toml`), so the extraction takes about 5 GHz off the schematic's bandwidth.

| Attempt | Low-frequency step at fast_cold, top / middle / bottom (dB) | Overlap at fast_cold (ps) | bw_top at slow_hot (GHz) | Outcome |
|---|---|---|---|---|
| none, the core as signed off | 0.494 / 0.636 / 0.363 | 0.149 | 26.17 | |
| 1: output followers Nx = 5 instead of 10, for a larger cooling term of their own | output-stage bench: 0.303 against 0.315 | not run | output-stage bench: 24.5 against 29.6 | the followers' term is too small to matter, and their ohmic emitter resistance costs bandwidth; not kept |
| 2: output pair six devices a side instead of four, the same current | 0.378 / 0.519 / 0.248 | 0.119 | 21.22 | the step falls with the pair's area and the bandwidth with it; not kept |
| 3: 30 ohm between each load and its cascodes (rppd w = 10 um, l = 1.03 um), so the cascodes' power falls as their current rises | 0.483 / 0.405 / 0.361 | 0.106, at the top code | 24.68 | the middle code's step falls by 0.23 dB, the top code's not at all; 1.5 GHz lost; not kept |
| 4: less wiring capacitance in the drawn core (a 3 um Metal5 strap per steering row in place of the slotted plane, the replica collectors joined at the base-resistor taps, narrower and wider-spaced channel tracks), extracted layout | 0.486 / 0.656 / 0.362 | 0.150 | 21.43 | the overlap does not move; the straps put 0.6 to 1.0 ohm that the C-only extraction cannot see between the pair collector and each cascode, so the variant is not kept |
| 4 with the emitter capacitor at 250 fF a side, extracted layout | 0.487 / 0.656 / 0.363 | 0.150 | 20.45 | the overlap does not move; not kept |

Attempts 2 and 3 together would bring the overlap to about 0.09 ps at a cost of about 6.5 GHz, where the extracted core has 1.2 GHz. Attempt 4 shows that the drawn core's wiring cannot pay for that: removing every extracted capacitance of efp and efn from the slow_rbcs_hot deck gives back 0.7 GHz at the top code, of emp and emn 0.3 GHz, and of all wiring 4.7 GHz, most of it on midp and midn (see the layout page). Attempt 4 changes the thermal step not at all, so the overlap over 2 to 3 GHz was set by the output pair's and cascodes' self-heating and by the simulator's sign error, not by the wiring. None of the attempts is kept, and the band was moved instead.
