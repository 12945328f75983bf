# Step-response tail fitted to rounding

The ac bench on the schematic at slow_hot (`scripts/run_block.sh benches/ac.sp slow_hot measure.ac`, 2026-12-21) stopped with "the source still moves by 0.44 of its step at the end of the record", at the middle code.

Cause: the source wave is flat after 5 ns, and ngspice writes it with nine digits. The three points that fit the settling tail then differ by 1.00000002e-11 and 0.99999999e-11 V, rounding alone, and the fit took that as a tail with a ratio of 0.99999998, which extrapolates to half the step. The same could happen in any run; the sign-off runs had not met it.

Fix: measure/step.py takes a tail that moves less than 1e-6 of the record's range over the fitted span as settled. The test test_rounded_flat_end_is_settled builds such an end and fails without the fix. A record still moving by more than that is fitted as before, and a slow tail still fails (test_slow_tail_fails).
