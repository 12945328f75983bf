# Input noise at the hot corners

Each attempt below was run with `signoff sim signoff/faiga.toml noise --corner C` on the schematic. The limit is 4 nV/rtHz at 10 GHz.

| Attempt | Change | tt | slow_hot | Side effect |
|---|---|---|---|---|
| 1 | first join of the blocks | 4.48 | not run | top code steered by 0.9 dB |
| 2 | top code fully unsteered | 3.80 | 4.43 | none |
| 3 | output-stage follower base resistors 40 to 10 ohm | 3.62 | 4.23 | bandwidth 32.3 to 32.2 GHz at tt |
| 4 | gain-cell RE 22 to 16 ohm, peaking capacitor scaled | 3.21 | 3.74 | bottom-code THD -24.2 dBc at fast_hot |
| 5 | gain-cell RE 19 ohm | about 3.5 | 3.90 | bottom-code THD -47.7 dBc at fast_hot |

Cause: at 10 GHz the largest terms at slow_hot were the gain-cell degeneration (17%), the gain-cell loads (14%), the output-stage base resistors (11%), the input termination (10%, fixed by the 100 ohm match) and the shot noise of both follower stages. Lowering RE raises the gain ahead of the loads and the output stage, but it shrinks the pair's linear range, and the bottom code at the fast corners needs about 0.65 Vppd at the pins for 400 mVppd out.

Fix: attempt 5 is the design. The margin at slow_hot is small, so the noise row stays close to its limit.
