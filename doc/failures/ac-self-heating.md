# Self-heating in AC and in transient disagree

The output-stage block bench (benches/blocks/output_stage.sp, tt, schematic) prints the low-frequency gain step of the stage twice. From AC, gain at 10 MHz minus gain at 1 GHz is -0.18 dB. From a 2 MHz transient against the 1 GHz AC gain it is +0.26 dB. A single common-emitter npn13G2 on a scratch deck, not kept in the project, gave a DC incremental gain of -5.17 and an AC gain of -2.30 at 10 kHz with self-heating on, and -2.72 for both with it off.

Cause: not found. ngspice's small-signal linearisation of the VBIC thermal node does not reproduce the operating point's own thermal feedback.

Consequence: the group-delay rows and the sp row are computed from AC and .sp analyses, so their part below about 1 GHz, where the thermal doublet sits, is uncertain by the size of this difference. The rows pass with 1.2 ps or more of margin. A transient check of group delay near 0.3 GHz has not been run yet.
