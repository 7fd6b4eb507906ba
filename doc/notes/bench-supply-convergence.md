# Supply benches: the solver at the bias's turn-on

The supply and supply_dip decks put a 1 Tohm shunt on every node (`rshunt=1e12`), and the model bench, which runs about twenty transistor runs in turn, may take 60 minutes.

## Fault

The CI run of 55081d5, the first with the E-loop followers, ended SIGNOFF FAIL on two runs that gave no value:

- supply_dip at tt, phase 0, stopped at 116.9 us, as the supply returned from its dip, with a time step too small at IREF.
- The model bench at ss_cold passed its 30 minutes inside its supply run. That run alone, with the same netlists, crawled for more than 10 minutes where 2 to 4 minutes are usual, and with trtol=1 it stopped with a time step too small at IREF just after the EN edge.

Both reproduce with `signoff sim` on their own. The other phases and corners of supply_dip, and the supply run at tt, ran through.

## Fix

Each option was tried on the failing runs in scratch copies of the deck (`signoff sim`, integrators extracted):

| option | supply_dip, tt, phase 0 | supply, ss_cold |
|---|---|---|
| itl4=50 | stopped at 116.9 us | not run |
| gmin=1e-11 | 0.70%, 10.85 cycles | still crawling after 4 minutes |
| trtol=1 | 0.70%, 10.85 cycles | stopped after the EN edge |
| rshunt=1e12 | 0.69%, 10.85 cycles | through, 322.8 uA |

rshunt=1e12 is the one that carried both runs. The shunts move the supply rows by 0.022 uA at tt (326.686 against 326.703 uA), and no other figure of the CI run of 3744083 differs from that of 55081d5.

## Open

The shunt carries these runs but does not remove what the solver trips on. With a trial change of the trim (base branch 27 units, nominal code 13), the supply deck at ss_cold crawled again from just after the release (45.1 us), shunt and all. A run saving every node to 46.2 us shows the supply monitor's node POKB in the bias chattering by 3.8 mV peak to peak, with 139 reversals of its slope in the microsecond after the release, while ENI stays high. The solver follows it. Whether that chatter is the monitor's own (its Schmitt feedback through MSHS on POKB) or numerical was not settled, and the trim change was held back for it.
