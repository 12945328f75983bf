# FAIGA

FAIGA is a differential variable-gain amplifier hard macro on IHP SG13G2 for the receive path of a 50 Gbit/s PAM-4 optical link. It sits between the transimpedance amplifier and the slicer and sets the signal level over a 5-bit gain code. Gain is controlled by current steering in the cascode of a degenerated HBT pair: beside each cascode device a parallel HBT, with its base on a control voltage, takes part of the signal current to vcc. A replica steering branch injects the DC current that steering removes, so the output common mode holds at every code. An offset-cancellation loop, enabled by the pin ocen, senses the outputs, integrates their difference and returns a correction current into the gain cell's outputs, after the steering. npn13G2 HBTs carry the signal, and sg13_hv MOS devices form the sinks, switches, control DAC, offset loop and pin buffers.

```
 inp/inn ──► input buffer ──► gain cell ────── midp/midn ──► output stage ─────┬──► outp/outn
 50 Ω/side    2 × 50 Ω rppd    degenerated pair      ▲        followers into    │   1 kΩ back-termination
 vcc-0.3 V    followers        cascode + steering    │ 1 kΩ   cascoded CML      │   load 50 Ω + 40 fF per side
                               + CM compensation     │        ▲ vcas2           │
                                   ▲ vcas ▲ vctrl    │ injp/injn                │ sense legs
                                   │      │     offset loop: integrator, ◄──────┘
                                   │      │     correction pair ◄── ocen
 gain[4:0] ─► control DAC ─────────┴──────┘               │
              PTAT unit, binary units steered to vctrl    │
 iref, pd ──► bias mirror ── vbn to every sink, iref_dac, vcas2
```

All circuits are hand-written SPICE subcircuits in `circuits/`, one block a file. The gain cell and the output stage form one drawn core, faiga_core, laid out by `layout/faiga_core.py` from the kit's PCells. The core is DRC-clean, matches its schematic in LVS and is simulated from its capacitance extraction in every row; the input buffer, bias mirror, DAC and offset loop stay on the schematic with estimated wire loads.

![core layout](doc/plots/core_layout.png)

## Results

Figures from the `signoff run signoff/faiga.toml` of the clean-clone CI run of d5ae56c on 2026-12-22 (ngspice 45, IHP SG13G2 0.3.0): the core from its extracted layout, the input buffer, bias mirror, DAC and offset loop on the schematic, so signoff calls every figure one on the schematic. The worst corner is given where a row runs at five corners. The rows after the untrimmed offset are the project's own: the Vce invariant at both ends of the supply with the largest input, the bottom-code gain in each of 30 fixed-seed mismatch samples, the offset loop's rows, a typical-corner copy of the model row for its planted fault, and the agreement of the step response with AC in the ac bench.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain range in a PAM-4 transient, whole macro, typical corner | at least 15 dB | 23.768 dB | tt | met |
| Gain range in a PAM-4 transient, whole macro | at least 15 dB | 22.081 dB | slow_hot | met |
| Gain at 1 GHz, top code | at least 15 dB | 21.594 dB | slow_hot | met |
| Gain at 1 GHz, bottom code | at most 0 dB | -1.4439 dB | slow_cold | met |
| -3 dB bandwidth, top code | at least 20 GHz | 20.51 GHz | slow_hot | met |
| -3 dB bandwidth, middle code | at least 20 GHz | 21.05 GHz | slow_hot | met |
| -3 dB bandwidth, bottom code | at least 20 GHz | 24.229 GHz | slow_hot | met |
| Stretch: -3 dB bandwidth, top code, extracted | at least 25 GHz | 20.51 GHz | slow_hot | missed, stretch |
| Stretch: -3 dB bandwidth, middle code, extracted | at least 25 GHz | 21.05 GHz | slow_hot | missed, stretch |
| Stretch: -3 dB bandwidth, bottom code, extracted | at least 25 GHz | 24.229 GHz | slow_hot | missed, stretch |
| Group-delay variation 0.3 to 20 GHz, top code | at most 6 ps | 2.4047 ps | fast_cold | met |
| Group-delay variation 0.3 to 20 GHz, middle code | at most 6 ps | 3.3607 ps | fast_cold | met |
| Group-delay variation 0.3 to 20 GHz, bottom code | at most 6 ps | 3.7409 ps | slow_cold | met |
| Input-referred noise at 10 GHz, top code, differential, source excluded | at most 4 nV/rtHz | 3.9498 nV/rtHz | slow_hot | met |
| THD at 400 mVppd output, 2 GHz, top code | at most -30 dBc | -45.621 dBc | slow_hot | met |
| THD at 400 mVppd output, 2 GHz, middle code | at most -30 dBc | -45.638 dBc | slow_hot | met |
| THD at 400 mVppd output, 2 GHz, bottom code | at most -30 dBc | -35.312 dBc | fast_cold | met |
| Gain within 0.5 dB of final after power-down release | at most 100 ns | 55 ns | slow_cold | met |
| Supply power, powered up, typical | at most 250 mW | 243.93 mW | tt | met |
| Supply current in power-down at 85 C, bench reference excluded | at most 50 uA | 0.45565 uA | slow_cold temp=85 | met |
| Largest collector-emitter voltage of any HBT, in every state | at most 1.6 V | 1.4475 V | fast_cold | met |
| Least Rollett mu of the differential two-port, 10 MHz to 100 GHz, every code | at least 1 | 1.046 | fast_cold | met |
| Largest gain difference between the model and the transistors, every code | at most 0.5 dB | 0.0043774 dB | slow_cold | met |
| Untrimmed differential output offset, top code, mean and 3 sigma, reported | at least -50 mV, at most 50 mV | -295.22 mV | tt, 3sigma of 30 samples | missed, stretch |
| Largest collector-emitter voltage of any HBT, every state, 0.76 Vppd input, both ends of the supply at each corner | at most 1.6 V | 1.5113 V | slow_cold vdd=3.63 | met |
| Gain at 1 GHz, bottom code, every fixed-seed mismatch sample | at most 0 dB | -1.3327 dB | tt sample 10 | met |
| Differential output offset with the offset loop on, top code, every fixed-seed mismatch sample | at least -20 mV, at most 20 mV | 7.4156 mV | tt sample 19 | met |
| Differential output offset with the offset loop on, middle code, every fixed-seed mismatch sample | at least -20 mV, at most 20 mV | 6.7546 mV | tt sample 19 | met |
| Differential output offset with the offset loop on, bottom code, every fixed-seed mismatch sample | at least -20 mV, at most 20 mV | 7.0974 mV | tt sample 19 | met |
| High-pass corner with the offset loop on, from the decay after a dc input step, codes 31, 16 and 0 | at most 100 kHz | 21.53 kHz | fast_cold | met |
| Phase margin of the offset loop, codes 31 and 0 | at least 60 deg | 90.218 deg | fast_cold | met |
| Output offset 50 us after release from power-down against its settled value, 25 mV DC at the source, top code | at least -20 mV, at most 20 mV | 11.164 mV | slow_hot | met |
| Largest gain difference between the model and the transistors, every code, typical corner | at most 0.5 dB | 0.002237 dB | tt | met |
| Group-delay difference between the step response and AC, 5 to 6 GHz, worst code | at most 0.1 ps | 0.024253 ps | fast_cold | met |

The core's own configuration, `signoff run signoff/faiga_core.toml` of the same run, passes DRC, LVS and extraction, catches its planted layout fault and gives core_bw_top of 20.51 GHz at slow_hot (at least 20 GHz), driven through the input buffer and bias and loaded as in the macro. It also prints the extracted capacitance of the budgeted nets against the wire budget as stretch rows; the layout notes list them.

The offset loop brings the output offset from σ = 97, 135 and 73 mV untrimmed at codes 31, 16 and 0 to at most 7.5 mV in every one of 30 samples, with a high-pass corner of at most 21.5 kHz and a phase margin of 90°, and the offset settles within 11.2 mV of its final value 50 µs after release from power-down. Every locked row is met with the loop on. The loop costs 4.4 mW at tt, within its 5 mW budget, but more than its budget elsewhere: 0.68 GHz of top-code bandwidth at slow_hot (0.25 GHz budgeted) and 0.038 nV/√Hz of input noise at slow_hot (0.02 budgeted), against the sign-off run of 2026-12-21 before the loop (21.21 GHz and 3.912 nV/√Hz, extracted core, both with the output followers' former 10 ohm collector resistor); the note on the offset loop's cost gives the cause and the attempts.

The pending list `signoff/pending` holds what is not met or not built: three crossings outside the sign-off corners that miss a limit (group-delay variation at code 0 at fast_rwcs_cold, 6.53 ps against 6 ps, which already missed with 6.08 ps before the offset loop after four recorded attempts; bandwidth at slow_rbcs_hot, 19.09 GHz against 20 GHz; input-referred noise at code 31 at slow_rbcs_hot, 4.30 nV/√Hz against 4 nV/√Hz; see the crossings page), the loop's budget overrun above, the model's offset loop, and the later steps (gain law in even steps, the other blocks drawn, the drawn macro). Every part of the specification is built. The group-delay overlap row, which missed over 2 to 3 GHz because of AC's own thermal error there, is met over 5 to 6 GHz with the splice moved up (see the note on self-heating in AC and transient). The stretch rows (bandwidth at least 25 GHz, and the untrimmed offset) gate nothing and are printed by the run. On release from power-down the largest period amplitude lies at most 0.027 dB above its final value (wakeup.overshoot_db, fast_cold), so the gain approaches its final value from below.

The plots below come from the same run at tt, with the extracted core, and `doc/datasheet.md` holds the rest. The gain against code is the loaded gain at 1 GHz from the model bench's AC of the whole macro, with the model's gain over it. The steps are near 2 dB at the low codes and small at the top, because the steering law is exponential in the control difference and the top codes are held fully unsteered. Group delay is plotted from 10 MHz, so the self-heating doublet near 30 MHz shows below the 0.3 GHz edge of the group-delay row. The plot takes group delay below 6 GHz from the ac bench's spliced curve, because ngspice's AC analysis gets the HBT thermal feedback wrong (see the failure note on self-heating in AC and transient).

![gain](doc/plots/gain.png)
![group delay](doc/plots/group_delay.png)
![gain against code](doc/plots/gain_code.png)
![wake-up](doc/plots/wakeup.png)

## Set-up and use

The project needs `signoff` (the sign-off command on the machine), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3) for the layout script, Magic and netgen for the checks that signoff runs, Icarus Verilog 13 (`iverilog`, `vvp`) for the model, GNU make and Python 3. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

On a fresh machine these two commands do all the set-up. The first runs the main job, the whole-circuit PAM-4 transient at the typical corner. The second installs the Python packages in `build/venv`, runs the model's self-checking testbench and runs the tests of the measurement code and the model.

```
make typical
make test
```

`make layout` draws the core into `build/gds/faiga_core.gds`. `make signoff` runs the core's configuration (DRC, LVS, extraction, its bandwidth row, the wire budget and the planted layout fault) and then every row of the macro at every corner, the mismatch samples and the three planted circuit faults. `make test` runs the model's self-checking testbench (`make model-check` alone) and the tests of the measurement code. `make blocks` runs each block's own bench at typical, and `make corners` at every corner. `make crossings` runs them and the macro's ac and thd benches at the crossings of supply, temperature, transistors and passives that the sign-off corners leave out, with the results in `doc/crossings.md`. `make codestep` runs the code-change bench through `scripts/run_block.sh` on the schematic at `CORNER` (tt unless given) and draws its plot. `make model-params` copies the model bench's tt parameters of the last sign-off run into `model/faiga_tt.params`, and `make eye` draws the model's PAM-4 eyes from that file (see the model page). `make plots` redraws the main plots from the last sign-off run and the core picture from the GDS, and `make datasheet` adds return loss, noise, the code change and the eye, and prints the worst Sdd11 and Sdd22 up to 20 GHz at codes 31, 16 and 0. They read the sign-off benches from `RUNS/BENCH/CORNER` (`RUNS` is build/signoff/faiga/spec unless given), the noise spectra from `NOISE_RUN` (the noise bench of `RUNS` unless given) and the code change from build/blocks/codestep/CORNER, and do not rerun them. Each plot's title names the run that made it, its day and corner, and whether the core was extracted or on the schematic. CI runs `.ci/run`, which calls `make test`, draws the core and runs `signoff run` on each configuration in `signoff/`.

`.ci/run` in a clean clone with an empty HOME and nothing beside it took 1326 s on 8 cores on 2026-12-22 at d5ae56c, within the 30-minute aim (make test with the model's testbench and 146 tests passed; SIGNOFF PASS for faiga, its rows in 1024 s and the three planted circuit faults caught in 208 s; SIGNOFF PASS for faiga_core; the lock was not compared, as the clone has none beside it). The results table above, the datasheet and its plots come from that run. The last clean-clone run, at 83f275e on 2026-12-22, which changed only documents, plots, the typical model parameters and the form of one branch in `measure/step.py`, took 1488 s and passed with every figure equal. CI runs signoff on eight jobs (`-j 8`): eight copies of one deck took 14.0 s side by side against 12.9 s for one alone on this machine. The model bench runs its seven decks side by side, the wake-up bench releases pd at 5 ns instead of 20 ns, the thd bench's amplitude correction runs 4 ns at 4 ps steps, and the decks with many operating points (sp, the offset, match and offset-loop benches) let plain Newton stop after 100 iterations, where the project's options allow 500, which every deck of the model bench needs at fast_hot. In runs at tt the model, wake-up and operating-point changes left every figure unchanged (the operating-point change also at the other four corners for sp), and the thd change moved THD by at most 0.014 dB. The stress bench keeps its 180 ns: a timeline of 125 ns gave 1.265 V at tt instead of 1.478 V (8aa664b, 0.64 Vppd input), because the output followers reach their peak only about 55 ns after the first release.

The five longest benches in that CI run, where eight jobs share the machine, with the wall time of each run folder from its files' times:

| Bench | Runs | Wall time a run (s) |
|---|---|---|
| model (seven decks side by side) | five corners | 288 to 379 |
| sp | five corners | 68 to 358 |
| stress | vce_max at the five corners, vce_supply_ends at both supply ends of each | 121 to 307 |
| wakeup | five corners | 121 to 152 |
| thd | five corners | 92 to 107 |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.3 V ±10% | single supply |
| inp, inn | input | common mode vcc − 0.3 V | 50 Ω per side source, DC-coupled, 100 Ω differential termination |
| outp, outn | output | common mode about vcc − 0.3 V | open collectors with 1 kΩ back-termination, for 50 Ω rppd to vcc and 40 fF per side |
| gain4 … gain0 | input | 0 / vcc CMOS | code 31 is the highest gain, 0 the lowest |
| pd | input | 0 / vcc CMOS | high powers the macro down |
| ocen | input | 0 / vcc CMOS | high closes the offset loop; low holds the correction at zero, the untrimmed macro |
| iref | input | 100 µA into the pin | reference current, shunted to gnd inside in power-down |

The input common mode must be held by the driving stage in power-down too.

## Blocks

| Block | File | Ports |
|---|---|---|
| input buffer | circuits/faiga_input_buffer.spice | vcc gnd inp inn bufp bufn vbn |
| core: gain cell and output stage, drawn | circuits/faiga_core.spice, layout/faiga_core.py | vcc gnd bufp bufn outp outn vcas vctrl vcas2 vbn injp injn |
| bias mirror | circuits/faiga_bias.spice | vcc gnd iref pd vbn vcas2 iref_dac |
| control DAC | circuits/faiga_dac.spice | vcc gnd gain4 gain3 gain2 gain1 gain0 pd iref_dac vbn vcas vctrl |
| offset loop | circuits/faiga_offset.spice | vcc gnd outp outn ocen pd vbn injp injn |
| top level | circuits/faiga.spice | vcc gnd inp inn outp outn gain4 gain3 gain2 gain1 gain0 pd ocen iref |

The control DAC makes both cascode control voltages from one ladder top, so that only the code current and a PTAT offset separate vctrl from vcas. For this reason vcas comes from the DAC and not from the bias mirror. The bias mirror drives vbn through a 0.5 mA boost mirror and grounds every sink gate in power-down. After a release from power-down the DAC holds vbn low until its unit current has reached about two thirds of its final value, so the control difference is in place before any tail conducts and the gain approaches its final value from below.

## Benches and measurements

Each row's bench is a plain ngspice deck in `benches/` that drives the macro through `benches/rig.spice`: a 50 Ω per side source at vcc − 0.3 V, the load above on each output, iref from its own supply, and ocen high, so the offset loop is closed in every bench but the untrimmed offset bench. Figures that need more than a `.meas` are computed by `measure/` (gain, bandwidth and group delay, the step response's transfer function with the loop's droop carried on after the record, THD, gain range of the PAM-4 transient, wake-up time and overshoot, the high-pass corner from a decay, the loop gain's crossover and phase margin, gain settling after a code change, differential return loss, Vce of every HBT, μ through scikit-rf, and the extracted capacitance of the core's nets), which has its own tests in `tests/`. The PAM-4 PRBS7 pattern is written by `tests/cases/make_pam4.py`. Block benches for design work are in `benches/blocks/`; the gain-cell and output-stage benches drive the core and probe its inner nets, `wire_budget.sp` runs the macro with the core's wire budget as capacitors, and `self_heating.sp` shows the AC error on one HBT stage.

| Bench | Analysis | Figures |
|---|---|---|
| function | transient, 25 GBd PAM-4, code 31 then 0 through the pins | range_db |
| ac | AC from 10 MHz and a small-signal step response, offset loop on, at codes 31, 16, 0 | gain, bandwidth, group-delay variation (step response below 6 GHz, AC above), overlap of the two over 5 to 6 GHz, lf_step_*_db (step's gain at 1 MHz over AC's at 1 GHz) |
| noise | .noise at code 31, source resistors noiseless, output and source-referred spectra written to noise.txt | vn_in_nv (source EMF), vn_pin_nv |
| thd | transient at 2 GHz, 400 mVppd output, codes 31, 16, 0 | thd_*_dbc |
| wakeup | pd release with a 1 GHz tone at codes 31, 16, 0 | settle_ns, the longest, and overshoot_db, the largest amplitude over final |
| supply | transient on, then power-down | p_on_mw, i_pd_ua |
| stress | transient through power-up, 0.76 Vppd input at codes 31 and 0, power-down and wake-up | vce_max_v |
| sp | 4-port .sp at all 32 codes | mu_min |
| offset | operating point at code 31 with the offset loop off, one mismatch sample a run | vos_mv |
| offset_loop | operating points at codes 31, 16, 0 with the loop off and on, one mismatch sample a run | open_CODE, closed_CODE |
| highpass | transient, 4 us after a dc input step at codes 31, 16, 0, loop on, no signal | corner_khz from the decay's time constant |
| loopgain | AC of the blocks wired as at the top level, loop broken at the correction currents, codes 31 and 0 | pm_deg, crossover_*_khz |
| release | transient from power-down with the integrator at zero correction, 25 mV DC at the source, code 31 | error_mv, 50 us after release, against the settled loop |
| match | AC at code 0, one mismatch sample a run | gain_bottom_db |
| model (command, `measure/model_bench.py`) | block runs of bias mirror, DAC, input buffer, core and offset loop wired in the bench and the macro's AC and .noise at every code, seven decks side by side; the model in Icarus | gain_error_db, the model's and the macro's output noise at codes 0 and 31, wake_ns, overshoot_db |
| codestep (run_block.sh, schematic) | transient at 1 GHz, every gain pin switched with 50 ps edges at 10 ns, 31 to 0 and then 0 to 31 | per direction: gain error 2 ns after the change, time to stay within 0.5 dB of the final gain |
| core (core configuration) | AC at code 31 of the macro's blocks around the core | core.bw_top_ghz |
| wiring (core configuration) | reads the extracted core netlist | capacitance of the budgeted nets and of each pair |

The codestep bench is not a sign-off row and runs on the schematic core. It sets one input level from AC at code 31, for about 400 mVppd at the output, and holds it in both runs, so the figures follow the gain alone. The gain error is the peak-to-peak amplitude of one 1 GHz period against the mean of the last ten periods. The 2 ns figure takes the period centred 2 ns after the change, and the settling time ends with the last whole period after the change that lies more than 0.5 dB off. Each run ends 40 ns after the change to take in the thermal tail of the steering devices. The sp bench's files also give the return loss. Its outputs face 50 Ω ports without the next stage's 50 Ω load, so Sdd22 there is set by the 1 kΩ back-termination and the output capacitance.

## Model

`model/faiga.sv` is the macro's real-number SystemVerilog view for chip simulations, run in Icarus (`iverilog -g2012`). Its parameters are made at each corner by the model bench from block runs, and its gain agrees with the transistors within 0.005 dB at every code and corner (model.gain_error_db, largest 0.0044 dB at slow_cold in the run above). `doc/model.md` describes its equations, parameter file, testbenches and PAM-4 eye, and `doc/datasheet.md` gives its agreement figures.

## Documents

`doc/datasheet.md` is the reference for placing the macro: pins, operating conditions, the electrical table with margins, curves, power-down and wake-up, gain settling after a code change, offset and the model's agreement. `doc/model.md` describes the model, its parameter file, the model bench and the eye. `doc/design_review.rst` holds the review findings and the rows that cover them. `doc/layout.md` describes the core's floorplan and matching, its wire resistances and its extracted capacitance against the wire budget. `doc/crossings.md` records the runs at the crossings outside the sign-off corners. `doc/failures/` holds a short note for each design failure met, with its cause, its fix and the attempts made.
