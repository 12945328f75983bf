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

Every figure below holds at the five sign-off corners, which take process, resistors, capacitors and HBTs together to their slow or fast ends at both ends of supply and temperature (tt at 3.3 V and 27 °C, slow at 2.97 V, fast at 3.63 V, each at −20 and 85 °C). Crossings of these corners are listed on the crossings page.

## Electrical characteristics

Figures from `signoff run signoff/faiga.toml` of 2026-12-21 on the extracted core. The worst corner and its margin to the limit are given for each row; the typical column is tt. THD and the wake-up time are specified on the schematic and are met on the extracted core as well.

The curves below are drawn from the same run at tt by `make datasheet`, which redraws every plot from the last run. The code-change curve comes from the last `make codestep` run (schematic core), and the eye from `make eye`, which `make datasheet` runs.

| Parameter | Condition | Limit | Typical | Worst | Worst at | Margin |
|---|---|---|---|---|---|---|
| gain at 1 GHz, code 31 | | at least 15 dB | 23.14 dB | 21.69 dB | slow_hot | 6.69 dB |
| gain at 1 GHz, code 0 | | at most 0 dB | −2.47 dB | −1.35 dB | slow_cold | 1.35 dB |
| gain range, PAM-4 transient | code 31 then 0 through the pins | at least 15 dB | 23.79 dB | 22.11 dB | slow_hot | 7.11 dB |
| −3 dB bandwidth, code 31 | | at least 20 GHz | 30.00 GHz | 21.21 GHz | slow_hot | 1.21 GHz |
| −3 dB bandwidth, code 16 | | at least 20 GHz | 30.52 GHz | 21.68 GHz | slow_hot | 1.68 GHz |
| −3 dB bandwidth, code 0 | | at least 20 GHz | 32.91 GHz | 23.61 GHz | slow_hot | 3.61 GHz |
| group-delay variation, code 31 | 0.3 to 20 GHz | at most 6 ps | 2.70 ps | 3.26 ps | fast_cold | 2.74 ps |
| group-delay variation, code 16 | 0.3 to 20 GHz | at most 6 ps | 3.47 ps | 4.30 ps | fast_cold | 1.70 ps |
| group-delay variation, code 0 | 0.3 to 20 GHz | at most 6 ps | 3.40 ps | 3.90 ps | slow_cold | 2.10 ps |
| input-referred noise, code 31 | 10 GHz, differential, source excluded | at most 4 nV/√Hz | 3.36 nV/√Hz | 3.91 nV/√Hz | slow_hot | 0.09 nV/√Hz |
| THD, code 31 | 2 GHz, 400 mVppd out | at most −30 dBc | −46.2 dBc | −45.7 dBc | slow_hot | 15.7 dB |
| THD, code 16 | 2 GHz, 400 mVppd out | at most −30 dBc | −46.2 dBc | −45.8 dBc | slow_hot | 15.8 dB |
| THD, code 0 | 2 GHz, 400 mVppd out | at most −30 dBc | −38.0 dBc | −35.3 dBc | fast_cold | 5.3 dB |
| wake-up, gain within 0.5 dB of final | codes 31, 16, 0 | at most 100 ns | 48 ns | 53 ns | slow_cold | 47 ns |
| supply power | powered up | at most 250 mW | 239.5 mW | 239.5 mW | tt only | 10.5 mW |
| supply current in power-down | 85 °C, bench reference excluded | at most 50 µA | | 0.44 µA | slow_cold at 85 °C | 49.6 µA |
| largest HBT collector-emitter voltage | every state, 0.64 Vppd input | at most 1.6 V | 1.447 V | 1.474 V | slow_cold | 0.126 V |
| least Rollett μ, differential | 10 MHz to 100 GHz, every code | at least 1 | 1.051 | 1.040 | fast_cold | 0.040 |
| gain at 1 GHz, code 0, mismatch | 30 fixed-seed samples at tt | at most 0 dB | | −0.74 dB | sample 4 | 0.74 dB |
| model against transistors | gain at 1 GHz, every code | at most 0.5 dB | 0.0022 dB | 0.0043 dB | slow_cold | 0.496 dB |
| group-delay difference, step response against AC | 2 to 3 GHz, worst code | at most 0.1 ps | 0.106 ps | 0.150 ps | fast_cold | missed by 0.050 ps |

Stretch figures, which gate nothing: the bandwidth stays below the 25 GHz stretch goal at slow_hot at every code (21.21, 21.68 and 23.61 GHz), and the untrimmed output offset is given under Offset.

## Gain against code and frequency

The gain runs from −2.47 dB at code 0 to 23.14 dB at code 31 at tt. The step is 2.1 dB from code 0 to 1 and falls to 0.06 dB from code 30 to 31, because the steering law is exponential in the control difference and the top codes leave the steering devices almost off. The curve below is the loaded gain at 1 GHz from the model bench's AC of the whole macro at tt, with the model's gain over it.

![gain against code](plots/gain_code.png)

The group delay below 3 GHz is taken from a small-signal step response of the macro, because ngspice's AC stamps the HBT self-heating with the wrong sign. The low-frequency gain lies 0.30 to 0.50 dB above the 1 GHz gain at tt (0.37, 0.50 and 0.30 dB at codes 31, 16 and 0), from the devices' self-heating with a time constant near 5.7 ns, which a long PAM-4 run shows as a slow tail.

![gain](plots/gain.png)
![group delay](plots/group_delay.png)

## Return loss

From the sp bench of the same run at tt, macro alone between 50 Ω ports. Sdd11 is −15.2 dB or better up to 20 GHz at codes 31, 16 and 0 (worst −15.26 dB at code 31, at 20 GHz). The outputs are open collectors with a 1 kΩ back-termination, so without the next stage's 50 Ω load Sdd22 is −0.70 dB at 20 GHz. The back-termination is there for stability (μ above 1 at every code), and the output match is set by the load.

![return loss](plots/return_loss.png)

## Noise

The input-referred noise density at code 31 and 10 GHz is 3.36 nV/√Hz at tt and 3.91 nV/√Hz at slow_hot (source EMF, source resistors noiseless). The output noise density at 10 GHz is 23.4 nV/√Hz at code 31 and 19.2 nV/√Hz at code 0 at tt, so at the low codes the noise that arises after the steering sets the output noise.

![noise](plots/noise.png)

## Power-down and wake-up

With pd high every sink and mirror is off, the supply current is below 0.5 µA at 85 °C, and both outputs are pulled to vcc by the load. The input common mode must still be held by the driving stage. On the fall of pd the bias mirror charges vbn through a 0.5 mA boost, and the DAC holds the tails off until its unit current has reached about two thirds of its final value, so the control difference is in place before any tail conducts. The gain then approaches its final value from below: it is within 0.5 dB of final 48 ns after the release at tt and 53 ns at slow_cold, and the largest period amplitude after release lies at most 0.013 dB above its final value (wakeup bench, fast_cold, code 0).

![wake-up](plots/wakeup.png)

## Gain change

After a code change the gain moves within the first nanosecond and then creeps to its final value with the self-heating of the steering devices. `make codestep` runs all five gain pins switched together with 50 ps edges and a 1 GHz tone of fixed level (400 mVppd out at code 31) on the schematic core at tt. From 31 to 0 the gain is 2.09 dB above its final value 2 ns after the change (the period centred at 2 ns) and stays within 0.5 dB from 10 ns on. From 0 to 31 it is 0.09 dB below its final value at 2 ns and within 0.5 dB after 1 ns. A receiver that adapts the gain must therefore wait about 10 ns after a large step down before judging the new level.

![code change](plots/code_step.png)

## Offset

The output offset is not trimmed. At code 31, 30 fixed-seed mismatch samples at tt on the extracted core put the mean ± 3σ of the differential output offset at −346.8 to 349.6 mV, against ±50 mV, which the specification reports as a stretch figure. Referred to the input this is about 24 mV. The cause is the kit's HBT mismatch model, which draws every npn13G2 instance's emitter area with its own 10% sigma whatever its size, so matching improves only with the number of instances. A DC-coupled receiver must cancel the offset in its slicer or with an offset loop around the macro.

## Model

`model/faiga.sv` is the real-number SystemVerilog view for chip simulations (Icarus, `-g2012`), with the macro's pins and the signal pins, supply and iref as real ports. `doc/model.md` gives its equations, its parameter file and its testbenches. At each corner the model bench composes its parameters from block runs: the control difference at the core's pins from a DC run of bias mirror, DAC and core wired in the bench, the gain of input buffer and core swept against that difference, poles, delay, the self-heating tail from step responses, the output noise of every code from .noise, and the wake-up from its own transient at code 0. The bench then runs the model at every code against the macro's AC through the top level. `model/faiga_tt.params` holds the tt parameters of the run above.

| Corner | Largest gain difference, every code | Output noise at 10 GHz, code 0, model / transistors | Code 31, model / transistors | Wake-up, model bench |
|---|---|---|---|---|
| tt | 0.0022 dB | 19.6 / 19.2 nV/√Hz | 23.9 / 23.4 nV/√Hz | 48 ns |
| slow_cold | 0.0043 dB | 21.0 / 20.5 nV/√Hz | 24.9 / 24.4 nV/√Hz | 53 ns |
| slow_hot | 0.0015 dB | 19.1 / 18.8 nV/√Hz | 23.5 / 23.2 nV/√Hz | 52 ns |
| fast_cold | 0.0029 dB | 19.6 / 19.2 nV/√Hz | 23.7 / 23.2 nV/√Hz | 44 ns |
| fast_hot | 0.0009 dB | 17.8 / 17.4 nV/√Hz | 22.5 / 22.0 nV/√Hz | 44 ns |

The model's gain agrees with the transistors within 0.005 dB at every code and corner (row model_gain, at most 0.5 dB). Its output noise, read from 82 ns of the model's own output by a Welch estimate over 8 to 12 GHz, lies about 2% above the transistors' .noise at codes 0 and 31. The offset is the same at every corner because the bench draws the noise with the same seed, and it lies within the estimate's scatter: eight seeds at tt and code 31 gave 0.93 to 1.02 of the model's set density, 3% standard deviation. The model is linear: it has no compression, so THD and large-signal behaviour come from the transistor benches. A code change takes effect at once in the model, without the thermal creep shown above. The planted fault that crosses gain3 and gain4 at the top level moves the largest difference to 6.4 to 7.8 dB over the five corners in the same run, and the row fails.

`make eye` runs the model with these parameters on a 25 GBd PAM-4 PRBS11 pattern (1040 symbols of which the first 16 are dropped, 10 ps edges, 400 mVppd out, noise on with the fixed seed 1 plus the code) at codes 31, 16 and 0.

| Code | Eye height, bottom / middle / top | Eye width, bottom / middle / top |
|---|---|---|
| 31 | 109.5 / 109.6 / 108.4 mV | 27.6 / 30.5 / 27.4 ps |
| 16 | 104.4 / 104.4 / 102.4 mV | 27.5 / 29.9 / 27.2 ps |
| 0 | 110.1 / 110.5 / 113.1 mV | 28.0 / 31.0 / 28.2 ps |

![PAM-4 eyes of the model](plots/eye.png)

## Layout

The drawn core is 222 µm wide and 202.5 µm tall, mirror-symmetric about its vertical axis, with the signal running from bufp and bufn at the bottom to outp and outn at the top and the control and bias nets entering from the sides. It is DRC-clean in the kit's KLayout deck, matches its schematic in LVS, and its extraction gives core_bw_top of 21.21 GHz at slow_hot (`signoff run signoff/faiga_core.toml`, same day). The layout page gives the floorplan, matching, wire resistances and extracted capacitances.

![core layout](plots/core_layout.png)

## Open items

Two figures stay unmet after four recorded attempts each and are printed on the pending list with their best figures. The group-delay difference between the step response and AC over 2 to 3 GHz is 0.150 ps at fast_cold against 0.1 ps, because ngspice's AC carries the HBT self-heating term with the wrong sign and that error is still this large at 2 GHz (the note on self-heating in AC and transient). The group-delay variation at code 0 is 6.08 ps at the fast_rwcs_cold crossing (fast transistors, slow passives, 3.63 V, −20 °C) against 6 ps; the sign-off corners meet it with 2.1 ps to spare (the crossings page and the note on the crossing group delay). The stretch goals, 25 GHz of extracted bandwidth and ±50 mV of untrimmed offset, are not met.
