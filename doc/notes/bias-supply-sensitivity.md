# Bias: output currents move with the supply

A supply step from 3.0 to 3.6 V while running (tt, IO2 = 3 uA, range 1) moved the oscillator's frequency by +6.1% and its amplitude by -2.3%. The frequency goes as Io2 / sqrt(Io1), and the bias copies of both were 12/4 um PMOS with their drains on fixed loads, so their output conductance turned every volt of supply into several percent of current. The NMOS trim units (1/4 um) saw the same step on their drains through the power-down switch.

The PMOS mirrors of the bias are now 8 um long (6 um fingers at the same W/L), and the IREF diode, its copies and the Io2 trim units 10 um long. bias_check loads each output with the input device of the block it feeds and prints the change of each output between VDD = 3.0 and 3.6 V:

| output | change (%) |
|---|---|
| IB copies (INN, invmirror, fbmul, squarers, detector IREF) | +0.75 |
| Io1 | +0.75 |
| Io2 and its detector copy | +1.20 |
| presets | +0.81 |

From the bias alone the frequency moves by about +0.8% over the step. In the oscillator the same step (VDD from 3.0 to 3.6 V at 440 us, tt, IO2 = 3 uA, range 1, code 12) now moves the frequency by +5.3% and the amplitude by -1.3%, so most of the shift comes from inside the integrators. A cascode in the bias would need a bias branch and about 0.3 V more headroom at ss_cold for less than 1% of frequency, so we left it out.

The output figures are from bias_check (`signoff sim`, tt, schematic). The oscillator's figures are from a direct ngspice run of the startup deck as signoff writes it at tt, with the supply stepped and the settled frequency taken over 140 us before and 140 us after the step.
