# sqrt_cell: supply, supply step and matching

The cell is unchanged. Its own supply is 26.7 uA at tt with I = Io1 = 5 uA, and 26.5 uA as the mean over a 2.5 uA sine on I (`supply_ua`, `supply_signal_ua` of sqrt_cell_transfer, tt, schematic), against 25 uA per square-root loop in the plan. The branches are the Ic mirror diode (Ic), Ic into M4 (Ic), Ic/2 into the tail diode, the output source (1.89 Ic) and the drain of M2 (I), about 4.4 Ic + I.

## Supply step

Iz at I = 5 uA rises by 0.56% between VDD = 3.0 and 3.6 V at tt and by 0.59% at ss_cold (`vdd_iz_change_pct`). The output is the difference 1.89 Ic - 0.84 Io1, so the output conductance of MP4 counts about twice. The muldiv divides by Iz, so this share lowers the oscillator's frequency by about 0.6% for the step.

## Matching

Eight fixed-seed samples at tt give Iz at I = 5 uA from 4.62 to 5.25 uA (sigma 0.19 uA, 3.7%), and a transfer error of up to 7.3% of full scale (`iz_at_5u`, `transfer_error_pct`, sqrt_cell_transfer, tt, `--samples 8`, schematic). A 3.7% error of Iz is a 3.7% error of K for that integrator. The output difference magnifies the mismatch of the narrow loop devices M1 and M4 (1.5/4 um) and of MO1 (1.25/4 um), which carry Io1 and 0.84 Io1.

We tried to remove MOI (0.016 I) and to halve the tail branch (MP3 at Ic/4 with a 4:1 tail copy). That saved 0.8 uA but moved Iz 2.5% high and brought the pole ratio down to 20.0 at tt, and we kept the cell as it was. Larger M1, M4 and MO1 need the gate area of M2 and M3 to grow with them (the loop ratio is 9), which the input pole at ff_hot (20.9 times 250 kHz) does not allow without a new loop ratio.

Figures are from the sqrt_cell_transfer bench (`signoff sim`) on the schematic, at the corners named; the trial sizes ran in a scratch copy.
