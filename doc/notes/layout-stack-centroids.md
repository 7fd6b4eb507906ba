# layout: upper and lower units of the multiplier's stacks on common centroids

Each half of MDO and MCO was one stack of two units in series with one gate, drawn A upper, B upper, B lower, A lower in one row. In such a stack the upper unit carries most of the threshold sensitivity, so the weighted centroids of A and B sat about 0.4 pitch apart and a gradient along the row was cut by about 80% rather than cancelled. MDO and MCO are now drawn as MC and MD were, and together with them: the upper units of a group form one common centroid and its lower units another, two-dimensional over the flipped pair of rows, with a dummy at each end of each row of the group. MCO stands in one group with MC and MDO with MD, so the ratios that set the gain at low Io2 (MCO against MC, MDO against MD) share their centroid. MT keeps its one stack a half for now (see below).

## Schematic

A common centroid of upper units needs two of them a half, so MDO and MCO are now two stacks in parallel a half, each of two units in series, as MC and MD already were. The new units are XMDOA_3 and XMDOA_4 (middle node DOA2), and likewise for MDOB, MCOA and MCOB. The drain-side unit of the first stack keeps the device's name, so the saturation probes of muldiv_transfer still read it.

| device | before | now |
|---|---|---|
| MDO | one stack of two 1.58/4 | two stacks of two 0.825/4 |
| MCO | one stack of two 1.52/4 | two stacks of two 0.795/4 |
| MT | one stack of two 0.3/2 | unchanged |

The first split kept the W/L with units of 0.79 and 0.76 um, but the kit model's narrow-width effect makes a unit of half the width drive about 4% less than half the current. The gain fell by 4% and its fall over Iz at IO2 = 1 uA rose from 6.8 to 7.8%. Both units were therefore widened by the same 0.035 um, which keeps the ratio of MCO to MDO at 0.964 and brings the fall back to 6.9%. The fall sets the THD at the range ends and the gain only shifts K, which the trim takes up, so the widths were chosen for the fall.

| MDO / MCO units (um) | gain at IO2 = 1 uA, Iz = 3.5 / 5 / 6.1 uA, tt | fall | gain_error_pct | same at ff_hot | fall |
|---|---|---|---|---|---|
| one stack of 1.58 / 1.52 (before) | 1.114 / 1.069 / 1.038 | 6.8% | 0.57 | 1.057 / 1.007 / 0.972 | 8.0% |
| 0.79 / 0.76 | 1.072 / 1.022 / 0.988 | 7.8% | 3.56 | | |
| 0.815 / 0.785 | 1.114 / 1.066 / 1.034 | 7.2% | 0.14 | | |
| 0.825 / 0.795 (drawn) | 1.131 / 1.084 / 1.053 | 6.9% | 1.23 | 1.070 / 1.021 / 0.988 | 7.6% |

The figures are from `signoff sim signoff/araso.toml muldiv_transfer --corner C --samples 0 --schematic`, before on a copy of commit eb04809 and after on the sizes named. The output shares are due to be rebuilt so that the fall is removed at its cause, and their widths will be set again then.

MT was split the same way at first: two stacks a half of 0.3 by 4 um units, the only split that keeps its W/L at the kit's narrowest width. That puts four times the gate area on NEA and NEB, and THD at the ends of the high range at ff_hot fell by 1.0 dB at the top and 2.6 dB at the bottom (thd_ends, ff_hot, range 1, extracted: -34.17 and -38.71 dB with MT split, -35.13 and -41.30 dB with MT whole, both with the 0.825 and 0.795 um shares). MT is therefore drawn A B B A in one row as before. Its matching matters little, because it only shunts XA inside the E loop, and the widened MT of the planned level-shifted E loop can take two stacks a half at its own gate area.

## Layout

layout/integrator.tcl lists the groups in `matched_groups` as A B device pairs, from the ends of the rows inwards, and the rows of the script name `group:NAME:1` and `group:NAME:2` where a group goes. `stack_row` builds each row from the stacks that the size table holds. Row 1 takes the first half of each A device's stacks on the left and the second half of its B partner's on the right, mirrored about the middle, and row 2 takes the rest with A and B exchanged, at the same columns. Each stack stands lower unit outside, upper unit inside, with its two units side by side, so the node between them stays in one source channel. An alignment mark starts the group at the same x in both rows.

| group | row 1 (flipped) | row 2 |
|---|---|---|
| C | d COA_2 COA CA_2 CA CB_3 CB_4 COB_3 COB_4 d | d COB_2 COB CB_2 CB CA_3 CA_4 COA_3 COA_4 d |
| D | d DOA_2 DOA DA_2 DA DB_3 DB_4 DOB_3 DOB_4 d | d DOB_2 DOB DB_2 DB DA_3 DA_4 DOA_3 DOA_4 d |
| T | d TA TB TB_2 TA_2 d | none |

Here d is a dummy of the outer device's unit size. The upper units of each device (COA and COA_3, CA and CA_3, and so on) stand at mirrored columns of the two rows, as do the lower ones, so every device of a group, and each of its halves, centres on the middle of the group in x and between the rows in y. A linear gradient in either direction then cancels in every A B pair and in the ratios MCO to MC and MDO to MD. A group with one stack a half, as T is, is drawn A upper, B upper, B lower, A lower in row 1.

The pair of rows reads, from the left: MT, PEA PEB, ME (A B B A), group C, PCA PCB, group D, MF over group C, KAN KBN, PDA PDB, group D, KAP KBP, ZC. KAN and KBN, whose drains are VCA and VCB, stand right of group C in the lower row. Standing at the left end of that row, with the alignment gap between them and the group, they left VCA with 63 fF of wire and the top of the high range at ff_hot at -34.86 dB (thd_ends, range 1, extracted). The source and drain exchange of the lower units, the middle nodes' single track slots and their side of every channel follow from the groups, so they need no lists of their own.

To add a device to a group, give it in the schematic and in the script's size table as stacks named NAME and NAME_2 (first stack, upper and lower unit), NAME_3 and NAME_4 (second stack) and so on, with the same even number of stacks in both halves, and add its A B pair to the group in `matched_groups`, outer devices first. A new group takes `group:NAME:1` in the flipped row and `group:NAME:2` in the row below. A half with an odd number of stacks other than one is reported, since this scheme can't centre it. A change of unit size or of stack count needs no change to the rows: four stacks a half of 0.32/8 units for MDO were drawn in a trial copy of the script, DRC clean, with the rows built as above.

## Results

`signoff run signoff/integrator.toml -j 2` on the redrawn cell ends SIGNOFF PASS: DRC clean, LVS matched uniquely, pex, excess_phase met at every corner and the planted fault mirror_gate_swap caught by LVS (its patch regenerated for the moved lines of the script). The cell is 437.7 um by 350.1 um (153,250 um2, against 151,150 um2 before), because the channels of the pair of rows hold more tracks. integrator_k on the extracted cell, from that run on 6b51194, against the same run on eb04809:

| corner | excess phase high (deg), before | after | K high (kHz/uA), before | after | excess phase at IO2 = 1 uA, low range (deg), before | after |
|---|---|---|---|---|---|---|
| tt | 0.41 | 0.25 | 48.26 | 48.80 | 1.75 | 1.91 |
| ss_cold | 1.40 | 1.27 | 50.27 | 51.30 | 1.71 | 1.90 |
| ff_hot | -0.44 | -0.61 | 45.18 | 45.64 | 2.17 | 2.28 |

The excess_phase row reads 0.25, 1.27 and 0.61 degrees. At ss_cold the bench's first operating point latched and ran on its retry (see the note on the integrator_k latch). K rises by 1 to 2% with the wider share units. The extracted wiring grew from 2.38 to 2.51 pF. On the sensitive nodes (before, after): VCA and VCB 49 and 53 fF to 52 and 61 fF, NDA and NDB 29 and 31 fF to 36 and 35 fF, XA and XB 59 and 43 fF to 66 and 49 fF, NEA and NEB 12 and 13 fF to 12 and 14 fF, IZ 191 to 215 fF. VG and mdn (OUTP and OUTN of the multiplier) carry 37 fF more each, because the output shares now stand in both rows, which is small against the state capacitor.

THD at the range ends was checked at ff_hot and at the fast-cold crossing, where its margins are smallest, with `signoff sim signoff/araso.toml thd_ends --corner ff_hot --samples 0 --at range=1` (integrators extracted):

| design | ff_hot, bottom / top (dB) | fast-cold, bottom / top (dB) |
|---|---|---|
| before (CI run of b1bc842, worse end only) | -35.28 | -39.17 |
| MDO and MCO at 0.79 and 0.76 um, MT split | -37.93 / -34.17 | |
| MDO and MCO at 0.825 and 0.795 um, MT split | -38.71 / -34.17 | |
| MDO and MCO at 0.825 and 0.795 um, MT whole (trial layout) | -41.30 / -35.13 | |
| drawn (6b51194) | -41.01 / -35.20 | -37.75 / -40.60 |

The drawn cell keeps the top of the high range at ff_hot, where the limit of -34 dB is closest. The bottom of the high range at the fast-cold crossing reads 1.4 dB worse than before, at 3.8 dB of margin. There the gain's fall over Iz matters most, and the split moves it as the table of share widths shows. Range 0 was not rerun on the drawn cell. An earlier drawing with the same devices (KAN and KBN at the left end of the lower row) read -40.89 dB at ff_hot in range 0, against -40.65 dB before.

## Mismatch

`signoff sim signoff/araso.toml startup --corner tt --samples 8 --at range=1 -j 2` with both integrators extracted and the other blocks as schematics:

| design | amplitude_mismatch (%), worst sample | quadrature_mismatch (deg), worst sample | nominal run |
|---|---|---|---|
| before (eb04809) | 5.86 (3), from 0.77 | 1.24 (6), from 0.09 | 10.79 cycles, 243.9 kHz |
| drawn (6b51194) | 5.89 (4), from 1.16 | 1.20 (6), from 0.10 | 10.89 cycles, 246.8 kHz |
| MDO and MCO at 0.79 and 0.76 um, MT split | 6.45 (4) | 1.73 (8) | 11.42 cycles, 233.9 kHz |
| drawn, KAN and KBN at the left end of the lower row | 5.85 (4) | 1.51 (3) | 10.89 cycles, 246.8 kHz |

Both rows stay within their limits of 10% and 2 degrees. With `--seed 2` the design before read 7.61% and 1.10 degrees and the first split 6.06% and 1.44 degrees. The two drawings of the same schematic differ by 0.3 degrees in quadrature, so the figure of 8 samples moves with the wiring as well as with the devices.

The simulated mismatch is random per device, with no gradient, so the new placement can't show in these runs. What they show is the schematic split: the draws fall on other devices once the instance list changes, so samples of two designs do not compare one by one.
