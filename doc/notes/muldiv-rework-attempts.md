# muldiv: rework of the E loop and the output shares, tried and set aside

The multiplier/divider limits THD at the bottom of the ranges at the slow-hot crossing (its E loop leaves saturation) and with mismatch (its gain at low Io2 rests on a width offset between the output shares). We reworked the block in three steps on the schematic, drew the result, and set it aside once the drawn cell was extracted. Step 1 is now in the design on its own, drawn beside ME, with the output shares of a2616cc in two stacks a half and their ratio set again (doc/notes/thd-ends-hot-low-supply.md). Steps 2 and 3 stay set aside, and are kept in the notes below and in the history of the project.

| step | note | what it did, on the schematic |
|---|---|---|
| 1 | muldiv-e-loop-follower.md | MT (2/0.5 um) driven from NE through a follower at 0.2 Iz, 150 fF of cap_cmim on NE as the loop's dominant pole: every device of the E loop keeps 0.15 V or more at the three corners and both crossings, and the slow-hot bottoms meet -34 dB. With the old shares the fall of the gain over Iz at IO2 = 1 uA doubled (11 to 18%), so the bottoms at ss_cold and fast-cold fell to -32 dB. |
| 2 | muldiv-share-units.md | MCO and MDO as ten stacks of the diodes' own 0.32/8 um unit, MF 0.55 um: the shares copy their diodes at exactly five, and with the follower the fall is 0.8 to 2.9% at every condition. |
| 3 | muldiv-cascode-bias.md | the injection cascodes' gates on NK, a diode stacked on the follower's bias, in place of IZ: every device of the cell keeps 0.17 V or more at every condition (muldiv_headroom closed on the schematic). |

## On the schematic

Steps 1 and 2 together (commit 970935b, every block from its schematic, `signoff sim`):

| bench | condition | figure | eb04809 |
|---|---|---|---|
| thd_ends, range 1, bottom / top | ss_cold | -37.24 / -39.91 dB | -37.77 / -40.91 dB (extracted) |
| | slow-hot | -42.83 / -34.27 dB | -25.36 dB bottom (extracted) |
| | ff_hot | -41.79 / -34.51 dB | -35.28 dB top (extracted) |
| | fast-cold | -38.14 / -40.37 dB | -39.17 dB bottom (extracted) |
| thd at 150 kHz | tt | -47.30 dB | -46.44 dB (extracted) |
| thd_mismatch, 8 samples | tt | -48.0 to -36.8 dB, median -40.9 dB, all met | -43.3 to -32.5 dB, 3 missed (extracted) |
| thd_ends_mismatch, 8 samples | ss_cold | -41.6 to -28.3 dB, 6 missed | -32.8 to -24.4 dB, 8 missed (extracted) |
| integrator_k, excess_deg | ff_hot | 1.62 deg | 0.44 deg (extracted) |

Step 3 moved the slow-hot top to -35.43 dB and the ss_cold bottom to -36.64 dB (thd_ends, range 1, schematic). The runs are named in the step notes, and the mismatch runs (thd_mm and tb_ss) were made on 970935b with the samples' IO2 at ss_cold from a thd_ends run of that design (0.869 uA).

## Drawn

Each half of VC then carries 24 long gates (MC and MCO) and IZ 48 more. A 0.32/8 unit with its guard ring is 10.24 um wide, so each row of a group is 266 um long, and the groups took a pair of rows each. The drawn cell of steps 1 and 2 (layout of ebb5bbd, DRC clean, LVS matched, F3 caught) was 554 by 413 um (229,140 um2 against 153,250 um2), with 127 and 141 fF of wire on VCA and VCB (52 and 61 before), 105 and 98 fF on NDA and NDB, and 390 fF on IZ (215 before). Removing the wire of VC, ND, X and IZ from copies of the extracted bench netlist brings the excess phase back to its schematic value, and VC alone accounts for 2.5 degrees of it at ff_hot.

| extracted, layout of ebb5bbd | tt | ss_cold | ff_hot |
|---|---|---|---|
| excess_hi_deg, RZ 11 um (design) | -3.44 | -2.36 | -4.42 |
| RZ 15 um | -2.13 | -0.73 | -3.40 |
| RZ 18 um | -1.15 | +0.48 | -2.64 |
| RZ 21 um | -0.18 | +1.68 | -1.88 |

A longer zero resistor centres the excess phase (`signoff sim signoff/integrator.toml integrator_k`, runs ik_11 to ik_21), but not the distortion at the top of the high range, where the pole of VC and IZ acts on the divider's denominator. With RZ at 21 um, thd_ends at ff_hot in range 1 reads -39.05 dB at the bottom and -32.57 dB at the top, and -34.99 / -39.27 dB at the fast-cold crossing (both integrators extracted, run te_ff_21). At RZ 11 um the top at ff_hot and at the slow-hot crossing gave no figure, because the envelope overshot to 7.7 uA and had not settled by the end of the run, and ss_cold read -35.34 / -34.53 dB. The drawn rework therefore misses thd_ends at ff_hot, a row the design meets, and we set it aside.

With step 3 added to the drawing (MKD beside MLD, RZ 21 um), integrator_k at ss_cold found no running operating point in the low range at IO2 = 3 uA in three tries, so the excess_phase row had no figure there; tt and ff_hot read -0.17 and -1.81 degrees.

## What it leaves

- The follower keeps the E loop saturated at every condition, and shares of the diode unit remove the fall at its cause. Both hold on the schematic.
- Their cost is the gate area and wiring of 0.32/8 um units on VC and IZ. A drawn version needs either a shorter share unit whose diodes are built of the same unit, or a routing of VC and IZ that does not run the full length of both rows of a group.
- A follower with the old shares needs the old width offset retuned (the fall doubles), which is the kind of cancellation the design review asked to remove. The design now does this, with MCO at 0.981 of MDO.
