# muldiv and sqrt_cell: mismatch budget

The oscillator's amplitude error with mismatch comes from two kinds of block error. A DC offset of Icap is cancelled by a DC shift of the other state (offset times Iz / Io2), and that shift adds to the measured peak directly. An error of the gain Io2 / Iz, or of Iz itself, is an error of K for one integrator, and unequal K leaves the two states with unequal amplitudes.

We budget the two cells per integrator as one-sigma figures at tt, IO2 = 5 uA (the startup bench's operating point), with the shift in % of the 2.5 uA state peak:

| figure | budget | first cut | now |
|---|---|---|---|
| muldiv gain (K), `gain_error_pct` | 1% | 2.7% (max 8.3%) | 0.7% (max 2.6%) |
| muldiv offset at the input, IO2 = 5 uA, `offset_in_io2_5_pct` | 1.5% | 2.6% (max 7.6%) | 2.8% (max 7.9%) |
| muldiv offset at the input, IO2 = 1 uA, `offset_in_io2_1_pct` | 5% | 15.7% (max 51%) | 11.4% (max 39%) |
| sqrt_cell Iz at I = 5 uA, `iz_at_5u` | 1.5% | 3.7% | 3.7% (unchanged cell) |

The muldiv's gain now matches well: the injections of each squarer have equal copies at equal drain voltage, and the long squaring devices (L = 8 um) set the sum of roots of both squarers alike. The offset has not improved. Its main parts are the injection copies (one 10/4 um finger each, which carry k times the 8 uA common mode of INP and INN) and the D mirrors (6/6 um). Larger input diodes and copies would cut it, but with the bench's 2 pF source on each pin the input pole already sets the pole ratio at 21 (tt) and 19.4 (ff_hot).

The startup bench with eight samples (tt, range 1) now gives amplitude errors from 2.7% to 11.4%: 3.5, 2.7, 11.4, 10.5, 3.6, 5.8, 9.6 and 8.0% for samples 1 to 8, against 24.8% in sample 6 before. Samples 3 and 4 are still over the specification's 10%. The quadrature error with mismatch is 0.6 to 2.4 degrees (2.4 in sample 1).

Figures are from `signoff sim` with `--samples 8` of muldiv_transfer, sqrt_cell_transfer and startup (tt, range 1 for startup), on the schematic.
