# layout: wiring capacitance and excess phase

The first floorplan stacked all rows in one column with the net spines to their right. Every track ran the full width of the widest row, and the extraction found 3.46 pF of wiring, 50 to 440 fF per signal net against the 10 to 20 fF the schematics estimate. The excess phase at the top of the high range rose from -0.41 degrees (schematic) to 2.86 degrees at tt, close to the 3 degree limit of the pole rule. Two columns with the spine field between them brought the wiring to 2.19 pF.

We then traced the remaining excess phase by removing the capacitors of one net at a time from copies of the extracted netlist. Two kinds of node in the multiplier matter, and almost nothing else does:

- NEA and NEB, between XMEA, the tail gate of XMTA and the load XMPEA. They have only that gate to hold them, so wire on them makes the integrator lossy. With about 40 fF on each, a third of it coupling between the two, the excess phase at IO2 = 1 uA (the bottom of the high range) was 7.3 degrees against the schematic's 3.0.
- The diode nodes VCA and NDA and their B twins. Their wire adds lag at the top of the range. With 50 to 100 fF on each, the excess phase there was -1.26 degrees, and the startup bench gave 8.3% envelope overshoot at tt and 10.7% at ff_hot in range 1 (schematic 4.2% and 7.1%), over the agc_stability limit of 10%.

The fixes were:

- XMTA, XMPEA, the loads XMPDA and XMPCA, and the INN copy XMJAN (with their B twins) now sit in the squaring row beside the devices they serve, 0.35 um from the next NMOS unit for NW.f1.
- A net that stays within one channel runs on its track alone, without a spine.
- Spines are grouped by the column they serve, so the tracks of the right column no longer cross the whole field.
- Signal tracks keep an empty slot between them, spines are 1.2 um apart, and the A and B halves lie on opposite sides of every channel and of the field.

NEA and NEB now carry 6 and 9 fF, VCA and VCB 33 and 35 fF, and the whole cell 1.92 pF. The excess phase at tt is -0.62 and 0.66 degrees at the top of the two ranges and 3.42 and 2.62 degrees at their bottom, and the range 1 overshoot is 5.0% at tt and 8.3% at ff_hot. Removing all wiring capacitance gives -0.36 degrees, so little is left to win by routing alone.

The figures come from integrator_k on the extracted cell (layout/integrator_k_drawn.sp) and from the startup bench with the extracted integrator, both without mismatch.
