# FAIGA datasheet

FAIGA is a differential variable-gain amplifier hard macro on IHP SG13G2 for the receive path of a 50 Gbit/s PAM-4 optical link. It is placed between the transimpedance amplifier and the slicer and sets the signal level over a 5-bit gain code, with at least 15 dB of gain range, 20 GHz of bandwidth and flat group delay at every code. The gain is set by current steering in the cascode of a degenerated HBT pair: beside each cascode device a parallel HBT, its base on a control voltage from a binary DAC, takes part of the signal current to vcc. The signal path is npn13G2 throughout, and the sinks, switches, DAC and pin buffers are sg13_hv MOS. The macro has a power-down pin with a defined wake-up, and an offset-cancellation loop, enabled by the pin ocen, that senses the outputs and returns a correction current into the gain cell's outputs after the steering.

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

The gain cell and the output stage form the drawn core, faiga_core (222 × 202.5 µm). The input buffer, bias mirror, DAC and offset loop are placed as schematic blocks with estimated wire loads. Every figure below names its source: the extracted core (C-only extraction of the drawn core, the other blocks on the schematic), the schematic, or the model.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.3 V ±10% | single supply |
| inp, inn | input | common mode vcc − 0.3 V | differential signal, DC-coupled, 50 Ω per side to an internal AC-grounded tap |
| outp, outn | output | common mode vcc − 0.33 V with the load below | open collectors with 1 kΩ back-termination to vcc |
| gain4 … gain0 | input | 0 / vcc CMOS | gain code, 31 the highest gain and 0 the lowest |
| pd | input | 0 / vcc CMOS | high powers the macro down |
| ocen | input | 0 / vcc CMOS | high closes the offset loop; low holds the correction at zero |
| iref | input | 100 µA into the pin | reference current, shunted to gnd inside in power-down |

## Operating conditions

| Condition | Value |
|---|---|
| supply vcc | 2.97 to 3.63 V |
| temperature | −20 to 85 °C |
| input source | 50 Ω per side, common mode vcc − 0.3 V held by the driving stage, in power-down too |
| reference current | 100 µA into iref from a source tied to vcc |
| load | 50 Ω rppd to vcc and 40 fF cap_cmim on each output (the next stage) |
| gain code, pd and ocen | static CMOS levels, every gain pin switched together for a code change; ocen high in operation |
| largest input | 0.76 Vppd differential at the pins, at any code |

The largest input covers the level that the THD row needs at code 0 at the fast, low-supply, hot crossing (ff and bcs, 2.97 V, 85 °C): the thd bench applies 0.754 Vppd there for 400 mVppd out (`signoff sim signoff/faiga.toml thd --corner fast_hot --at vdd=2.97`, 2026-12-22, extracted core). The source sets the input level whatever the code, so the macro takes it at code 31 as well.

Every figure below holds at the five sign-off corners, which take process, resistors, capacitors and HBTs together to their slow or fast ends at both ends of supply and temperature (tt at 3.3 V and 27 °C, slow at 2.97 V, fast at 3.63 V, each at −20 and 85 °C). Crossings of these corners are listed on the crossings page.

## Electrical characteristics

Figures from `signoff run signoff/faiga.toml` in the clean-clone CI run of d5ae56c on 2026-12-22, the core extracted and the input buffer, bias mirror, DAC and offset loop on the schematic. The worst corner and its margin to the limit are given for each row; the typical column is tt. THD and the wake-up time are specified on the schematic and are met on the extracted core as well.

The curves below are drawn from the same run at tt by `make datasheet`, which redraws every plot from the last run. The code-change curve comes from the last `make codestep` run (schematic core, 2026-12-21, before the offset loop was added; the step with the new gain law is rerun in a later step), and the eye from `make eye`, which `make datasheet` runs.

| Parameter | Condition | Limit | Typical | Worst | Worst at | Margin |
|---|---|---|---|---|---|---|
| gain at 1 GHz, code 31 |  | at least 15 dB | 23.05 dB | 21.59 dB | slow_hot | 6.59 dB |
| gain at 1 GHz, code 0 |  | at most 0 dB | −2.56 dB | −1.44 dB | slow_cold | 1.44 dB |
| gain range, PAM-4 transient | code 31 then 0 through the pins | at least 15 dB | 23.77 dB | 22.08 dB | slow_hot | 7.08 dB |
| −3 dB bandwidth, code 31 |  | at least 20 GHz | 29.28 GHz | 20.51 GHz | slow_hot | 0.51 GHz |
| −3 dB bandwidth, code 16 |  | at least 20 GHz | 29.90 GHz | 21.05 GHz | slow_hot | 1.05 GHz |
| −3 dB bandwidth, code 0 |  | at least 20 GHz | 34.52 GHz | 24.23 GHz | slow_hot | 4.23 GHz |
| group-delay variation, code 31 | 0.3 to 20 GHz | at most 6 ps | 1.71 ps | 2.40 ps | fast_cold | 3.60 ps |
| group-delay variation, code 16 | 0.3 to 20 GHz | at most 6 ps | 2.42 ps | 3.36 ps | fast_cold | 2.64 ps |
| group-delay variation, code 0 | 0.3 to 20 GHz | at most 6 ps | 3.40 ps | 3.74 ps | slow_cold | 2.26 ps |
| input-referred noise, code 31 | 10 GHz, differential, source excluded | at most 4 nV/√Hz | 3.39 nV/√Hz | 3.95 nV/√Hz | slow_hot | 0.05 nV/√Hz |
| THD, code 31 | 2 GHz, 400 mVppd out | at most −30 dBc | −46.1 dBc | −45.6 dBc | slow_hot | 15.6 dB |
| THD, code 16 | 2 GHz, 400 mVppd out | at most −30 dBc | −46.1 dBc | −45.6 dBc | slow_hot | 15.6 dB |
| THD, code 0 | 2 GHz, 400 mVppd out | at most −30 dBc | −38.0 dBc | −35.3 dBc | fast_cold | 5.3 dB |
| wake-up, gain within 0.5 dB of final | codes 31, 16, 0 | at most 100 ns | 50 ns | 55 ns | slow_cold | 45 ns |
| supply power | powered up | at most 250 mW | 243.9 mW | 243.9 mW | tt only | 6.1 mW |
| supply current in power-down | 85 °C, bench reference excluded | at most 50 µA |  | 0.46 µA | slow_cold at 85 °C | 49.54 µA |
| largest HBT collector-emitter voltage | every state, 0.76 Vppd input | at most 1.6 V | 1.418 V | 1.448 V | fast_cold | 0.152 V |
| largest HBT collector-emitter voltage, supply ends | every state, 0.76 Vppd input, 2.97 and 3.63 V at each corner | at most 1.6 V | 1.448 V | 1.511 V | slow_cold at 3.63 V | 0.089 V |
| least Rollett μ, differential | 10 MHz to 100 GHz, every code | at least 1 | 1.058 | 1.046 | fast_cold | 0.046 |
| gain at 1 GHz, code 0, mismatch | 30 fixed-seed samples at tt | at most 0 dB |  | −1.33 dB | sample 10 | 1.33 dB |
| output offset, offset loop on, code 31 | 30 fixed-seed samples at tt | within ±20 mV |  | 7.42 mV | sample 19 | 12.58 mV |
| output offset, offset loop on, code 16 | 30 fixed-seed samples at tt | within ±20 mV |  | 6.75 mV | sample 19 | 13.25 mV |
| output offset, offset loop on, code 0 | 30 fixed-seed samples at tt | within ±20 mV |  | 7.10 mV | sample 19 | 12.90 mV |
| high-pass corner, offset loop on | codes 31, 16, 0, decay after a DC input step | at most 100 kHz | 15.0 kHz | 21.5 kHz | fast_cold | 78.5 kHz |
| offset loop phase margin | codes 31 and 0 | at least 60° | 90.3° | 90.2° | fast_cold | 30.2° |
| offset 50 µs after release from power-down | code 31, 25 mV DC at the source, against settled | within ±20 mV | 3.9 mV | 11.2 mV | slow_hot | 8.8 mV |
| model against transistors | gain at 1 GHz, every code | at most 0.5 dB | 0.0022 dB | 0.0044 dB | slow_cold | 0.4956 dB |
| group-delay difference, step response against AC | 5 to 6 GHz, worst code | at most 0.1 ps | 0.016 ps | 0.024 ps | fast_cold | 0.076 ps |

Stretch figures, which gate nothing: the bandwidth stays below the 25 GHz stretch goal at slow_hot at every code (20.51, 21.05 and 24.23 GHz), and the untrimmed output offset is given under Offset.

## Gain against code and frequency

The gain runs from −2.56 dB at code 0 to 23.05 dB at code 31 at tt. The step is 2.1 dB from code 0 to 1 and falls to 0.06 dB from code 30 to 31, because the steering law is exponential in the control difference and the top codes leave the steering devices almost off. The curve below is the loaded gain at 1 GHz from the model bench's AC of the whole macro at tt, with the model's gain over it.

![gain against code](plots/gain_code.png)

The group delay below 6 GHz is taken from a small-signal step response of the macro with ocen high, as the macro runs, because ngspice's AC stamps the HBT self-heating with the wrong sign. The loop's high-pass corner droops the 41 ns record by less than 1%; the measurement fits the record's last 20 ns with that droop and one settling exponential and carries both on after the record. The low-frequency gain, read from the same step response at 1 MHz, lies 0.34 to 0.53 dB (0.42, 0.53 and 0.34 dB at codes 31, 16 and 0) above the 1 GHz gain at tt, from the devices' self-heating with a time constant near 5.7 ns, which a long PAM-4 run shows as a slow tail.

![gain](plots/gain.png)
![group delay](plots/group_delay.png)

## Return loss

From the sp bench of the same run at tt, macro alone between 50 Ω ports. Sdd11 is −15.2 dB or better up to 20 GHz at codes 31, 16 and 0 (worst −15.26 dB at code 31, at 20 GHz). The outputs are open collectors with a 1 kΩ back-termination, so without the next stage's 50 Ω load Sdd22 is −0.78 dB at 20 GHz. The back-termination is there for stability (μ above 1 at every code), and the output match is set by the load.

![return loss](plots/return_loss.png)

## Noise

The input-referred noise density at code 31 and 10 GHz is 3.39 nV/√Hz at tt and 3.95 nV/√Hz at slow_hot (source EMF, source resistors noiseless). The output noise density at 10 GHz is 22.8 nV/√Hz at code 31 and 18.8 nV/√Hz at code 0 at tt (the model bench's .noise of the macro), so at the low codes the noise that arises after the steering sets the output noise.

![noise](plots/noise.png)

## Power-down and wake-up

With pd high every sink and mirror is off, the offset loop's transconductors and correction pair are off with its capacitors floating, the supply current is below 0.5 µA at 85 °C, and both outputs are pulled to vcc by the load. The input common mode must still be held by the driving stage. On the fall of pd the bias mirror charges vbn through a 0.5 mA boost, and the DAC holds the tails off until its unit current has reached about two thirds of its final value, so the control difference is in place before any tail conducts. The gain then approaches its final value from below: it is within 0.5 dB of final 50 ns after the release at tt and 55 ns at slow_cold, and the largest period amplitude after release lies at most 0.027 dB above its final value (wakeup bench, fast_cold).

![wake-up](plots/wakeup.png)

## Gain change

After a code change the gain moves within the first nanosecond and then creeps to its final value with the self-heating of the steering devices. `make codestep` runs all five gain pins switched together with 50 ps edges and a 1 GHz tone of fixed level (400 mVppd out at code 31) on the schematic core at tt, in a run made before the offset loop was added. From 31 to 0 the gain is 2.09 dB above its final value 2 ns after the change (the period centred at 2 ns) and stays within 0.5 dB from 10 ns on. From 0 to 31 it is 0.09 dB below its final value at 2 ns and within 0.5 dB after 1 ns. A receiver that adapts the gain must therefore wait about 10 ns after a large step down before judging the new level.

![code change](plots/code_step.png)

## Offset and the offset loop

Without correction the differential output offset is set by device mismatch. The kit draws every npn13G2 instance's emitter area with its own 10% sigma whatever its size, so matching improves only with the number of instances. In 30 fixed-seed mismatch samples at tt (offset_loop bench, clean-clone CI run of d5ae56c on 2026-12-22, extracted core) the untrimmed offset has σ = 97 mV at code 31, 135 mV at code 16 and 73 mV at code 0, with the worst sample at −354 mV. The locked row on the untrimmed offset at code 31 (ocen low) gives a mean ± 3σ of −295 to +295 mV, against ±50 mV, which the specification reports as a stretch figure.

With ocen high the offset loop senses outp and outn through 48 kΩ rppd legs, integrates their difference on 38 pF of cap_cmim per side and returns a differential current into the gain cell's outputs through 1 kΩ in the core, after the steering. Its range covers at least ±430 mV of output offset at every corner (433 mV at slow_hot, `benches/blocks/offset_loop.sp` through `scripts/run_block.sh`, schematic). The offset left with the loop on is set by the loop's own input pair.

| Code | Untrimmed, σ (mV) | Loop on, worst of 30 samples (mV) | Loop on, σ (mV) | High-pass corner, tt / worst (kHz) |
|---|---|---|---|---|
| 31 | 97 | 7.42 | 3.4 | 13.2 / 17.1 (fast_cold) |
| 16 | 135 | 6.75 | 3.4 | 14.5 / 19.9 (fast_cold) |
| 0 | 73 | 7.10 | 3.4 | 15.0 / 21.5 (fast_cold) |

The high-pass corner is taken from the decay of the output after a DC step at the input, at every corner, because ngspice's AC carries the HBT self-heating with the wrong sign at these frequencies. It lies between 9.4 kHz (slow_hot, code 31) and 21.5 kHz (fast_cold, code 0), far below the 100 kHz limit, so a 25 GBd PAM-4 pattern's longest runs droop by well under 0.1%. The loop's phase margin is 90.2° or more at codes 31 and 0 at every corner (loop-gain probe, loop broken at the correction currents), with a single integrator pole and no other pole below 100 MHz; AC's thermal error moves the loop gain at the crossover by up to 16% and its phase by less than 1°.

The loop holds its correction on the capacitors in power-down. With the integrator at zero correction and 25 mV DC at the source at code 31, the output offset lies within 11.2 mV of its settled value 50 µs after release at every corner (worst at slow_hot). An offset as large as the mismatch samples' 3σ at code 31 (about 300 mV at the output) is still more than 20 mV from its settled value 50 µs after release at tt and slow_hot, because the integrator's tail current limits how fast the correction moves. After the supply comes up the hold nodes start discharged, so the offset is trimmed only some hundreds of microseconds later, well after the 50 µs quoted for a release. Low ocen holds the correction at zero, which is the untrimmed macro.

## Model

`model/faiga.sv` is the real-number SystemVerilog view for chip simulations (Icarus, `-g2012`), with the macro's pins and the signal pins, supply and iref as real ports. It takes the ocen pin but does not model the offset loop yet: its output has no offset and no high-pass corner, which stands on the pending list as model_loop. `doc/model.md` gives its equations, its parameter file and its testbenches. At each corner the model bench composes its parameters from block runs: the control difference at the core's pins from a DC run of bias mirror, DAC, core and offset loop wired in the bench, the gain of input buffer and core swept against that difference, poles, delay, the self-heating tail from step responses, the output noise of every code from .noise, and the wake-up from its own transient at code 0. The bench then runs the model at every code against the macro's AC through the top level. `model/faiga_tt.params` holds the tt parameters of the run above.

| Corner | Largest gain difference, every code | Output noise at 10 GHz, code 0, model / transistors | Code 31, model / transistors | Wake-up, model bench |
|---|---|---|---|---|
| tt | 0.0022 dB | 19.2 / 18.8 nV/√Hz | 23.2 / 22.8 nV/√Hz | 50 ns |
| slow_cold | 0.0044 dB | 20.4 / 20.0 nV/√Hz | 24.2 / 23.8 nV/√Hz | 55 ns |
| slow_hot | 0.0015 dB | 18.6 / 18.3 nV/√Hz | 22.8 / 22.5 nV/√Hz | 54 ns |
| fast_cold | 0.0029 dB | 19.2 / 18.8 nV/√Hz | 23.1 / 22.6 nV/√Hz | 46 ns |
| fast_hot | 0.0010 dB | 17.4 / 17.1 nV/√Hz | 21.9 / 21.5 nV/√Hz | 46 ns |

The model's gain agrees with the transistors within 0.005 dB at every code and corner (row model_gain, at most 0.5 dB). Its output noise, read from 82 ns of the model's own output by a Welch estimate over 8 to 12 GHz, lies about 2% above the transistors' .noise at codes 0 and 31. The offset is the same at every corner because the bench draws the noise with the same seed, and it lies within the estimate's scatter: eight seeds at tt and code 31 gave 0.93 to 1.02 of the model's set density, 3% standard deviation. The model is linear: it has no compression, so THD and large-signal behaviour come from the transistor benches. A code change takes effect at once in the model, without the thermal creep shown above. The planted fault that crosses gain3 and gain4 at the top level moves the largest difference to 7.04 dB in the same run, where it reruns the typical-corner row alone, and the row fails.

`make eye` runs the model with these parameters on a 25 GBd PAM-4 PRBS11 pattern (1040 symbols of which the first 16 are dropped, 10 ps edges, 400 mVppd out, noise on with the fixed seed 1 plus the code) at codes 31, 16 and 0.

| Code | Eye height, bottom / middle / top | Eye width, bottom / middle / top |
|---|---|---|
| 31 | 109.5 / 109.8 / 110.6 mV | 27.0 / 30.4 / 26.8 ps |
| 16 | 104.2 / 105.8 / 104.5 mV | 27.2 / 29.7 / 27.0 ps |
| 0 | 111.1 / 110.6 / 112.6 mV | 28.3 / 31.3 / 28.6 ps |

![PAM-4 eyes of the model](plots/eye.png)

## Layout

The drawn core is 222 µm wide and 202.5 µm tall, mirror-symmetric about its vertical axis, with the signal running from bufp and bufn at the bottom to outp and outn at the top and the control and bias nets entering from the sides. It is DRC-clean in the kit's KLayout deck, matches its schematic in LVS, and its extraction gives core_bw_top of 20.51 GHz at slow_hot (`signoff run signoff/faiga_core.toml` in the same CI run, with the offset loop in the bench). The ports injp and injn, labelled at the outer edges beside vbn, take the offset loop's correction current. The layout page gives the floorplan, matching, wire resistances and extracted capacitances.

![core layout](plots/core_layout.png)

## Open items

The open items are printed on the pending list with their best figures. The model does not yet include the offset loop (model_loop). Three crossings outside the sign-off corners miss, each measured on a copy of the sign-off decks with the crossing's corner lines, extracted core: the group-delay variation at code 0 is 6.53 ps at fast_rwcs_cold (fast transistors, slow passives, 3.63 V, −20 °C) against 6 ps, after four recorded attempts before the loop (the crossings page and the note on the crossing group delay); the bandwidth at slow_rbcs_hot (slow transistors, fast passives, 2.97 V, 85 °C) is 19.09 GHz at code 31 and 19.69 GHz at code 16 against 20 GHz; and the input-referred noise at code 31 is 4.30 nV/√Hz at slow_rbcs_hot against 4 nV/√Hz. The bandwidth miss comes from the loop's injection branch (the note on the offset loop's cost), and the noise miss from the fast load resistors, which lower the gain ahead of the later stages. The loop also exceeds its budget at the sign-off corners while every row is met, which stands on the pending list as loop_budget: 0.68 GHz of bandwidth at slow_hot against 0.25 GHz, and 0.038 nV/√Hz of input noise against 0.02. The gain law in even decibel steps, the drawn bias mirror, DAC, offset loop and input buffer, and the drawn macro with its pins and abstract are later steps. The stretch goals, 25 GHz of extracted bandwidth and ±50 mV of untrimmed offset, are not met.
