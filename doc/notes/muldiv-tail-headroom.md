# muldiv: headroom of the E loop

In each squarer, ME and the shunt MT form the loop that forces E. X sits at VC - VGS(ME), so it is low when C is small, and MT then needs a large gate voltage, which is the drain of ME. In the first cut ME had the W/L of MC and X fell to 0.1 V, so the margin rule failed on MT and on ME (least margin -0.75 V at tt over the wide sweep).

We made ME 22 times the W/L of MC (2.25/2.5 um) and set E to 0.13 Iz. ME then runs near threshold and X sits close to VC - VT, between 0.5 and 0.7 V at the signal peaks. MT is narrow and long (0.6/4 um), so its gate, the drain of ME, stays high enough for ME to stay saturated when C is largest.

The bench prints the least margin twice, with and without MT, over INP - INN within 2.5 uA (the signal peaks) and over the wide 4 uA sweep:

| corner | margin_core_v (without MT) | margin_v (all) | device at the least margin |
|---|---|---|---|
| tt | -0.04 V | -0.48 V | MEB at IO2 = 6.6 uA, Iz = 3.5 uA; MTA at IO2 = 1 uA, Iz = 6.1 uA |
| ss_cold | 0.09 V | -0.41 V | the same |

MT is in triode at the peaks of D. That is harmless because MT is the shunt of a feedback loop: E is fixed by the current of MPE at the drain of ME, whatever the region of MT, and MT only has to sink the sum of the currents at X. The transfer error with MT in triode is 3.4% of full scale at ss_cold and 3.6% at tt (`transfer_error_pct`), against 0.8% for the first cut at tt, and the error is dominated by the gain spread of the output shares (see the output-ratio note), not by MT.

ME has 0.09 V at ss_cold and -0.04 V at tt at one corner of the grid, IO2 = 6.6 uA with Iz = 3.5 uA, where C is largest. The oscillator does not reach that corner, because Iz is smallest when the other state, and so INP - INN, is near zero. A narrower MT raises the drain of ME further but pushes MPE out of saturation at the largest D (0.3/5 um broke the transfer at ss_cold), so the window for MT is small.

Figures are from the muldiv_transfer bench (`signoff sim`, samples 0) on the schematic at the corners named.

## With the matched sets split into units

Once the A and B twins were split into interleaved units for the drawn integrator, the bench (`signoff sim`, samples 0, schematic) reads:

| corner | margin_core_v (without MT) | margin_v (all) | transfer_error_pct |
|---|---|---|---|
| tt | -0.031 V | -0.96 V | 7.0% |
| ss_cold | 0.088 V | -0.80 V | 7.9% |

With the output shares narrowed to 1.58 um (MDO) and 1.52 um (MCO), see the note on THD at the bottom of the ranges at low Io2, the margins stay within 0.03 V of these (margin_v -0.93 V at tt and -0.77 V at ss_cold) and the transfer error reads 8.3% at tt and 7.0% at ss_cold. These are the figures of the pending row muldiv_headroom. At slow process, 85 C and 3.0 V the E loop fails outright (margin_core_v -0.34 V at MPEB, transfer error 22.6%, before the split), which the note on the slow-hot range-end THD follows up.
