# layout: the drawn integrator

The integrator is drawn by layout/integrator.tcl, which places the kit's own Magic generators (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, rppd) and draws every wire itself. `make layout` writes build/layout/integrator.gds, and `make layout-png` renders doc/integrator_layout.png.

## Floorplan

The ten MIM plates sit in one block at the bottom, the eight bank plates in two rows of four and the two C_hi plates stacked at the right. Their Metal5 bottom plates abut into one VDD sheet, and TopMetal1 joins the top plates of each group. Above the capacitors the devices stand in two columns of rows, PMOS on the left and NMOS on the right, with a field of Metal3 spines, one per net, between them.

Every device is drawn as units of one finger, each a kit device with its own guard ring. A terminal leaves its unit on a Metal3 stub (drain and gate upwards, source and body downwards) and lands on a track in the channel of its row. Tracks run to the spines on Metal4 from the left column and on Metal2 from the right one. Ports are labelled on their spines.

## Matched groups

| group | row order | units |
|---|---|---|
| state device and copies | two rows, PN SQ NX FB DT PN over PN DT FB NX SQ PN, dummies at both ends | 5 um by 4 um, XMPN four units, the others two |
| gate mirror XMMD, XMMC | MD MC MC MD, dummies at both ends | 7 um by 2 um |
| square-root loop | M3 M2 M1 MO1 M4 M2 M3, dummies at both ends | 6.75, 1.5 and 1.25 um by 4 um |
| square-root input copies | MI MIT MI MIT MOI MIT MI MIT MI, dummies at both ends | 7.5 um by 1.5 um |
| multiplier squaring sets | COA DOA CA EA DA F, then ZC DB EB CB DOB COB, dummies at both ends | 0.6, 0.69 and 2.0 um by 6.7 um |
| multiplier input mirrors | two rows, each device on both sides of both rows | 10, 9 and 8.7 um by 4 um |

Each A and B device of the squaring sets is mirrored about the centre of the row, so every pair shares one centroid. The 2 um partners are drawn whole (see the note on split partners). Units that no row names are placed in rows of their own at the bottom of their column, so a device added to a schematic table still reaches LVS.

## Results

The cell is 380.4 um by 292.3 um (111,190 um2), with 2.19 pF of extracted wiring. DRC is clean in the kit's KLayout deck, and LVS matches 75 devices and 13 ports against the netlisted schematic less its wire loads (`signoff run signoff/integrator.toml`, which also catches the planted fault mirror_gate_swap by LVS).

The integrator_k figures of the extracted cell (IO2 = 5 uA) are:

| corner | K high (kHz/uA) | K low (kHz/uA) | ratio | excess phase high (deg) | excess phase low (deg) |
|---|---|---|---|---|---|
| tt | 48.85 | 10.03 | 4.872 | 0.51 | 0.90 |
| ss_cold | 49.40 | 10.08 | 4.901 | 0.60 | 1.22 |
| ff_hot | 47.67 | 9.90 | 4.815 | 0.44 | 0.81 |

The schematic gives 48.99 and 10.02 kHz/uA at tt, a ratio of 4.892 and excess phases of -0.41 and 0.70 degrees.

## Oscillator with the extracted integrator

signoff/araso.toml gives the integrator its layout, so every oscillator bench simulates both integrators extracted (C only). The startup bench at tt (no mismatch) compares as follows:

| figure | range 1 schematic | range 1 extracted | range 0 schematic | range 0 extracted |
|---|---|---|---|---|
| cycles | 3.35 | 4.33 | 5.24 | 5.98 |
| overshoot_pct | 4.22 | 0.045 | 0.004 | 0.006 |
| amp_error_pct | 3.97 | 3.92 | 3.87 | 3.86 |
| quad_error_deg | 0.554 | 0.591 | 0.119 | 0.127 |
| period2_pct | 0.021 | 0.014 | 0.012 | 0.004 |
| freq_khz | 257.49 | 257.19 | 51.67 | 51.74 |
| reenable_cycles | 3.35 | 4.09 | 4.24 | 4.24 |

## Bank against the fixed part

We measured the capacitance of each node from K, with C_hi's plates shrunk to 60 um in one extracted run, so that the gain constant drops out (integrator_k, tt, extracted):

| node | MIM (pF) | parasitic (pF) | total (pF) |
|---|---|---|---|
| C_hi (VG with gate load, vch) | 16.01 | 1.79 | 17.80 |
| bank | 66.88 | 1.97 | 68.85 |

The extracted wiring accounts for 0.26 pF of the C_hi parasitic (0.20 on VG, 0.06 on vch) and 0.12 pF of the bank's. The rest is the gate load of the state devices, and on the bank side it shows in the schematic too (its ratio of 4.892 needs about 2 pF beside the plates).

One trim code serves both ranges when the bank holds exactly four times the fixed part, 71.21 pF. Eight plates of 75.82 um instead of 74.6 um (+3.3%) give that, and a run with 75.9 um plates gave a ratio of 5.008. The ratio still spreads over the corners (4.815 to 4.901 now), because the gate load does not follow the MIM corners. Note that the kit's cap_cmim PCell stops at 8 pF a plate, which the present 74.6 um bank plates (8.36 pF) already pass and the 73 um C_hi plates (8.005 pF) just reach. Nine bank plates of 71.6 um (7.69 pF each) stay within it.
