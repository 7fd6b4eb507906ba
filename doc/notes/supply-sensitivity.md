# Frequency against the supply

The supply_step bench runs the oscillator at 150 kHz (tt, IO2 = 3 uA, range 1, code 16) once at 3.0 V and once at 3.6 V. On the first cut it read 153.35 kHz and 162.79 kHz, a shift of +6.16%, and the amplitude fell by 2.39% (`signoff sim` of supply_step at tt, schematic). A trimmed part keeps its code while the supply moves, so this shift adds to the trim error in the field.

## Where it comes from

We raised the supply of one block at a time by 0.6 V while the rest stayed at 3.0 V, using the block-level cell `araso_blocks` with its separate supply pins (a diagnostic deck outside the repository, `signoff sim` at tt, schematic):

| block raised to 3.6 V | frequency (kHz) | shift |
|---|---|---|
| none | 153.35 | |
| bias | 155.27 | +1.25% |
| first integrator | 156.82 | +2.26% |
| second integrator | 156.82 | +2.26% |
| invmirror | 153.35 | 0.00% |
| first fbmul | 153.35 | 0.00% |
| both square-root cells | 152.81 | -0.35% |
| both multiplier/dividers | 160.92 | +4.94% |

The multiplier/dividers carry most of the shift and the bias most of the rest, through the output conductance of their current copies. The square-root cells pull slightly the other way. The two block rows were taken with the cells' supply pins split inside a copy of the integrator netlist.

## Fix

Cascodes now hold the multiplier/divider's injection copies at one drain voltage (its gain moves by 0.9% over the step at ss_cold in muldiv_transfer), and the bias copies are longer (see the bias note on supply sensitivity). The oscillator's shift fell from 6.16% to 1.08% at tt, 1.19% at ss_cold and 0.98% at ff_hot, and the amplitude's from 2.39% to 1.2% at tt (supply_step in the CI sign-off run, extracted integrators). The stretch row supply_sensitivity asks for 1%, so tt and ss_cold still read slightly over. The rest is shared by the bias and the integrators, and a cascode on every bias copy would cost about 0.3 V of headroom at ss_cold.
