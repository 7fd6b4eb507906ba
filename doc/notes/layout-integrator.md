# layout: the drawn integrator

The integrator is drawn by layout/integrator.tcl, which places the kit's own Magic generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd) and draws every wire itself. `make layout` writes build/layout/integrator.gds, and `make layout-png` renders doc/integrator_layout.png.

## Floorplan

The eleven MIM plates sit in one block at the bottom: the nine bank plates in a row of five over a row of four, and the two C_hi plates stacked at the right. Their Metal5 bottom plates abut into one VDD sheet, and TopMetal1 joins the top plates of each group (see the note on the empty slot in the capacitor block). Above the capacitors the devices stand in two columns of rows, p rows on the left and n rows on the right (the square-root cell's NMOS tail row stands on the left too, to even the columns), with a field of Metal3 spines between them. The shutdown device XMPU sits at the end of the row of switches and the replica, and EN is a labelled port like the others.

Every device is drawn as units of one finger, each a kit device with its own guard ring. The gate contacts cover about 1.6 um of each poly head (see the note on gate-head capacitance). A terminal leaves its unit on a Metal3 stub (drain and gate upwards, source and body downwards, the other way round in the flipped row of the multiplier's pair) and lands on a track in a channel of its row. Tracks run to the spines on Metal4 from the left column and on Metal2 from the right one, and signal tracks keep an empty slot between them. A net that stays within one channel, or within the two drain and gate channels of the multiplier's pair of rows (joined by short Metal3 links), has no spine. Spines are grouped by the column they serve, and the A and B halves of the multiplier lie on opposite sides of every group and channel. Ports are labelled on their spines.

## Matched groups

| group | row order | units |
|---|---|---|
| state device and copies | two rows, PN SQ NX FB DT PN over PN DT FB NX SQ PN, dummies at both ends | 5 um by 4 um, XMPN four units, the others two |
| gate mirror XMMD, XMMC | MD MC MC MD, dummies at both ends | 7 um by 2 um |
| square-root loop | M3 M2, then M1 M4 MO1 M4 M1 between dummies, then M2 M3, dummies at both ends | 6.75, 0.75 and 1.25 um by 4 um |
| square-root input copies | MI MIT MI MIT MOI MIT MI MIT MI, dummies at both ends | 7.5 um by 1.5 um |
| multiplier squaring sets | a flipped row over a plain one: LIA LA TA PEA, ME, PEB TB LB LIB, group C, PCA PCB, group D, F over LD, group C, KAN KBN, PDA PDB, group D, KAP KBP, ZC | stacks of two units in series, two stacks a half: MC and MD 0.32/8, MDO 0.8/4, MCO 0.785/4; ME 1.125/2.5 two in parallel; MT 2/0.5, ML 1/2, MLI and MLD 2/2 |
| multiplier input mirrors | two rows, MIP MIN MIO at both ends, JAP JAO JBN between in the upper row and JBP JBO JAN in the lower | 10 um by 4 um |
| multiplier output sources | five rows of PSA PSB PZ PSB PSA, the middle one with the follower bias PL either side of PZ, dummies at both ends | 1 um by 10 um |

The A and B twins of the multiplier's squaring sets and the square-root loop's M1 and M4 are split into units in their schematics and interleaved, each group between dummies of its own unit size. The series stacks of MCO with MC and of MDO with MD stand in two groups over the pair of rows, each drawn so that its upper units and its lower units form two-dimensional common centroids (see the note on stack centroids). ME, M1 and M4 are A B B A in one row. The E loop of each half (MLI, ML, MT and PE) stands beside ME, B as the mirror of A, under its 10 by 10 um capacitor CE, and the follower bias diode MLD stands below it in the plain row. The note on matched units gives the first splits, why each is sized so, and the block figures before and after. The pair of rows holds everything that hangs on the diode and tail nodes (VCA, NDA, NEA, XA and their twins), because wire there adds excess phase (see the note on wiring capacitance). The injection copies XMJAP, XMJAO and XMJAN drain into the cascode sources JA and KA, which are low impedance, so they sit with the input diodes they copy, each above or below its partner of the other half. The output sources are common-centroid within each row. Units that no row names are placed in rows of their own at the bottom of their column, so a device added to a schematic table still reaches LVS.

## Results

`signoff run signoff/integrator.toml` on the drawing with the shutdown device and the interleaved matched sets ends SIGNOFF PASS: DRC clean in the kit's KLayout deck, LVS matched uniquely against the netlisted schematic less its wire loads, pex, the excess_phase row met at every corner, and the planted fault mirror_gate_swap caught by LVS. The cell is 437.7 um by 341.3 um (149,396 um2; 142,381 um2 before the matched sets were split) with 2.38 pF of extracted wiring (2.07 pF before).

integrator_k on the extracted cell, from that run and from `signoff sim signoff/integrator.toml integrator_k --corner C` on the same tree:

| corner | K high (kHz/uA) | K low (kHz/uA) | ratio | excess phase high (deg) | excess phase low (deg) | k_io2_error_pct |
|---|---|---|---|---|---|---|
| tt | 48.80 | 9.744 | 5.008 | -0.95 | 0.19 | 4.03 |
| ss_cold | 50.92 | 10.12 | 5.029 | -0.30 | 0.58 | 2.60 |
| ff_hot | 45.76 | 9.205 | 4.971 | -1.49 | 0.05 | 5.68 |

Before the split (same bench, the drawing of commit db70320 with the shutdown device added) the excess phases were -0.38 and 0.26 degrees at tt, 0.24 and 0.64 at ss_cold and -0.89 and 0.13 at ff_hot, and K high 48.15 kHz/uA at tt. The lag grew with the wire on VCA, XA and IZ (see the note on matched units). The schematic with its estimated wire loads (`--schematic`) gives -0.15, 0.53 and -0.73 degrees at the top of the high range at tt, ss_cold and ff_hot.

Once the matched sets were split, the bench's operating point at IO2 = 1 uA latched in the cell's zero state at tt and ss_cold; the deck now starts its operating points near the running state (see the note on the integrator_k latch).

## Mismatch with the extracted integrator

`signoff sim signoff/araso.toml startup --corner tt --samples 8 --at range=1 -j 2 --out /tmp/layout_mm` (integrators extracted from this drawing, the other blocks schematic, 8 fixed seeds) gives amplitude errors from 2.16 to 6.56% (worst sample 6) against the 10% of amplitude_mismatch, and quadrature errors from 0.02 to 1.80 degrees (worst sample 7) against the 2 degrees of quadrature_mismatch. The nominal run at the same point gives 0.77% and 0.60 degrees, 5.98% overshoot and 247.1 kHz. The sign-off record of commit 529ff83 (before the shutdown device and this drawing) had 6.57% and 1.52 degrees. The draws of a sample fall on other devices once the instance list changes, so samples of the two runs do not compare one by one.

## Oscillator with the extracted integrator (earlier drawings)

signoff/araso.toml gives the integrator its layout, so every oscillator bench simulates both integrators extracted (C only). These figures are from the drawings before the shutdown device and the split matched sets, and from the benches as they stood then. `signoff sim signoff/araso.toml startup --corner ff_hot --at range=1 --samples 0` gives:

| drawing | excess phase high at ff_hot (deg) | cycles | overshoot_pct | amp_error_pct | quad_error_deg | freq_khz |
|---|---|---|---|---|---|---|
| first pass, full gate heads | -2.03 | 15.36 | 13.91 | 0.93 | 0.624 | 226.52 |
| short gate heads | -1.94 | 14.61 | 13.46 | 0.94 | 0.623 | 226.66 |
| reordered squaring row | -1.88 | 14.61 | 13.08 | 0.94 | 0.622 | 226.53 |
| five rows of output sources | -1.88 | 14.60 | 13.08 | 0.93 | 0.621 | 226.23 |

The agc_stability limit of 10% is missed in every case. The overshoot follows the excess phase as before (the previous drawing gave 8.3% at -0.82 degrees), and the schematic's own -1.57 degrees at ff_hot already points to about 11%, so the layout alone can't bring the loop under the limit.

## Bank against the fixed part

The bank plates were tuned on the extracted cell for a ratio of 5.000 at tt, so that one trim code serves both ranges. With the clamped copy of the bench, nine plates of 71.6 um gave 5.061 and plates of 71.0 um gave 4.993, about 0.113 per um of plate side, so the plates are now 71.06 um (about 7.6 pF each, within the 8 pF of the kit's PCell). The present drawing gives 4.996 at tt in the clamped copy. The ratio still spreads over the corners (4.952 to 5.023), because the gate load on VG does not follow the MIM corners.

## Zero resistor at 11 um

The wiring of the interleaved units added lag at ff_hot, and the startup bench then overshot by 11.8% there (see the note on the zero at ff_hot), so the zero resistor XRZ is now 11 um long in the schematic and the drawing. `signoff run signoff/integrator.toml` on that drawing ends in SIGNOFF PASS: DRC clean, LVS matched, F3 caught, area 151,150 um2, and excess phase at the top of the high range of -0.45, +0.41 and +1.42 degrees at ff_hot, tt and ss_cold. The run was made before the integrator_k operating points were last refined (see the note on the integrator_k latch).
