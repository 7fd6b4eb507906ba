# muldiv and sqrt_cell: supply step

A step of VDD from 3.0 to 3.6 V while running (tt, IO2 = 3 uA, range 1) moved the oscillator's frequency by +6.1% in the first cut. The muldiv_transfer bench now repeats its IO2 = 3 uA, Iz = 5 uA point at both supplies and prints the change of the gain (`vdd_gain_change_pct`) and of the output at zero difference (`vdd_offset_change_na`). The sqrt_cell_transfer bench prints the change of Iz at I = 5 uA (`vdd_iz_change_pct`).

| block | first cut | now | corner |
|---|---|---|---|
| muldiv gain | +6.2% | +1.1% | tt |
| muldiv gain | | +1.1% | ss_cold |
| muldiv gain | | +1.1% | ff_hot |
| sqrt_cell Iz | +0.56% | +0.56% | tt |

The first cut's share was the injection copies. Those at the D mirror sat near VDD - VSG and those at VC near 1 V, and a change of x in both squarers scales with (INP + INN + 2 Io2) / Io2, so at IO2 = 3 uA the 1.5% change of the copies became 6% of gain. With the copies under cascodes that share is gone. The remaining 1.1% is the drain voltage of the output shares, which follows VDD through the output node, and it scales MCO and MDO alike. Since the muldiv divides by Iz, the sqrt_cell's share works the other way, and the two blocks together should move the frequency by about +0.5%.

We have not rerun the oscillator's supply step; its whole shift also holds the output conductance of the integrator's copies and the bias. Figures are from `signoff sim` of the two block benches (samples 0, schematic) at the corners named.
