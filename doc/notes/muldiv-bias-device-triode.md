# muldiv: bias device ME in triode

In the first cut the gain of the divider followed Iz to the power 0.55 instead of being flat, and it varied by 20% across the IZ sweep.

The drain of ME drives the gate of the wide tail MT, which held it near 0.6 V while X sat at 0.4 to 0.55 V. ME ran in triode, so its current depended on X, and the sum of roots of each squarer moved with the input difference. The unequal sums of the two squarers left a term linear in INP - INN that does not scale with Io2 / Iz.

We made the tail narrow (W/L = 1.1/2 um) so that its gate stays above VC - VT of ME. The sum of roots is now constant within 0.5% over the sweep and the gain is flat within 2% at tt.

Figures are from the muldiv_transfer bench (`signoff sim`) on the schematic at tt.

The rework widened ME to 22 times the W/L of MC and made the tail 0.6/4 um, which keeps the same condition with X near VC - VT (see the headroom note).
