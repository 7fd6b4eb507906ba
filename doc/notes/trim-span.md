# Trim: span too narrow for the slow and hot crossing

The first trim was Io2 (32 + code) / 48, from 0.67 to 1.31 times IO2. At slow process, 85 C and 3.0 V with wcs passives the oscillator runs 26% slow, so even code 31 left the 150 kHz point at 145.95 kHz, 2.7% low, against the specification's 2% after trim. At fast process, -20 C and 3.0 V with bcs passives it ran 40% fast at the trim point (IO2 = 3 uA), which the old span just reached at code 2.

The trim then became Io2 (28 + code) / 40 (it is now (27 + code) / 40 with code 13 nominal, see the note on code 0):

| code | ratio | step |
|---|---|---|
| 0 | 0.700 | 3.6% |
| 12 (nominal) | 1.000 | 2.5% |
| 31 | 1.475 | 1.7% |

After the bias was cut down, its Io2 copies lost part of their output conductance, and the crossings moved to 28% slow and 36% fast (trim bench, with the first try at Io2 (28 + code) / 42). Those need codes 27.6 and 1.4 of the present span. The drawn integrator will add capacitance and slow every corner, so we kept the larger margin on the slow side (about 6% of frequency) and about 5% on the fast side. A linear five-bit trim cannot cover a 2:1 span with steps below 2% at its fast end, so the half step there is 1.8%, and the fast crossing holds the trim row on the two-point prediction rather than on a margin of whole steps.

In the bias the IO2 diode is 160 units of 1/10 um, the base branch 27 units (28 before the note on code 0) and the bits 1, 2, 4, 8 and 16 units. The trimmed branch feeds a one-finger PMOS diode, and the IO2_1 and IO2_2 copies have four fingers, so a unit is Io2/40 at the integrators. trim/trim.py takes its first measurement at the nominal code, now 13.

| corner | before trim (%) | code | after trim (%) |
|---|---|---|---|
| tt | 2.1 | 11 | 0.41 |
| ss_cold at 85 C (slow and hot) | 28.0 | 27 | 0.49 |
| ff_hot at -20 C and 3.0 V (fast and cold) | 35.6 | 1 | 1.11 |

The rows trim_slow_hot and trim_fast_cold hold the two crossings. The 145.95 kHz is from the trim bench (`signoff sim`, ss_cold at 85 C) and the 40% from the same bench at ff_hot, -20 C and 3.0 V, both on the schematic before the change. The table is from the same bench after it.
