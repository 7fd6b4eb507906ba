# layout: the drawn integrator

The integrator is drawn by layout/integrator.tcl, which places the kit's own Magic generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd) and draws every wire itself. `make layout` writes build/layout/integrator.gds, and `make layout-png` renders doc/integrator_layout.png.

## Floorplan

The eleven MIM plates sit in one block at the bottom: the nine bank plates in a row of five over a row of four, and the two C_hi plates stacked at the right. Their Metal5 bottom plates abut into one VDD sheet, and TopMetal1 joins the top plates of each group (see the note on the empty slot in the capacitor block). Above the capacitors the devices stand in two columns of rows, p rows on the left and n rows on the right, with a field of Metal3 spines between them.

Every device is drawn as units of one finger, each a kit device with its own guard ring. The gate contacts cover about 1.6 um of each poly head (see the note on gate-head capacitance). A terminal leaves its unit on a Metal3 stub (drain and gate upwards, source and body downwards) and lands on a track in the channel of its row. Tracks run to the spines on Metal4 from the left column and on Metal2 from the right one, and signal tracks keep an empty slot between them. A net that stays within one channel has no spine. Spines are grouped by the column they serve, and the A and B halves of the multiplier lie on opposite sides of every group and channel. Ports are labelled on their spines.

## Matched groups

| group | row order | units |
|---|---|---|
| state device and copies | two rows, PN SQ NX FB DT PN over PN DT FB NX SQ PN, dummies at both ends | 5 um by 4 um, XMPN four units, the others two |
| gate mirror XMMD, XMMC | MD MC MC MD, dummies at both ends | 7 um by 2 um |
| square-root loop | M3 M2 M1 MO1 M4 M2 M3, dummies at both ends | 6.75, 1.5 and 1.25 um by 4 um |
| square-root input copies | MI MIT MI MIT MOI MIT MI MIT MI, dummies at both ends | 7.5 um by 1.5 um |
| multiplier squaring sets | TA PEA EA COA CA KAN PCA PDA KAP DA DOA F, then the mirror image with the B devices, dummies at both ends | 0.32, 1.8 and 1.89 um by 8 um, with their loads, tails and cascodes |
| multiplier input mirrors | two rows, MIP MIN MIO at both ends, JAP JAO JBN between in the upper row and JBP JBO JAN in the lower | 10 um by 4 um |
| multiplier output sources | five rows of PSA PSB PZ PSB PSA, dummies at both ends | 1 um by 10 um |

Each A and B device of the squaring row is mirrored about the centre of the row, so every pair, the cascodes XMKAP/XMKBP and XMKAN/XMKBN included, shares one centroid. The row holds everything that hangs on the diode and tail nodes (VCA, NDA, NEA, XA and their twins), because wire there adds excess phase (see the note on wiring capacitance). Its order keeps the VCA devices within five units and the NDA devices within four. The injection copies XMJAP, XMJAO and XMJAN now drain into the cascode sources JA and KA, which are low impedance, so they sit with the input diodes they copy, each above or below its partner of the other half. The output sources are common-centroid within each row. Units that no row names are placed in rows of their own at the bottom of their column, so a device added to a schematic table still reaches LVS.

## Results

The cell is 438.5 um by 324.7 um (142,381 um2), with 2.07 pF of extracted wiring. DRC is clean in the kit's KLayout deck, and LVS matches uniquely against the netlisted schematic less its wire loads (84 devices and 39 nets in netgen). The planted fault mirror_gate_swap still fails LVS. These come from `signoff run signoff/integrator.toml`, which ends in SIGNOFF FAIL on the excess_phase row alone: at tt and ss_cold the bench finds no operating point in range 1 (see the note on the range 1 operating point).

The integrator_k figures of the extracted cell at IO2 = 5 uA, the top of each range, are below. The ff_hot row comes from that signoff run. Because the signoff run has no range 1 values at tt and ss_cold, all three rows were also taken from hand-run copies of the bench deck with the servo clamped at zero, and at ff_hot these agree with the signoff run.

| corner | K high (kHz/uA) | K low (kHz/uA) | ratio | excess phase high (deg) | excess phase low (deg) |
|---|---|---|---|---|---|
| tt | 47.93 | 9.594 | 4.996 | -1.78 | 0.28 |
| ss_cold | 50.39 | 10.03 | 5.023 | -1.61 | 0.63 |
| ff_hot | 44.56 | 9.00 | 4.952 | -1.88 | 0.17 |

The schematic without its wire loads gives excess phases of -1.44 degrees at tt and -1.57 degrees at ff_hot at the top of the high range, so most of the lag now comes from the re-tuned multiplier itself. On the first pass of this drawing, removing the wiring capacitance of NDA, VCA and their twins from a copy of the extracted netlist brought tt back to the schematic's figure, while NZ, IZ, XA, NEA, JA and KA (with their twins) moved it by 0.1 degree or less. At IO2 = 1 uA the clamped copy gives 2.49 and 2.37 degrees at ff_hot.

## Oscillator with the extracted integrator

signoff/araso.toml gives the integrator its layout, so every oscillator bench simulates both integrators extracted (C only). `signoff sim signoff/araso.toml startup --corner ff_hot --at range=1 --samples 0` gives:

| drawing | excess phase high at ff_hot (deg) | cycles | overshoot_pct | amp_error_pct | quad_error_deg | freq_khz |
|---|---|---|---|---|---|---|
| first pass, full gate heads | -2.03 | 15.36 | 13.91 | 0.93 | 0.624 | 226.52 |
| short gate heads | -1.94 | 14.61 | 13.46 | 0.94 | 0.623 | 226.66 |
| reordered squaring row | -1.88 | 14.61 | 13.08 | 0.94 | 0.622 | 226.53 |
| five rows of output sources (present) | -1.88 | 14.60 | 13.08 | 0.93 | 0.621 | 226.23 |

The agc_stability limit of 10% is missed in every case. The overshoot follows the excess phase as before (the previous drawing gave 8.3% at -0.82 degrees), and the schematic's own -1.57 degrees at ff_hot already points to about 11%, so the layout alone can't bring the loop under the limit.

## Bank against the fixed part

The bank plates were tuned on the extracted cell for a ratio of 5.000 at tt, so that one trim code serves both ranges. With the clamped copy of the bench, nine plates of 71.6 um gave 5.061 and plates of 71.0 um gave 4.993, about 0.113 per um of plate side, so the plates are now 71.06 um (about 7.6 pF each, within the 8 pF of the kit's PCell). The present drawing gives 4.996 at tt in the clamped copy. The ratio still spreads over the corners (4.952 to 5.023), because the gate load on VG does not follow the MIM corners.

## Interleaved twins and the shutdown device

The multiplier/divider's A and B twins (MDA/MDB, MCA/MCB, MDOA/MDOB, MCOA/MCOB, MEA/MEB, MTA/MTB) and the square-root loop's XM1 and XM4 are now split into units of equal size (in series for the long, narrow devices) and interleaved in ABBA order, with dummies at the ends of each group, so a gradient no longer gives a pair equal and opposite errors. The schematics carry the same units, and each unit is its own instance so that the units draw mismatch apart. The shutdown PMOS XMPU and the port EN are drawn as well, and the zero resistor is 11 um long (see the note on the zero at ff_hot).

`signoff run signoff/integrator.toml` on the merged tree ends in SIGNOFF PASS: DRC clean, LVS matched, F3 caught, area 151,150 um2, and excess phase at the top of the high range of -0.45, +0.41 and +1.42 degrees at ff_hot, tt and ss_cold. integrator_k now starts every operating point from the running state of the cell (nodesets on the labelled and inner nets), because the 1 uA point of the low range latched at tt and ss_cold with the gate nodes alone once the units were interleaved.
