# Model

`model/faiga.sv` is a real-number SystemVerilog model of the macro for chip simulations. It has the macro's pins, with `vcc`, `gnd`, `inp`, `inn`, `iref` (in amperes), `outp` and `outn` as real ports. For the code in force it computes, at a fixed internal step,

```
vd_out = gain·e^(−s·delay)·(k + sτ)/(1 + sτ)·H(s)·vd_in + H(s)·n,    H(s) = ω0²/(s² + sω0/q + ω0²)
```

with vd_in = inp − inn, k = 10^(thermal_db/20), τ = thermal_ns, ω0 = 2π·f0 and n white Gaussian noise of one-sided density noise_nv. The outputs are outp, outn = vcc − cm_drop_v ± vd_out/2. The thermal pair and the two-pole section are stepped exactly for an input that is linear between steps, and the delay reads a sample buffer with linear interpolation. A code change takes effect at the next step and keeps every state. Every state starts at rest.

With `pd` high both outputs sit at vcc − cm_pd_drop_v with zero difference, noise included. After `pd` falls, the differential output is scaled by an envelope, and the common mode moves from its power-down level to vcc − cm_drop_v along the same envelope. The envelope rises as 1 − e^(−t/τw), where τw = wake_ns / ln(1/(1 − 10^(−0.5/20))) puts it exactly 0.5 dB below 1 at wake_ns. From wake_ns on a term A·x·e^(−x) is added, with x = (t − wake_ns)/τw and A chosen so that the peak lies overshoot_db above 1. The gain is therefore within 0.5 dB of its final value from wake_ns on and not before. A model that starts with `pd` low starts awake. The `ocen` pin is accepted and has no effect yet, because the offset loop's high-pass corner is not modelled (the pending row model_loop). An unknown level on any gain pin, `pd` or `ocen` turns both outputs into NaN, and `iref` outside 80 to 120 µA gives one warning.

| Parameter | Default | Function |
|---|---|---|
| params | "" | parameter file, read at time 0; when empty, the testbench calls the `setup(path, noise, seed)` task itself |
| step_ps | 0.5 | internal time step in ps |
| noise | 1 | 1 adds the noise, 0 leaves it out |
| seed | 1 | seed of the noise draw |

The parameter file holds one `name value` pair a line, with comment lines starting with `#`. Its first line names its generator. The model stops with `$fatal` on a missing file, a missing, repeated or unknown key, a line that is not a name and a number, and an overshoot outside 0 to 0.5 dB. Per-code values are written `name.c` for c = 0 to 31.

| Name | Per code | Unit | Meaning |
|---|---|---|---|
| cm_drop_v | no | V | vcc minus the output common mode, powered up |
| cm_pd_drop_v | no | V | vcc minus each output in power-down |
| wake_ns | no | ns | time from the fall of pd until the gain stays within 0.5 dB of its final value |
| overshoot_db | no | dB | largest gain excursion above the final value after the release |
| gain | yes | V/V | differential mid-band gain |
| f0_ghz, q | yes | GHz, 1 | natural frequency and quality factor of the two-pole section |
| delay_ps | yes | ps | pure delay |
| thermal_db, thermal_ns | yes | dB, ns | low-frequency gain above the mid-band gain, and its time constant |
| noise_nv | yes | nV/rtHz | differential white noise at the input of the two-pole section |

`tests/cases/model.params` holds hand-written values of the expected kind for the testbenches (gain 0.85 at code 0 to 12 at code 31, f0 near 35 GHz, q near 0.6, 15 ps, 0.4 dB and 5 ns, 40 to 44 nV/rtHz, wake_ns 50, overshoot_db 0.01). `model/faiga_tt.params` holds the typical-corner parameters of the last sign-off run, copied by `make model-params`; files for the other corners are left in `build/signoff/faiga/spec/model/CORNER/faiga.params` by each run.

## Parameters from block runs

The model bench (`model` in `signoff/faiga.toml`, `measure/model_bench.py`) runs at each corner on the netlists that signoff gives it, the extracted core among them. It wires the bias mirror, DAC, input buffer, core and offset loop in its own circuit, `benches/model/blocks.spice`, with the top level's wire loads (the subcircuit faiga_wires) but without the top-level subcircuit, and runs the following, one deck a step (`codes.sp`, `sweep.sp`, `steps.sp`, `wake.sp`). The decks and the two halves of the macro deck below run side by side as separate ngspice processes, the code decks and the macro deck each split into codes 0 to 15 and 16 to 31, so that the bench's time is that of its longest deck.

| Step | Analysis | Gives |
|---|---|---|
| every code | operating point, .noise at 9.9 to 10.1 GHz | vctrl − vcas at the core's pins, the output common mode, the output noise density at 10 GHz |
| code 0 with a sink on vctrl swept over 27 points of 0.2 mA | DC sweep, then AC from 1 to 80 GHz at each point | control difference at the core's pins, gain of input buffer and core at 1 GHz, two-pole section and delay fitted from 1 to 40 GHz |
| four of those points | transient, 2 mV step, 25 ns | thermal step and time constant (`measure/fit.py`) |
| code 0 | transient, pd released at 2 ns, 1 GHz tone, 115 ns at steps of at most 40 ps | wake_ns and overshoot_db (`measure/settle.py`), the power-down output level |

The sink's current is returned to the ladder top, as a unit steered away from vctrl is, so that vcas and the cascodes see the same level as at a code. The gain of each code is the product of the buffer's and the core's gains at its control difference, interpolated along the sweep (monotone cubic in dB), so the control difference includes the base current that the steering devices draw through the ladder. Poles and delay are interpolated the same way, and the thermal pair linearly between the four steps. gain.c is then set so that the model's magnitude at 1 GHz equals the composed gain. noise_nv.c is the output density of .noise at 10 GHz divided by the two-pole section's magnitude there, so the noise of every code is its own figure, including the noise that arises after the steering. Group delay below 1 GHz enters only through the thermal pair, which is taken from the transient, because ngspice's AC has the HBT self-heating term with the wrong sign.

The bench then runs the macro through `circuits/faiga.spice` (`benches/model/macro.sp`): AC at 1 GHz at every code and .noise at codes 0 and 31. It builds the model in Icarus, drives a 10 mV, 1 GHz tone at every code with the noise off and reads the gain from 2 to 6 ns by a single-bin DFT (`measure/tone.py`). It prints model.gain_error_db, the largest difference from the macro's AC over the 32 codes, and the code where it falls. It also prints the model's output noise density at 10 GHz at codes 0 and 31 (82 ns with the noise on, seed 1, Welch over 8 to 12 GHz, `measure/psd.py`) beside the macro's .noise, the control difference at codes 0 and 31, wake_ns and overshoot_db. composed_error_db is the same comparison before the Icarus run. The planted fault `tests/faults/gain_bits_crossed.patch` crosses gain3 and gain4 on their way to the DAC in the top level, which the block runs cannot see, and the row model_gain fails.


## Testbenches

`model/check.sv` is the self-checking testbench that `make model-check` runs on `tests/cases/model.params`. It drives a 10 mV, 1 GHz tone at code 31 with `pd` high to 100 ns, switches to code 0 at 500 ns and makes gain0 unknown for 1 ns at 530 ns. It stops with `$fatal` unless the following hold, and prints PASS at the end.

| Check | Result of the last run |
|---|---|
| both outputs at vcc − cm_pd_drop_v with zero difference in power-down | held at every step |
| period amplitude within 0.5 dB of final from wake_ns on and not before, within one period | 50.00 ns for 50 ns |
| largest period amplitude over final, within 10% of overshoot_db | 0.01000 dB for 0.01 dB |
| settled gain at code 31 against the formula, within 0.05 dB | 0.0000 dB |
| every period from 1 ns after the change to code 0, within 0.05 dB | worst 0.0063 dB |
| common mode at vcc − cm_drop_v, before the change | held |
| NaN while gain0 is unknown, finite numbers at every other step | held |
| envelope alone at (50 ns, 0.01 dB), (20 ns, 0 dB), (100 ns, 0.2 dB), (5 ns, 0.45 dB) | held |

`model/drive.sv` is the generic testbench that `measure/icarus.py` builds and runs from Python. It sets vcc to 3.3 V, the input common mode to vcc − 0.3 V and iref to 100 µA, writes `time vd_out` lines from `+from_ns` on, and exits non-zero on an output that is not a finite number. The pins are written half a step before each model step and read half a step after it, so that no event race shifts the phase.

| Plusarg | Meaning |
|---|---|
| +params=PATH, +out=PATH | parameter file and output file (required) |
| +code=N, +ns=T | gain code and run length in ns (required) |
| +noise=0\|1, +seed=N | noise on or off (default off) and its seed |
| +sample_ps=S, +from_ns=T | output step and first sample, both on the 0.5 ps grid |
| +tone_v=V +tone_ghz=F | sine input of peak differential amplitude V |
| +input=PATH | piecewise-linear input, time in s and differential volts a line |
| +pd_until_ns=T | pd high until T, then low |

The tests in `tests/test_model.py` run the model through the drive bench. At code 16, the gain and phase at 1, 10 and 20 GHz were within 0.007 dB and 0.001° of the formula (the loss at 20 GHz is the linear interpolation of the delay between samples), and a 1 mV step at code 16 rose along the thermal tail to 0.4 dB above the mid-band gain. The output noise density at 10 GHz at code 31 (seed 2) was within 1% of noise_nv·|H| there. The bench's own wake-up measurement (`measure/settle.py`) read 50 ns and 0.009 dB back from the model at code 0.

## PAM-4 eye

`make eye` runs `measure/eye.py` on `PARAMS` (default `model/faiga_tt.params`) at codes 31, 16 and 0. The input is a 25 GBd PAM-4 pattern of 1040 symbols from Gray-coded bit pairs of a PRBS11, with linear 10 ps (10 to 90%) edges, scaled so that the outer levels reach ±200 mV at the output for the code's mid-band gain, with noise on and a fixed seed. The first 16 symbols are dropped. At each of 64 phases a symbol the levels are split into four groups, and the phase with the largest smallest eye is taken. An eye's height is the gap between its two groups at that phase, and its width is the time over which every trace stays clear of the middle of that gap. The figures are printed as `codeN_eye_E_height_mv` and `codeN_eye_E_width_ps`, with E one of bottom, middle and top, and the plot title carries the parameter file's first line.

The eyes below come from the model with `model/faiga_tt.params`, the tt parameters of the `signoff run signoff/faiga.toml` in the clean-clone CI run of d5ae56c on 2026-12-22 (extracted core), through `make eye`.

| Code | Eye heights, bottom / middle / top | Eye widths, bottom / middle / top |
|---|---|---|
| 31 | 109.5 / 109.8 / 110.6 mV | 27.0 / 30.4 / 26.8 ps |
| 16 | 104.2 / 105.8 / 104.5 mV | 27.2 / 29.7 / 27.0 ps |
| 0 | 111.1 / 110.6 / 112.6 mV | 28.3 / 31.3 / 28.6 ps |

![PAM-4 eyes of the model](plots/eye.png)

