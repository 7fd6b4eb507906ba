# Envelope overshoot at ff_hot after the multiplier/divider rework

With the reworked multiplier/divider and the new detector, the startup bench at ff_hot, range 1, overshot by 11.9% (schematic), against the 10% limit of agc_stability. The envelope rose to its peak within two cycles and then fell slowly over about 30 cycles. That shape is not integral windup. It is the loop's own undamping: the integrators lag at the top of the high range (-1.6 degrees at ff_hot in integrator_k, schematic), the proportional path has to cancel it, and it can do so only with a standing amplitude error of about undamping/kp until the integral term takes over.

A first preset of 100% of the set amplitude moved the overshoot into the preset itself (9.2%), so it was not the cause. The fix is at the cause: the rppd in series with C_hi went from 620 ohm (l = 2.1 um) to about 2 kohm (l = 7 um), which moves its zero from about 16 MHz to about 5 MHz. The excess phase at the top of the high range in integrator_k became:

| rppd length | ff_hot | tt | ss_cold |
|---|---|---|---|
| 2.1 um | -1.60 deg | | |
| 5 um | -0.85 deg | | |
| 7 um | -0.33 deg | +0.20 deg | +0.83 deg |

With 7 um the startup bench gave 1.95% overshoot at ff_hot and 0.01% at ss_cold (range 1), and kp could return from 0.15 to 0.1, which lowers the second harmonic at low Io2. The first state's preset is now 75% of the set amplitude (1.375 IB).

Figures are from `signoff sim` of integrator_k and startup on the schematic. With the drawn integrator the excess phase read -0.13, +0.48 and -0.63 degrees at tt, ss_cold and ff_hot (integrator_k through signoff/integrator.toml, extracted, `signoff sim` before the sum of roots went to 0.7 Iz and the bank to 70.9 um). After those changes it read -0.38 degrees at tt in the same bench.

## After the interleaved multiplier/divider

Splitting the multiplier/divider's twins into interleaved units added wiring, and the extracted integrator then lagged by 1.49 degrees at the top of the high range at ff_hot (integrator_k, extracted). The startup bench at ff_hot, range 1, overshot by 11.8% and took 17.3 cycles (extracted integrator, other blocks schematic). The rppd went from 7 to 11 um (about 3 kohm). The excess phase at the top of the high range then read -0.45, +0.41 and +1.42 degrees at ff_hot, tt and ss_cold (`signoff run signoff/integrator.toml`), and the startup bench in range 1 gave 3.3% overshoot and 9.5 cycles at ff_hot, 0.01% and 10.9 cycles at tt, and 0.01% and 13.2 cycles at ss_cold (extracted integrator, `signoff sim`).
