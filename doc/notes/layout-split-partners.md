# layout: splitting the 2 um partners moves K

The squaring sets of the multiplier/divider pair 0.6 um devices with 2.002 um partners (XMDOA, XMCOA, XMDOB, XMCOB, all 6.7 um long). We first drew each partner as two 1.0 um halves on either side of its 0.6 um device, which LVS accepts as one device after merging.

The extracted integrator then gave K 4.5% low in both ranges (integrator_k, tt, 46.66 against 48.99 kHz/uA with the wiring capacitance removed). The same split made in a copy of the schematic gave 46.34 kHz/uA, so the cause is the kit model's narrow-width behaviour: two 1 um devices drive about 5% less than one 2 um device at this bias. Rounding the other odd widths to the 10 nm grid (1.252, 7.524, 17.396, 2.002 um) moves K by 0.1%.

The partners are now drawn whole, and the sets are placed mirror-symmetric about the centre of their row, so each A and B pair shares one centroid. Splitting the state device and its copies into 5 um halves raises K by 0.5%, which we accept for their common centroid.

Superseded: the multiplier's matched sets are now split into units after all (see the note on matched units). The output partners MDO and MCO are two units of 4 um in series, which keep their width, and the squaring devices MC and MD four whole units each; halves in parallel, as tried here, were again the worse choice for MDO and MCO.
