# Model bench runs at the hot corners

Two runs of the model bench failed at the hot corners while it was built (`signoff sim signoff/faiga.toml model --corner ...`, 2026-12-21, extracted core).

At fast_hot the bench stopped with "code level: expected 32 finite values, found 31". ngspice writes its notes ("Starting dynamic gmin stepping") to stderr, and with both streams in one file one of them landed inside an echoed line. Fix: the bench writes stderr to its own file (`blocks.err`, `macro.err`), reads the echoed figures from stdout alone and still scans both for errors. The check that every code has a finite value stays, so a garbled line fails the run.

To save the parse of every code, the code pins were once altered in place instead of reparsed. At fast_hot and slow_hot the .noise analysis after such an alter then found no operating point ("Too many iterations without convergence", with the VBIC temperature limiter receiving NaN), 14 errors a run, and the bench failed on them. Fix: the loop over codes keeps `alterparam` and `reset` before each operating point and .noise. Altering in place is kept only where AC follows (the sink of the sweep and the macro's codes), and at tt and slow_hot those runs gave the same control differences, noise and wake-up figures as the reparsed ones, with gain differences within 0.00001 dB of theirs.
