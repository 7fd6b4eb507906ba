# Trim: span too narrow for the slow and hot crossing

The first trim was Io2 (32 + code) / 48, from 0.67 to 1.31 times IO2. At slow process, 85 C and 3.0 V with wcs passives the oscillator runs 26% slow, so even code 31 left the 150 kHz point at 145.95 kHz, 2.7% low, against the specification's 2% after trim. At fast process, -20 C and 3.0 V with bcs passives it runs 40% fast at the trim point (IO2 = 3 uA), which the old span just reached at code 2.

The trim is now Io2 (28 + code) / 42:

| code | ratio | step |
|---|---|---|
| 0 | 0.667 | 3.6% |
| 14 (nominal) | 1.000 | 2.4% |
| 31 | 1.405 | 1.7% |

The span is centred on the spread of the two crossings. The slow and hot crossing needs code 29 and the fast and cold crossing code 2, so both keep about two codes (4% of frequency) for the spread that the drawn and extracted integrator will add. A linear five-bit trim cannot reach a 2:1 span with steps below 2% at its fast end, so the half step there is 1.8% and the trim row holds on the two-point prediction rather than on a margin of whole steps.

In the bias the IO2 diode is 168 units of 1/10 um, the base branch 28 units and the bits 1, 2, 4, 8 and 16 units. The trimmed branch feeds a one-finger PMOS diode, and the IO2_1 and IO2_2 copies have four fingers, so a unit is Io2/42 at the integrators. trim/trim.py takes the first measurement at the nominal code 14.

The rows trim_slow_hot and trim_fast_cold hold the two crossings. The 145.95 kHz and the 40.3% are from the trim bench (`signoff sim`) at the crossings on the schematic before the change; the figures after it are in the README.
