# Model sweep shifting the ladder top

The first model bench at tt (`signoff sim signoff/faiga.toml model --corner tt`, 2026-12-21, extracted core) composed a gain that missed the macro's AC by up to 0.054 dB, at code 20, although the bench's own AC at every code matched the macro exactly.

Cause: the sweep moves the control difference with a sink on vctrl while the DAC sits at code 0. In the DAC a unit steered away from vctrl still draws its current from the ladder top, so the current through the top resistor is the same at every code. The bench's sink drew its current through the top resistor as well, which lowered the top, and with it vcas and the cascodes' bases, by about 0.17 V at the top code.

Fix: a copy of the sink's current is fed from vcc into the ladder top (`ftop` in `benches/model/blocks.sp`, on the node xdac.top), which holds the top's level as the unsteered units do. The top stayed at 2.9485 V over the sweep within 0.1 mV, and the composed gain then agreed with the macro within 0.002 dB at tt (same run, repeated).
