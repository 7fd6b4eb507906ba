# muldiv: injection copies

The injection copies that feed x into each squarer (MJ) sat at different drain voltages: those at the D mirror near VDD - VSG, those at VC about 1 V lower. Their currents then differed by about 2%, and since INP + INN is 16 uA this acted like extra Io2 and moved with the supply. The first cut trimmed the copies at the D mirror 3% narrower, which held only at one supply and one common mode.

Each group of copies now drains into an NMOS cascode (MK, 10/2 um) whose gate is IZ, so every copy sits near 0.4 V whatever the supply and the node above. All copies are one 10 um finger of their four-finger input diode (k = 1/4), with no trim. The gain at IO2 = 1 uA, Iz = 3.5 uA is now the same within 0.03% at common modes of 6, 8 and 10 uA (points 1, 10 and 11 of the muldiv_transfer bench, tt, schematic).
