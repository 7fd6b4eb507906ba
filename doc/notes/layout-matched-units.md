# layout: matched sets drawn as interleaved units

The multiplier/divider's A and B twins (MCA/MCB, MDA/MDB, MEA/MEB, MTA/MTB, MDOA/MDOB, MCOA/MCOB) were single units at mirrored places in one row, and the square-root loop's M1 and M4 single units two columns apart. A gradient across the row then gives each pair equal and opposite errors. Each of these devices is now split into units in its schematic, one instance a unit so that the units draw their mismatch apart, and the units of each pair are interleaved in the layout with a dummy at each end of the group.

## How each device is split

| device | before | units | why |
|---|---|---|---|
| MC, MD (A and B) | 0.32/8 | four 0.32/8, two stacks of two in parallel | 0.16 um halves are under the 0.3 um minimum, and 0.32/4 halves in series break the squaring law (below) |
| MDO | 1.63/8 | two 1.63/4 in series | moves the transfer least; parallel 0.815 um units drive 5% less |
| MCO | 1.55/8 | two 1.55/4 in series | split as MDO is, so the C and D output shares keep their ratio |
| ME | 2.25/2.5 | two 1.125/2.5 in parallel | 1.25 um long units in series double the signal error |
| MT | 0.3/4 | two 0.3/2 in series | already the narrowest; the stack moves the transfer by under 0.1% |
| sqrt_cell M1, M4 | 1.5/4 | two 0.75/4 in parallel | 2 um long units in series drive 6% more |

The electrical size (W/L) of every device is unchanged, and the schematic says beside each unit why it is sized so. The drain-side unit of each stack keeps the device's name (XMDA, XMCOA, ...), so the headroom probes of the block benches read the unit that saturates.

MDO and MCO were later narrowed to 1.58 and 1.52 um units, which flattens the gain at low Io2 over Iz (see the note on THD at the bottom of the ranges at low Io2). MDO and MCO were later split again into two stacks a half, so that their upper units can share a centroid with those of MD and MC (see the note on stack centroids).

The kit model does not treat a stack of shorter units as one longer device. A direct DC comparison (sg13_hv_nmos, tt, VDS = 1.5 V, VGS 0.8 to 2 V; the 2 x 2 column at VDS 0.5, 1 and 2 V) gives, against the whole device:

| device | halves in series | halves in parallel | 2 x 2 whole units |
|---|---|---|---|
| 0.32/8 | +15 to +38% | (0.16 um, out of range) | -1 to +2% |
| 1.63/8 | 0 to +4% | -5 to -6% | |
| 2.25/2.5 | -6 to +6% | -2 to +3% | |
| 0.3/4 | -10 to +2% | (out of range) | |
| 1.5/4 | 0 to +6% | -2 to 0% | |

The squaring sets are far more sensitive than that suggests, because the output is a small difference of the C and D shares. Splits tried on the muldiv_transfer bench (tt, no mismatch, schematic, each from a copy of its netlist):

| split | transfer error % | signal error % | gain error % | pole ratio (250 kHz) |
|---|---|---|---|---|
| none (before) | 8.36 | 6.33 | 0.88 | 20.39 |
| all six pairs, halves in series | 30.22 | 29.90 | 26.31 | 22.10 |
| MC and MD halves in series, the rest whole | 31.28 | 30.71 | 26.43 | 22.08 |
| MC and MD 2 x 2, the rest whole | 9.86 | 9.35 | 1.25 | 20.20 |
| MC, MD, MDO and MCO 2 x 2, MT in series | 8.59 | 8.43 | 0.10 | 12.95 |
| MC, MD 2 x 2, MDO, MCO, ME in parallel, MT in series | 13.75 | 13.81 | 5.51 | 20.01 |
| MC, MD 2 x 2, MDO, MCO, ME and MT in series | 8.24 | 14.17 | 0.91 | 20.23 |
| MC, MD 2 x 2, MDO, MCO, MT in series, ME in parallel (drawn) | 7.02 | 6.78 | 1.85 | 20.06 |

Splitting MF and MZC in series as well, to keep the whole translinear loop alike, still left a 20% gain error, and MDO and MCO split differently from each other (one in series, one in parallel) gave 52 to 73% signal error. MDO and MCO drawn 2 x 2 keep the gain but put four times the gate area on IZ and VCA, and the pole ratio falls to 13, so they are in series. For the square-root loop, M1 and M4 in parallel give a transfer error of 0.53% (0.32% before), in series 3.85%, and 2 x 2 1.19%.

## Figures before and after

`signoff sim signoff/araso.toml muldiv_transfer --corner tt --samples 0 --schematic`, before on commit db70320 and after on the drawn split:

| figure | before | after |
|---|---|---|
| transfer_error_pct | 8.361 | 7.017 |
| transfer_error_cm_pct | 8.491 | 7.144 |
| transfer_error_point_pct | 59.77 | 74.64 |
| transfer_error_signal_pct | 6.330 | 6.776 |
| gain_error_pct | 0.880 | 1.853 |
| outsum_max_ua, outsum_min_ua | 10.71, 2.924 | 11.25, 3.319 |
| margin_v, margin_core_v | -0.916, -0.043 | -0.964, -0.031 |
| margin_wide_v, margin_core_wide_v | -1.508, -0.270 | -1.484, -0.287 |
| f3db (MHz), pole_ratio_hi | 5.097, 20.39 | 5.015, 20.06 |
| supply_ua | 29.54 | 29.55 |
| vdd_gain_change_pct | 0.886 | 0.791 |

The same bench at the other corners (before, after): ss_cold transfer error 7.82, 7.87%, signal error 5.27, 7.70%, gain error 4.41, 6.32%, pole ratio 21.62, 21.32; ff_hot transfer error 8.58, 7.59%, signal error 13.26, 13.98%, gain error 4.01, 3.45%, pole ratio 18.72, 18.40.

`signoff sim signoff/araso.toml sqrt_cell_transfer --corner tt --samples 0 --schematic`:

| figure | before | after |
|---|---|---|
| transfer_error_pct | 0.322 | 0.531 |
| transfer_error_wide_pct | 0.360 | 0.487 |
| iz at 2.5, 5 and 7.5 uA (uA) | 3.571, 5.018, 6.138 | 3.565, 5.005, 6.118 |
| margin_v (m_m1, m_m4) | 0.143 (0.719, 0.701) | 0.144 (0.721, 0.703) |
| pole_ratio_hi | 23.13 | 23.31 |
| supply_ua | 26.71 | 26.71 |
| vdd_iz_change_pct | 0.564 | 0.562 |

At ss_cold the transfer error goes from 1.66 to 1.14% and at ff_hot from 1.59 to 1.04%.

## In the layout

The square-root loop row reads M3 M2, dummy, M1 M4 MO1 M4 M1, dummy, M2 M3, so M1, M4 and the output copy MO1 share one centroid.

The multiplier's squaring sets stand in a pair of rows. The upper row is flipped (drains and gates leave it downwards), so the two drain and gate channels lie against each other, and VCA, NDA and their twins, which the two rows alone hold, cross between them on short Metal3 links instead of spines. NEA and NEB stay within the upper row. MC and MD are two-dimensional common centroids, A B B A in the upper row over B A A B in the lower, at the same columns; ME, MT (upper row), MDO and MCO (lower row) are A B B A. This order was later replaced by groups in which the upper units and the lower units each form a common centroid (see the note on stack centroids). Every group has a dummy of its own unit size at each end. The two units of each series stack stand in one row, the lower one drawn with source and drain exchanged, so the node between them meets only the row's source channel and needs no spine; these middle nodes take a single track slot, like the rails.

The pair of rows made the right column 40 um taller at first; the middle nodes' single slots and moving the square-root cell's tail row (MC, MCT) to the left column, below its PMOS mirror, brought the two columns to 177 and 179 um. The cell is now 437.7 um by 341.3 um (149,396 um2, 5% more than before) with 2.38 pF of extracted wiring (2.07 pF before). The wiring on the sensitive nodes grew: VCA and VCB 49 and 53 fF (19 and 24 before), NDA and NDB 29 and 31 fF (20 and 24), NEA and NEB 12 and 13 fF (6 and 8), XA and XB 59 and 43 fF (19 and 41), IZ 191 fF (111). The excess phase at the top of the high range moved from -0.38 to -0.95 degrees at tt and from -0.89 to -1.49 degrees at ff_hot, within the 3 degree limit (see layout-integrator.md for the run). XA's extra wire over XB's is the first thing to take back if the excess phase needs room.
