# CI run of 3744083

`.ci/run` on a fresh clone of 3744083, with a copy of shared/ beside it, CI=true and an empty HOME, on 8 cores. It took 56 min 26 s of wall time and exited 0. CPU time was not measured. A run of `signoff sim` on one core (the model bench at ss_cold in a scratch clone of the same commit) ran beside it for its first 30 minutes.

- Tests: 154 passed, 0 failed.
- integrator: SIGNOFF PASS (DRC, LVS, pex, spec 2 of 2, faults 1 of 1, lock).
- araso: SIGNOFF OPEN, spec 38 of 39 items in 3180 s, faults 2 of 2 in 110 s, lock. The open item is thd_ends_mismatch: ss_cold sample 4 gives no figure, because its envelope settles too late for the 15 judged cycles, and 11 of the other 15 samples miss, at worst -27.35 dB at tt (sample 4) and -25.97 dB at ss_cold (sample 5). It stands on the pending list with muldiv_headroom.

The whole output is ci_3744083.log. Run-seconds of every bench are in run_seconds_araso_3744083.csv and run_seconds_integrator_3744083.csv (tools/run_seconds.py on the run's report and run folders), and the values in araso_values.csv and integrator_values.csv. compare_3c8d4d0_3744083.md sets them beside the values of the CI run of 3c8d4d0 (araso_values_3c8d4d0.csv and integrator_values_3c8d4d0.csv).

The design differs from 3c8d4d0 by the multiplier/divider's E-loop follower and the ratio of its output shares (doc/notes/thd-ends-hot-low-supply.md), and the benches by three new rows, a 1 Tohm node shunt in the supply and supply_dip decks and 60 minutes for the model bench. thd_ends_slow_hot now reads -34.49 dB (top of the high range) against -19.73 dB, and thd_mismatch is met at -34.23 dB (sample 1, median -37.30 dB), so both left the pending list. The new rows read -34.62 dB (thd_ends_typical_hot), -34.97 dB (thd_ends_fast_hot) and 0.80% (linearity_slow_hot). The top of the high range is the worst end at ff_hot (-34.64 against -35.20 dB). The supply rises by 5.8 uA at tt to 326.7 uA (the followers' bias in both integrators), the supply with EN low by about 10% (0.051 uA at tt), and the 150 kHz THD improves at every corner (-48.0 dB at tt). The excess phase of the extracted integrator reads 0.43, 1.45 and 0.44 degrees.

An earlier CI run of 55081d5, the same design without the node shunt and the model bench's 60 minutes, ended SIGNOFF FAIL in 57 min 47 s: supply_dip at tt, phase 0, stopped with a time step too small at IREF as the supply returned, and the model bench at ss_cold passed its 30 minutes inside a supply run that crawled. Every value of that run equals this one except the supply rows, which the node shunt raises by at most 0.022 uA (326.686 against 326.703 uA at tt).
