# Model bench runs at the hot corners

Two runs of the model bench failed at the hot corners while it was built (`signoff sim signoff/faiga.toml model --corner ...`, 2026-12-21, extracted core).

At fast_hot the bench stopped with "code level: expected 32 finite values, found 31". ngspice writes its notes ("Starting dynamic gmin stepping") to stderr, and with both streams in one file one of them landed inside an echoed line. Fix: the bench writes each deck's stderr to its own file (`codes_low.err` and so on), reads the echoed figures from stdout alone and still scans both for errors. The check that every code has a finite value stays, so a garbled line fails the run.

To save the parse of every code, the code pins were once altered in place instead of reparsed. At fast_hot and slow_hot the .noise analysis after such an alter then found no operating point ("Too many iterations without convergence", with the VBIC temperature limiter receiving NaN), 14 errors a run, and the bench failed on them. Fix: the loop over codes keeps `alterparam` and `reset` before each operating point and .noise. Altering in place is kept only where AC follows the sink of the sweep; the macro's codes were altered in place too until the closed offset loop found no operating point so at fast_cold, and are now reparsed. At tt and slow_hot the altered runs gave the same control differences, noise and wake-up figures as the reparsed ones, with gain differences within 0.00001 dB of theirs.

## Operating points and run time

With the offset loop in, one run of the bench took 570 s at tt with two other benches on the machine, and 750 s at fast_cold with 100 Newton iterations (2026-12-21, extracted core), nearly all of it in about 130 operating points. Plain Newton does not converge from the start at any corner; ngspice then steps gmin, and one operating point costs 500 to 1000 iterations. The project's options allow 500 Newton iterations before gmin stepping, because with 100 the macro deck found no operating point at one code at fast_hot (gmin stepping, source stepping and the transient fallback all failed), while 500 iterations converge there.

Tried, each one bench at one corner:

| Attempt | Result | Kept |
|---|---|---|
| 100 Newton iterations for every deck | the macro deck fails at fast_hot | no |
| KLU as the linear solver | operating points twice as fast, but .noise is not supported with KLU, and with 100 Newton iterations one offset-loop sample found no operating point | no |
| operating points seeded from .nodeset at the bias and control nets, near their values | 46 to 97 iterations with exact values, but up to 38,873 iterations (150 s) when one net was left out, and over 140 s at most corners and codes with values set as vcc less a fixed drop | no |
| one DC sweep over the code for the control difference and common mode, in place of 32 operating points | 35 s at tt but 154 to 167 s at the hot corners, no faster than the operating points | no |
| the bench's decks side by side (codes in two halves, sweep, steps, wake-up, macro in two halves), each one ngspice process | 212 s at tt and 281 s at fast_hot with other runs on the machine, 95 s at tt idle; figures unchanged | yes |
| 100 Newton iterations in the code and sweep decks alone, 500 kept for the macro deck | operating points about twice as fast; figures unchanged at all five corners; with the output followers' collector resistor at 20 ohm both decks found no operating point at fast_hot (gmin stepping and the transient fallback failed at the input buffer, CI run of 68760fa), so every deck now allows 500 | no |
