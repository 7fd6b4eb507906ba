# layout: minimum metal area on narrow and short units

The kit's MOS generator draws every terminal on Metal1 and Metal2, sized to the finger. On the smallest units of the integrator these shapes fall under the minimum areas of the KLayout deck:

| rule | shape | units |
|---|---|---|
| M1.d (0.09 um2) | source and drain stripes | XMOI (0.36 um) |
| M2.d (0.144 um2) | source and drain stripes | units of 0.69 um and less |
| M2.d | gate pads at both ends | units of 0.5 um length |
| M3.d (0.144 um2) | spine of a net with one track | any |

The layout script now pads these shapes. The stripes of units under 1 um get a Metal2 pad that grows away from the gate, and units under 0.5 um get a Metal1 pad beside the stripe, 0.18 um from both the gate pad and the guard ring. Both gate pads are extended on Metal2 away from the channel, and every spine is at least 1 um long.

We tried to drop the bottom gate contact instead (`botc 0`), which removes one of the short gate pads. The kit's generator then moves the diffusion but not the implant, and the deck reports pSD.i and pSD.j on every PMOS and NMOS, so both gate contacts are kept.

The errors were seen with `signoff run signoff/integrator.toml --only drc` on the first drawing of the cell.
