# muldiv: gain spread over the corners (open)

The gain at IO2 = 5 uA, Iz = 5 uA is within 0.1% of Io2 / Iz at tt, 4.3% off at ss_cold and 5.1% off at ff_hot (`gain_error_pct`), and the transfer error over the whole grid is 3.6%, 3.4% and 4.0% of full scale (`transfer_error_pct`). The first cut had 0.8% at tt and 4.3% and 6.7% at the corners.

The gain depends on the sum of roots of the bias pair (MF and the wide ME) against the squaring pair, and the two run at different overdrives, so mobility reduction and the body-effect slope at X shift the ratio with process and temperature. The spread acts on the oscillation frequency like a change of K and lies within the trim span.

Figures are from the muldiv_transfer bench (`signoff sim`, samples 0) on the schematic at the corners named.
