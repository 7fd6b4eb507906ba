# layout: gate-head capacitance of the long units

The kit generator contacts the gate over the whole length of both poly heads by default, on Metal1 and Metal2. On the 6 to 10 um long units of the re-tuned multiplier these heads became a large part of the diode nodes' capacitance: one 0.32 um by 8 um unit alone carried 5.8 fF from gate to substrate, and VCA holds three such gates (XMCA, XMCOA and XMEA).

With the contacts cut to about 1.6 um of each head (polycov and viagate at 160/L percent), the same unit carries 2.8 fF. The diode nodes dropped by 3 to 6 fF each, and the excess phase at the top of the high range moved from -1.92 to -1.84 degrees (integrator_k deck at tt on the extracted cell, run by hand with the servo clamped, see the note on the range 1 operating point).

The generator's botc 0, which leaves out the lower head contact, saves a further 0.5 fF, but it misplaces the implants around every unit (pSD.i, pSD.i1, pSD.j and pSD.j1 in the kit deck), so both heads stay.
