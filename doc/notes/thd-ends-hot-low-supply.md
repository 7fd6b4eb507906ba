# THD at the range bottoms at 85 C and 3.0 V

In each half of the multiplier/divider the E-loop shunt MT (2/0.5 um) takes its gate from NE through the follower ML (1/2 um), biased at 0.2 Iz by MLI from the diode MLD and the two MPZ fingers of MPL, with 150 fF of cap_cmim (CE) on NE as the loop's dominant pole. The output shares are two stacks a half of two 4 um units in series, 0.8 um wide for MDO and 0.785 um for MCO, a ratio of 0.981. The follower is the first step of the rework described in the notes on the E-loop follower and on the rework attempts, and the share ratio is set for it.

## Fault

With the shunt's gate on NE, the bottom of both ranges missed -34 dB at 85 C and 3.0 V with typical and fast transistors as well as slow ones, and the tuning line bent at the slow-hot crossing. No bench ran typical or fast transistors at 85 C and 3.0 V, and tuning3 ran at no crossing, so three rows were added:

| row | bench | condition |
|---|---|---|
| thd_ends_typical_hot | thd_ends | tt, 85 C, 3.0 V, typical passives, both ranges |
| thd_ends_fast_hot | thd_ends | ff, 85 C, 3.0 V, bcs passives, both ranges |
| linearity_slow_hot | tuning3 | ss, 85 C, 3.0 V, wcs passives, both ranges |

On the design before the fix (integrators extracted, `signoff sim`, code 12, runs te_tth, te_ffl and t3_sh):

- thd_ends at tt, 85 C, 3.0 V, high range: -23.50 dB at the bottom, which landed 5.5% high, and -35.53 dB at the top.
- thd_ends at ff, 85 C, 3.0 V, high range: -28.50 dB at the bottom and -35.15 dB at the top.
- tuning3 at the slow-hot crossing, high range: 5.10% from the line, with -15.2 dB at IO2 = 1 uA (thd_span).
- thd_ends_slow_hot read -19.7 and -20.2 dB in the CI run of 3c8d4d0.

## Cause

NE was both the drain of ME and the gate of MT, a 0.3/4 um stack. At 85 C the lower mobility makes MT need more gate voltage to sink D + E + DO, and at 3.0 V there is less room under VDD, so NE rose until MPE, one finger of MPZ, left saturation. E then no longer follows Iz, and the divider's gain moves over each cycle. The muldiv_transfer bench (schematic) gave a least margin without MT of -0.28 V at tt, 85 C, 3.0 V, -0.19 V at ff, 85 C, 3.0 V and -0.34 V at the slow-hot crossing, against 0.09 V at ss_cold. Temperature and supply set it, not the slow process.

## Fix

The follower holds NE one VGS of ML above the gate of a wide MT, so NE tracks VC - VT(ME) and sits at least 1.18 V below VDD at rest at every condition (the least at ss_cold). Before, it came within 0.37 V of VDD over the cycle at tt, 85 C, 3.0 V. Every device of the E loop keeps at least 0.154 V over the signal peaks (margin_eloop_v, muldiv_transfer, schematic) at the three corners, at 85 C and 3.0 V at each process, and at the fast-cold crossing.

The follower also removes the swing of NE that used to cancel part of the fall of the divider's gain with Iz at IO2 = 1 uA, so with the old ratio of the shares (0.964) that fall doubled. The ratio was raised to bring the fall back, and both shares narrowed to hold the gain at the trim point, because the fast-cold crossing trims at code 0, the end of the span. Gain at zero difference from muldiv_transfer (schematic, `signoff sim --schematic` in scratch copies):

| shares (MCO / MDO units, um) | fall over Iz = 3.5 to 6.1 uA at IO2 = 1 uA, tt / ss_cold / ff_hot / slow-hot / fast-cold / tt 85 C 3.0 V / ff 85 C 3.0 V | gain at IO2 = 5 uA, Iz = 5 uA, tt / fast-cold |
|---|---|---|
| 0.795 / 0.825, shunt on NE (before) | 7.0 / 6.1 / 7.7 / 5.7 / 5.9 / 8.0 / 8.3% | 1.017 / 1.122 |
| 0.795 / 0.825, follower | 13.8 / 12.8 / 14.4 / 17.3 / 11.8 / 16.5 / 15.6% | 1.011 / 1.116 |
| 0.811 / 0.825, follower | 7.1 / 6.5 / - / 9.6 / 5.8 / - / -% | 1.046 / 1.153 |
| 0.790 / 0.798, follower | 5.1 / 4.6 / - / 7.2 / 4.0 / - / -% | 1.023 / 1.127 |
| 0.785 / 0.800, follower (design) | 7.8 / 7.1 / 8.0 / 10.2 / 6.4 / 9.7 / 9.0% | 1.010 / 1.114 |

The second and third trials met the fall but raised the gain at the trim point by 1 to 3.5% at the fast-cold crossing, where code 0 left 0.51% after trim, so they would have run the trim off the end of its span. The design keeps the gain at IO2 = 5 uA within 0.8% of the old design at every corner, and the gain at IO2 = 1 uA within 0.4%. The cost of the follower and its bias is 0.6 Iz in each multiplier/divider.

## Drawn

layout/integrator.tcl draws the E loop of each half (MLI, ML, MT, PE) beside ME in the flipped row, B as the mirror of A, each under its 10 by 10 um CE, with MLD below in the plain row and the two fingers of MPL either side of MPZ. MT no longer forms a matched group. The cell is 470.0 by 353.7 um (166,234 um2, 153,250 um2 before). In the CI run of 3744083 `signoff run signoff/integrator.toml` ends SIGNOFF PASS: DRC clean, LVS matched, F3 caught, and the excess phase of the extracted cell is 0.43, 1.45 and 0.44 degrees at tt, ss_cold and ff_hot (0.25, 1.27 and 0.61 degrees in the CI run of 3c8d4d0).

## Results

thd_ends in dB, bottom and top of each range, integrators extracted (`signoff sim`, samples 0, run r1), with the worst end of the CI run of 3c8d4d0 for comparison:

| condition | low range | high range | worst before |
|---|---|---|---|
| tt | -42.42 / -42.74 | -41.66 / -37.32 | -38.18 |
| ss_cold | -38.01 / -43.41 | -36.90 / -40.68 | -36.56 |
| ff_hot | -43.76 / -40.66 | -46.56 / -34.64 | -35.20 |
| slow-hot crossing | -41.86 / -39.49 | -42.07 / -34.49 | -19.73 |
| fast-cold crossing | -40.08 / -46.89 | -38.95 / -40.67 | -37.75 |
| tt, 85 C, 3.0 V | -42.18 / -40.60 | -42.99 / -34.62 | not run |
| ff, 85 C, 3.0 V | -42.03 / -41.45 | -43.79 / -34.98 | not run |

Every range end meets -34 dB. The bottom ends land within 1.1% of their frequencies except at the slow-hot crossing, where they land 3.0% high. The top of the high range is now the worst end at every hot condition, 0.5 to 1.0 dB inside the limit, and at ff_hot it is 0.56 dB worse than before. That top is the end that the drawn rework lost (-32.6 dB), because its output shares loaded VC.

With the integrators extracted (run r1), tuning3 at the slow-hot crossing reads 0.80% (low range) and 0.79% (high range) from the line, with -38.8 and -39.0 dB at IO2 = 1 uA, and the trim bench leaves 0.75% at the slow-hot crossing (code 29) and 0.92% at the fast-cold crossing (code 0), against 1.48% and 0.51% in the CI run of 3c8d4d0. The CI run of 3744083 gives the same figures and every thd_ends figure of the table. The IO2 of the thd_bottom bench moved with K at low Io2, from 0.9434 to 0.9199 uA at tt and from 0.8941 to 0.8724 uA at ss_cold (`tools/thd_bottom_io2.py` on the tt and ss_cold runs of r1).

## Not changed

The injection cascodes MKAN and MKBN keep their gates on IZ and the least margin of the cell, -0.043 V at ff_hot and -0.044 V at ff, 85 C, 3.0 V, as before the fix. The cascode bias of the earlier rework was not taken up, because drawn it left integrator_k at ss_cold without a running operating point.
