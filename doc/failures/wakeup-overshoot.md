# Bottom-code gain overshot on wake-up

On release from power-down the tail rail vbn came up about 15 ns after pd fell, while the DAC's unit rail vbd needed about 35 ns. Until vbd carried current, vctrl and vcas sat at the same level, which steers far less than code 0 asks for. At code 0 the gain therefore rose well above its final value and then fell back. The wakeup bench (benches/wakeup.sp, schematic) printed an overshoot of +9.9 dB at tt, +9.6 dB at slow_cold and +9.6 dB at fast_hot, with settling times of 38, 42 and 35 ns. With a fixed 40 mVppd source in place of the bench's levelled one, the bottom-code output reached 73.5 mVpp 20 ns after release against 14.8 mVpp final (+13.9 dB, tt). Codes 31 and 16 were not affected, because there the control difference is negative once set, so a missing difference means less gain.

Cause: the tail rail is charged at 0.5 mA by the bias mirror's boost, whereas the unit rail waits for the 25 uA PTAT branch to pull vpp down and then for a 100 uA mirror to charge about 2 pF of unit gates.

Fix: the DAC now holds vbn low through its own switch until a quarter-unit replica on vbd carries more current than a replica on vpp sized for 0.7 of it. Both replicas follow the PTAT current, so the threshold tracks over process and temperature and needs no reference of its own. The bias mirror's boost then charges vbn as before. Over 60 fixed-seed mismatch draws at tt (a DC deck of the bias mirror and DAC with copies of the two replicas, schematic) the hold lets go at 0.61 to 0.69 of the final unit current, mean 0.65 and sigma 0.014. A ratio of 1 would never let go, so the margin is over 20 sigma.

| Attempt | Change | Result (tt unless stated) |
|---|---|---|
| 1 | hold on vbn, replica on vpp sized for 0.85 | no overshoot, 0.5 dB reached 52 ns after release (57 ns at slow_cold) |
| 2 | as 1, plus a boost from iref_dac into vbd until the hold lets go | +8 dB overshoot, because vbd ran ahead of vpp and the hold let go while the replica on vpp was still weak, with the unit current far short of final |
| 3 | replica sized for 0.7, vpp clamp removed in power-down | 46 ns, but the power-down operating point failed to converge at fast_cold, because vpp then rests on leakage alone |
| 4 | replica sized for 0.7, vpp clamp kept | 48 ns at tt, 45 to 53 ns over the five corners, the largest amplitude at most 0.011 dB above final |

Attempts 1 and 2 were probed with a copy of the wakeup deck that also saved the rails, attempts 3 and 4 ran `signoff sim signoff/faiga.toml wakeup` at each corner. The residual 0.011 dB (fast_cold, code 0) is a slow rise some 10 ns after the gain reaches its final value, and fades over about 20 ns.
