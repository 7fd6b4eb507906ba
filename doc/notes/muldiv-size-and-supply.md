# muldiv: device count and supply

The cell keeps its two up-down squarers and has 36 devices. It draws 32.7 uA from its own supply at tt with IO2 = 5 uA and Iz = 5 uA, against 55.0 uA in the first cut and 30 uA in the plan. With the 2.5 uA sine at INP - INN the mean is 32.8 uA (`supply_ua` and `supply_signal_ua` of muldiv_transfer, tt, schematic).

## Where the current goes

Each output carries M (C + D) in its NMOS shares, and the PMOS return takes back most of it. The return only moves current between this cell and the integrator's output mirror, so the figure that counts for the oscillator is the gross output current M S per side. In the square law it is

    M S ~ alpha^2 Iz / (4 k^2),    alpha = s^2 / Iz,  k = injection ratio

with the range condition k (Io2 + |INP - INN|) below alpha Iz, so that D stays above zero at the peaks. The ratio alpha / k sets the output current, and the sizes of the core only set how much of it the core itself needs.

We changed three things:

- The injection ratio k is 1/4, one 10 um finger of each four-finger input diode. The first cut used 0.45, which put 0.45 of the 8 uA common mode of INP and INN through both PMOS of each D mirror.
- alpha is about 0.8 (MF 1.56 times MD, and a wide ME that adds little to the sum of roots). It covers Io2 up to 6.6 uA and INP - INN up to 2.5 uA at Iz = 3.5 uA, which is the bench grid at the signal peaks. The first cut covered 4 uA at the same Iz, which the oscillator never reaches (the other state is near zero when the own state is at its minimum).
- The return is 1.3 Iz per side, ten 1 um fingers of the same mirror that sets E (one finger).

| branch | first cut (uA) | now (uA) |
|---|---|---|
| NZ diode (Iz copy) | 5.0 | 3.3 |
| D mirrors, two per squarer | 30.8 | 15.0 |
| E sources | 1.1 | 1.3 |
| returns | 21.0 | 13.1 |
| own supply, measured | 55.0 | 32.7 |
| gross output M S per side | 13.4 | 12.0 |
| net output into the integrator mirror, Ip + In | 4.4 to 12.9 | 5.7 to 15.3 |

The supply bench at tt gives 213.0 uA for the two integrators against 251.5 uA before, and 399.7 uA for the whole oscillator against 438.3 uA (schematic). The branch figures are from the operating point of the muldiv_transfer bench at INP = INN (tt, schematic), and the last row is `outsum_min_ua` to `outsum_max_ua`.

The gross output current is still 12 uA per side, because the range that the AGC overshoot needs (see the range note) sets the sum of roots. The plan's 30 uA would need about 0.8 of the present range or a PI control with less overshoot.

We found no arrangement of the two squarers that uses an input only once, so each input still needs a diode and two copies.
