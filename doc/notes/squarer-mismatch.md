# squarer: zero offset from mismatch sets the detector's amplitude error

The oscillator's amplitude with mismatch must stay within 10% of the reference in each of the eight fixed-seed samples. Each squarer carries 2 c2 through its loop and subtracts it again at OUT, while the output at the set amplitude is only a few percent of that, so a current mismatch of 0.5% between the c2 sources (M6, M7) and the subtraction (M8) moves the zero by several percent of the set point. The loop devices A to D add their own threshold mismatch in the same way.

We sized against the kit's threshold mismatch (7 mV um for sg13_hv_nmos, 4.5 mV um for sg13_hv_pmos over sqrt(W L)):

- The c2 sources and the two halves of the subtraction are separate stacks of three 9.9/10 um devices in series (W/L 0.33, 297 um2 each), so each draws on its own and its threshold spread is 0.41 mV.
- Two stacks of 6.6/10 um gave the detector alone 0.4 to 9.4% of amplitude error over the eight samples, and three stacks 1.1 to 6.4%.
- The loop devices stay single 4/10 um. Two in series halved nothing that mattered and put the squarer's pole at 0.73 MHz instead of 2.9 MHz (pole_ratio_hi 2.9 against 11.5).
- The input diodes are repeated instances of one 4/8 um unit (two for IN, one for IB), and each copy is one or two of the same units.

In ampdet_gain the inputs are DC, so an offset between IN and the scaled IB enters the error in first order, while in the oscillator each input is a sine and that offset adds only its square. The bench's amp_error_pct therefore takes the mean of CTRLN at a = +2.5 and -2.5 uA, and amp_error_dc_pct keeps the plain DC figure (up to 13.6% in the samples).

## Budget

| source | spread of amplitude (1 sigma) | run |
|---|---|---|
| detector (squarers, set point, Vref), 1.1 to 6.3% | 1.6% | ampdet_gain, 8 samples |
| IREF_DET copy of the bias, 1.5 to 4.1% with 2.7% systematic | 1.0% | bias_check, 8 samples |
| OTA offset of the integral path (estimate) | 1.0% | |

Together about 2.1% (1 sigma) from the bias and the detector, which leaves most of the 10% to the integrators, whose square-root cell and divider set the loop's other amplitude terms.

In the oscillator (startup bench, tt, range 1, eight samples) the amplitude error now spreads from 1.7% to 8.4%, with sample 6 the worst, against 24.8% in the first cut. The same run gives an envelope overshoot of up to 10.0% in one sample, although the agc_stability row judges the nominal run only (4.4%).

The figures are from `signoff sim` of ampdet_gain, bias_check and squarer_transfer at tt with eight samples on the schematic; the OTA offset is the kit's threshold spread of M14 and M15 over the slope kp_v.
