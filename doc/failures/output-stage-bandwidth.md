# Output stage reached 19 GHz

The first output stage (Nx = 4 followers at 3 mA, an Nx = 10 cascode, 7 ohm emitter resistors per device into one tail) gave 19.4 GHz and 5.5 ps of group-delay variation on its block bench at tt.

Cause: the follower's output resistance (about 20 ohm) drives about 270 fF of pair input, and the pair's base-collector capacitance is multiplied about 2.1 times because the cascode emitter follows the input. Isolating the sink drain capacitance gained only 0.6 GHz.

Fix: Nx = 10 followers at 4.7 mA with 40 ohm base resistors that peak into the pair capacitance, split 6 mA tails with a 3.6 ohm bridge and 1.8 pF across it. The block then gave 40.9 GHz (benches/blocks/output_stage.sp, tt, schematic).
