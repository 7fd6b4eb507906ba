# layout: upper and lower units of the multiplier's stacks on common centroids

The output shares MDO and MCO of each half are ten stacks of two 0.32/8 um units in series, the unit of the squaring diodes MD and MC they copy (see the note on the output shares of the diode unit). They are drawn with their diodes: the upper units of a group form one common centroid and its lower units another, two-dimensional over a flipped pair of rows, with a dummy at each end of each row of the group. MCO stands in group C with MC and MDO in group D with MD, so the ratios that set the gain at low Io2 (MCO against MC, MDO against MD) share their centroid. Each group now has a pair of rows of its own. The E loop of each half (the follower ML, its sink MLI, the shunt MT, the load PE and the capacitor CE) stands beside ME at the left end of group C's pair.

The cell is DRC clean and LVS matched, but the excess_phase row fails at tt and ff_hot (see Results). The wire on VCA and VCB is the cause, and no placement within this scheme takes enough of it back.

## Layout

layout/integrator.tcl lists the groups in `matched_groups` as A B device pairs, from the ends of the rows inwards, and the rows of the script name `group:NAME:1` and `group:NAME:2` where a group goes. `stack_row` builds each row from the stacks that the size table holds. Row 1 takes the first half of each A device's stacks on the left and the second half of its B partner's on the right, mirrored about the middle, and row 2 takes the rest with A and B exchanged, at the same columns. Each stack stands lower unit outside, upper unit inside, with its two units side by side, so the node between them stays in one source channel. An alignment mark starts the group at the same x in both rows.

| group | row 1 (flipped) | row 2 |
|---|---|---|
| C | d, COA1 to COA5, CA1, CB2, COB10 to COB6, d | d, COB1 to COB5, CB1, CA2, COA10 to COA6, d |
| D | d, DOA1 to DOA5, DA1, DB2, DOB10 to DOB6, d | d, DOB1 to DOB5, DB1, DA2, DOA10 to DOA6, d |

Here COA1 is the first stack of MCOA (XMCOA over XMCOA_2), drawn lower unit then upper unit from the outside, and d is a dummy of the outer device's unit size. Every device of a group, and each of its halves, centres on the middle of the group in x and between the rows in y, so a linear gradient in either direction cancels in every A B pair and in the ratios MCO to MC and MDO to MD.

The right column holds the two pairs one above the other:

| pair | flipped row | plain row |
|---|---|---|
| C | d MLIA MLA MTA PEA, ME (A B B A between dummies), PEB MTB MLB MLIB d, group C, PCA PCB | d MLD d, group C, KAN KBN |
| D | PDA PDB, group D, MF | group D, KAP KBP, ZC |

Each row of a group is 266 um long, because a 0.32/8 um unit with its guard ring is 10.24 um wide, so both groups in one pair made the right column 671 um wide and the cell 848 um by 373 um (316,300 um2). A pair each brings the cell to 554.4 um by 413.3 um (229,140 um2, against 153,250 um2 for the earlier shares of 0.825/4 and 0.795/4 um units). VCA, NEA and GA stay within pair C and need no spine. NDA now leaves its pair (PCA's gate is in pair C), and XA and IZ had spines before.

The followers MLA and MLB are drawn with source and drain exchanged, so that GA meets MT's gate and MLI's drain in the drain channel of the flipped row and stays local. Each E loop is the mirror of the other about the middle of ME. CEA stands over MLIA to PEA and CEB over PEB to MLIB, each with its Metal5 plate on a via stack from the VSS track above the row and its TopMetal1 plate on a stack that leaves the NEA (or NEB) track in the row's drain channel. MPL's two units stand either side of MPZ in the middle row of the output sources, whose units they copy. The plain row of pair C ends with KAN KBN, and the room right of them, and right of KAP KBP in pair D, is free for a cascode bias.

To add a device to a group, give it in the schematic and in the script's size table as stacks named NAME and NAME_2 (first stack, upper and lower unit), NAME_3 and NAME_4 (second stack) and so on, with the same even number of stacks in both halves, and add its A B pair to the group in `matched_groups`, outer devices first. A new group takes `group:NAME:1` in a flipped row and `group:NAME:2` in the row below it. A half with an odd number of stacks other than one is reported, since this scheme can't centre it. A group with one stack a half is drawn A upper, B upper, B lower, A lower in row 1.

## Results

`signoff run signoff/integrator.toml -j 2` on the drawing above (layout of ebb5bbd) ends SIGNOFF FAIL: DRC clean, LVS matched, pex, and the planted fault mirror_gate_swap caught by LVS (its patch regenerated for the moved lines of the script), but excess_phase reads 4.42 degrees at ff_hot against its limit of 3. integrator_k on the extracted cell, excess phase at the top of either range, from that run:

| corner | excess phase high (deg) | K high (kHz/uA) | excess phase low (deg) | K low (kHz/uA) |
|---|---|---|---|---|
| tt | -3.44 | 46.86 | -0.50 | 9.41 |
| ss_cold | -2.36 | 48.62 | -0.08 | 9.70 |
| ff_hot | -4.42 | 44.56 | -0.70 | 9.02 |

At ss_cold the first operating point latched and ran on its retry. The schematic (`signoff sim signoff/integrator.toml integrator_k --corner ff_hot --schematic`) reads -1.59 degrees at ff_hot, so the extracted wiring adds 2.8 degrees of lag there. The first drawing, with both groups in one pair and the earlier gate heads, read -3.28, -2.20 and -4.25 degrees at tt, ss_cold and ff_hot, and the drawing above with the earlier gate heads -3.58, -2.50 and -4.57 (see the note on gate heads).

The extracted wiring is 3.25 pF. On the sensitive nodes (all capacitance of the net in the extracted netlist, A and B):

| net | wiring (fF) | earlier shares |
|---|---|---|
| VCA, VCB | 127, 141 | 52, 61 |
| NDA, NDB | 105, 98 | 36, 35 |
| XA, XB | 78, 70 | 66, 49 |
| NEA, NEB | 12, 15 | 12, 14 |
| GA, GB | 5, 9 | |
| IZ | 390 | 215 |

We traced the excess phase at ff_hot by removing the capacitors of chosen nets from copies of the bench's extracted netlist. VCA and VCB alone account for 2.5 degrees (-2.05 without them, on the drawing before the gate-head change at -4.57), NDA and NDB for 0.6 and XA and XB for 0.3. With none on VCA, NDA, XA, their twins and IZ the bench reads -1.65 degrees, as the schematic does. Each half of VCA holds 24 gates of the long unit (four of MC, twenty of MCO), whose poly heads carry about 2.4 fF each to the substrate, and its tracks run the length of group C in both rows. Neither shortens by placement within this scheme, so the shares of units cost about 2.5 degrees of layout lag at ff_hot on top of what their gate area costs in the schematic.

THD at the ends of the high range, `signoff sim signoff/araso.toml thd_ends --corner C --at range=1 --samples 0 -j 2` with both integrators extracted from the layout of ebb5bbd:

| condition | bottom (dB) | top (dB) | schematic, bottom / top (dB) |
|---|---|---|---|
| ff_hot | not measured | not measured | -41.8 / -34.5 |
| fast-cold crossing | -35.46 | -36.11 | -38.1 / -40.4 |
| ss_cold | -35.34 | -34.53 | -37.2 / -39.9 |
| slow-hot crossing | not measured | not measured | -42.8 / -34.3 |

At ff_hot and at the slow-hot crossing the bench gives no figure. At the top of the range the envelope of IOUT_SIN overshoots to 7.7 uA peak (ff_hot) and 6.7 uA (slow-hot) against the 5 uA reference and is still 5.6 and 5.4 uA at the end of the run, so fewer than 15 settled cycles are left. The bottom of the range settles at 5.16 and 5.02 uA. This is the integrators' added lag at the top of the high range, the same that the excess_phase row reads. Every end that gives a figure is 2 to 5 dB worse than the schematic, and ss_cold meets the limit of -34 dB by 0.5 dB.
