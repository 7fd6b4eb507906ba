# Supply benches: the solver at the bias's turn-on

The supply and supply_dip decks put a 1 Tohm shunt on every node (`rshunt=1e12`), the model bench, which runs about twenty transistor runs in turn, may take 60 minutes, and the oscillator configuration solves with Sparse and a charge tolerance of 1e-15 C (`chgtol`).

## Fault

The CI run of 55081d5, the first with the E-loop followers, ended SIGNOFF FAIL on two runs that gave no value:

- supply_dip at tt, phase 0, stopped at 116.9 us, as the supply returned from its dip, with a time step too small at IREF.
- The model bench at ss_cold passed its 30 minutes inside its supply run. That run alone, with the same netlists, crawled for more than 10 minutes where 2 to 4 minutes are usual, and with trtol=1 it stopped with a time step too small at IREF just after the EN edge.

Both reproduce with `signoff sim` on their own. The other phases and corners of supply_dip, and the supply run at tt, ran through.

## Fix

Each option was tried on the failing runs in scratch copies of the deck (`signoff sim`, integrators extracted, KLU as the configuration then had):

| option | supply_dip, tt, phase 0 | supply, ss_cold |
|---|---|---|
| itl4=50 | stopped at 116.9 us | not run |
| gmin=1e-11 | 0.70%, 10.85 cycles | still crawling after 4 minutes |
| trtol=1 | 0.70%, 10.85 cycles | stopped after the EN edge |
| rshunt=1e12 | 0.69%, 10.85 cycles | through, 322.8 uA |

rshunt=1e12 is the one that carried both runs. The shunts move the supply rows by 0.022 uA at tt (326.686 against 326.703 uA), and no other figure of the CI run of 3744083 differs from that of 55081d5.

## Solver

The shunt carried those runs but did not remove what the solver tripped on. With the trim's base branch at 27 units and code 13 nominal, the supply run at ss_cold crawled again under KLU from the release at 45.1 us, shunt and all. Run to 60 us and saving every node, it took steps of 0.9, 1.8 and 3.5 ns in turn, each following 7 ns step rejected, where the maximum step is 38 ns, and the supply monitor's node POKB, held at VSS, zigzagged by 3.8 mV from one step to the next. That zigzag is the solver's: the same deck under Sparse took 388 steps from 45.3 to 60 us, one every 38 ns, in 33 s, where the old trim under KLU took 667 steps and 107 s (one ngspice each, schematic bias, integrators extracted). The oscillator configuration therefore solves with Sparse, as integrator_k already did.

A second fault came under both solvers. When the supply monitor's Schmitt trigger snapped inside one step, after an EN edge or a supply's return, the Newton iteration on that step failed, every shorter step tried from there failed too, and the run stopped with a time step too small at IREF. ngspice's OSDI load, which runs the kit's PSP models, evaluates them at the last iterate and has no predictor (read in ngspice's source), which is the likely reason why the shorter steps did not recover. The thd_bottom deck at ss_cold, run to 6.5 us over mismatch seeds with `.option seed`, gave:

| design and solver | runs stopped |
|---|---|
| trim of 28 units, code 12, KLU | 2 of 80 |
| trim of 27 units, code 13, KLU | 1 of 80 (seed 1, the run that stopped in thd_bottom at ss_cold, sample 1) |
| trim of 28 units, code 12, Sparse | 1 of 70 |
| trim of 27 units, code 13, Sparse | 0 of 70 |

A stopped run stops at the same time when the solver's settings move it only slightly (itl4=40 or 100, rshunt=1e12), and the two stopped runs tried ran through when a wire capacitance of an integrator moved by 1%, so a run stops or passes by where its steps happen to fall. Changes to the monitor tried against it, each over mismatch seeds with KLU, the inner-node capacitors and 3 um with the trim of 27 units:

| change | runs stopped | kept |
|---|---|---|
| 100 fF on POKB (now 20 fF), trim of 28 units | 2 of 200 | no |
| trigger's feedback devices 4 um long (now 2 um), trim of 28 units | 0 of 200 | no: in bias_check (trim of 27 units) the falling threshold read 0.3 mV above the rising one at tt and 0.2 mV at ff_hot, so ENI fell again just after it rose on the 5 mV/us ramp |
| feedback devices 3 um long, trim of 27 units | 0 of 65 | no: the same at ff_hot (2.5808 and 2.5811 V) |
| 20 fF ideal capacitors on each inner node of the trigger | 0 of 64 | no: as cap_cmim, below, it did not hold |
| 20 fF cap_cmim on each inner node of the trigger | 1 of 70 | no, and the supply run at ss_cold stopped at the EN edge |

None is kept. The step itself was the fault: with the default charge tolerance of 1e-14 C, which is 0.2 V on a node of 50 fF such as POKB, the truncation error does not see the snap begin, so the step stays at 10 to 40 ns into it. With `chgtol=1e-15` it shortens as POKB starts to move, and Newton follows the snap:

| deck | chgtol 1e-14 C | chgtol 1e-15 C |
|---|---|---|
| bias_check's supply-step transient (bias schematic alone, EN edge at 2 us, 20 us), VDD 3.000 to 3.600 V in 5 mV steps with the models and temperatures of tt, ss_cold and ff_hot, Sparse | 2 of 363 stopped | 0 of 363 |
| the same at ss_cold and VDD = 3.6 V, the run that stopped bias_check at ss_cold | stopped at 2.381 us, 202 steps | 1356 steps, through (1179 at 3.59 V with 1e-14 C) |
| thd_bottom deck at ss_cold to 6.5 us over mismatch seeds, trim of 27 units, Sparse (integrators extracted, other blocks schematic) | 0 of 70 | 0 of 66 |

The tighter tolerance costs time: the thd run at tt took 188.5 s against 165 s without it (`signoff sim`, each beside other runs), with thd_db -48.0129 against -48.0126 dB in the CI run of 3744083, and bias_check at ss_cold reads the same trim span (32.4525%) and monitor thresholds (2.76454 and 2.68692 V).

In the CI run of f0e82c2, the first with Sparse and `chgtol=1e-15`, no run of the oscillator's 111 stopped with a time step too small; one run, thd_ends at ss_cold in the low range, passed its 30 minutes; run again alone it took 1382 s and read -38.01 dB, so it was slow, not stuck (doc/records/ci_f0e82c2.md).
