# layout: the drawn integrator

The integrator is drawn by layout/integrator.tcl, which places the kit's own Magic generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd) and draws every wire itself. `make layout` writes build/layout/integrator.gds, and `make layout-png` renders doc/integrator_layout.png.

## Floorplan

The ten MIM plates sit in one block at the bottom, the eight bank plates in two rows of four and the two C_hi plates stacked at the right. Their Metal5 bottom plates abut into one VDD sheet, and TopMetal1 joins the top plates of each group. Above the capacitors the devices stand in two columns of rows, p rows on the left and n rows on the right, with a field of Metal3 spines between them.

Every device is drawn as units of one finger, each a kit device with its own guard ring. A terminal leaves its unit on a Metal3 stub (drain and gate upwards, source and body downwards) and lands on a track in the channel of its row. Tracks run to the spines on Metal4 from the left column and on Metal2 from the right one, and signal tracks keep an empty slot between them. A net that stays within one channel has no spine. Spines are grouped by the column they serve, and the A and B halves of the multiplier lie on opposite sides of every group and channel. Ports are labelled on their spines.

## Matched groups

| group | row order | units |
|---|---|---|
| state device and copies | two rows, PN SQ NX FB DT PN over PN DT FB NX SQ PN, dummies at both ends | 5 um by 4 um, XMPN four units, the others two |
| gate mirror XMMD, XMMC | MD MC MC MD, dummies at both ends | 7 um by 2 um |
| square-root loop | M3 M2 M1 MO1 M4 M2 M3, dummies at both ends | 6.75, 1.5 and 1.25 um by 4 um |
| square-root input copies | MI MIT MI MIT MOI MIT MI MIT MI, dummies at both ends | 7.5 um by 1.5 um |
| multiplier squaring sets | COA DOA PCA JAN CA JAN DA PDA TA EA PEA F, then the mirror image with the B devices, dummies at both ends | 0.6, 0.69 and 2.0 um by 6.7 um, with their loads, tails and INN copies |
| multiplier input mirrors | two rows, MIP MIN MIO at both ends and the copies of INP and IO2 between | 10, 9 and 8.7 um by 4 um |

Each A and B device of the squaring row is mirrored about the centre of the row, so every pair shares one centroid. The 2 um partners are drawn whole (see the note on split partners). The multiplier's PMOS loads, tails and the INN copies XMJAN and XMJBN share that row, because they hang on its diode nodes (VCA, NDA, NEA and their twins), where wire capacitance adds excess phase (see the note on wiring capacitance). Units that no row names are placed in rows of their own at the bottom of their column, so a device added to a schematic table still reaches LVS.

## Results

The cell is 380.4 um by 324.5 um (123,440 um2), with 1.92 pF of extracted wiring. DRC is clean in the kit's KLayout deck, and LVS matches 75 devices and 13 ports against the netlisted schematic less its wire loads (`signoff run signoff/integrator.toml`, SIGNOFF PASS, which also catches the planted fault mirror_gate_swap by LVS).

The integrator_k figures of the extracted cell at IO2 = 5 uA, the top of each range, are:

| corner | K high (kHz/uA) | K low (kHz/uA) | ratio | excess phase high (deg) | excess phase low (deg) |
|---|---|---|---|---|---|
| tt | 48.78 | 10.02 | 4.866 | -0.62 | 0.66 |
| ss_cold | 49.33 | 10.08 | 4.896 | -0.39 | 1.01 |
| ff_hot | 47.59 | 9.90 | 4.809 | -0.82 | 0.54 |

The schematic gives 48.99 and 10.02 kHz/uA at tt, a ratio of 4.892 and excess phases of -0.41 and 0.70 degrees. At IO2 = 1 uA the extracted cell gives 3.42 and 2.62 degrees at tt (schematic 3.01 and 2.55), and 3.81 and 2.91 degrees at ff_hot.

## Oscillator with the extracted integrator

signoff/araso.toml gives the integrator its layout, so every oscillator bench simulates both integrators extracted (C only). The startup bench without mismatch compares as follows:

| figure | tt range 1 schematic | tt range 1 extracted | ff_hot range 1 schematic | ff_hot range 1 extracted |
|---|---|---|---|---|
| cycles | 3.35 | 3.34 | 10.36 | 11.10 |
| overshoot_pct | 4.22 | 4.97 | 7.08 | 8.28 |
| amp_error_pct | 3.97 | 3.96 | 3.03 | 3.03 |
| quad_error_deg | 0.554 | 0.586 | 0.616 | 0.652 |
| period2_pct | 0.021 | 0.020 | 0.002 | 0.012 |
| freq_khz | 257.49 | 256.31 | 256.86 | 255.37 |
| reenable_cycles | 3.35 | 6.35 | 10.36 | 11.35 |

In range 0 at tt the extracted integrator gives 5.24 cycles, 0.007% overshoot, 3.87% amplitude error, 0.125 degrees of quadrature error and 51.72 kHz (schematic 5.24 cycles, 0.004%, 3.87%, 0.119 degrees and 51.67 kHz).

The overshoot follows the excess phase of the integrators closely: an earlier drawing with -1.26 degrees at the top of the high range gave 8.3% at tt and 10.7% at ff_hot, over the agc_stability limit of 10%.

With the eight fixed-seed mismatch samples (startup, tt, range 1, extracted integrator), where every unit of the drawn cell draws its own mismatch, the amplitude error runs from 1.9% to 14.9%, with samples 6 (14.9%) and 8 (14.2%) over the 10% of the amplitude_mismatch row. The schematic's worst was 24.8% (sample 6). The quadrature error stays within 1.41 degrees. The envelope overshoot, which no row samples, reaches 11.8% (sample 2) and 16.2% (sample 7).

## Bank against the fixed part

We measured the capacitance of each node from K, with C_hi's plates shrunk to 60 um in one copy of the extracted netlist, so that the gain constant drops out (integrator_k, tt, extracted):

| node | MIM (pF) | parasitic (pF) | total (pF) |
|---|---|---|---|
| C_hi (VG with gate load, vch) | 16.01 | 1.82 | 17.83 |
| bank | 66.88 | 1.96 | 68.84 |

The extracted wiring accounts for 0.20 pF of the C_hi parasitic (0.14 on VG, 0.07 on vch) and 0.11 pF of the bank's. The rest is the gate load of the state devices, and on the bank side it shows in the schematic too (its ratio of 4.892 needs about 2 pF beside the plates).

One trim code serves both ranges when the bank holds four times the fixed part, 71.31 pF. In copies of the extracted netlist, eight bank plates of 75.8 and 75.9 um gave ratios of 4.992 and 5.002, so 75.88 um (+3.5% in area over 74.6 um) gives 5.000 at tt. The ratio still spreads over the corners (4.809 to 4.896 now, so about 4.94 to 5.03 with the larger bank), because the gate load does not follow the MIM corners.

Note that the kit's cap_cmim PCell stops at 8 pF a plate, which the present 74.6 um bank plates (8.36 pF) already pass and the 73 um C_hi plates (8.005 pF) just reach. Nine bank plates of 71.53 um (7.69 pF each) stay within it; nine of 71.55 um gave a ratio of 5.002.
