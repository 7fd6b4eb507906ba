# CI run of 140272a

`.ci/run` on a fresh clone of 140272a, with a copy of shared/ beside it, CI=true and an empty HOME, on 8 cores with nothing else running. It took 32 min 27 s of wall time and 228 min of CPU (13626 s user, 43 s system) and exited 0.

- Tests: 140 passed, 0 failed.
- integrator: SIGNOFF PASS (DRC, LVS, pex, spec 2 of 2, faults 1 of 1, lock).
- araso: SIGNOFF OPEN, spec 29 of 32 items in 1723 s, faults 2 of 2 in 114 s, lock. The open items are thd_ends_slow_hot (-19.73 dB, bottom of the high range), thd_ends_mismatch (-25.80 dB, ss_cold sample 1, 12 of 16 samples outside) and thd_mismatch (-32.43 dB, tt sample 8, 2 of 8 outside), which stand on the pending list with muldiv_headroom.

The whole output is ci_140272a.log. Run-seconds of every bench are in run_seconds_araso_140272a.csv and run_seconds_integrator_140272a.csv (tools/run_seconds.py on the run's report and run folders), and the values in araso_values_140272a.csv and integrator_values_140272a.csv. compare_b1bc842_140272a.md sets them beside the values of the CI run of b1bc842 (araso_values_b1bc842.csv and integrator_values_b1bc842.csv).

The run is 2 min 27 s over the aim of 30 minutes. The new rows with mismatch added 24 runs (thd_bottom 1107 run-seconds over 16, thd 8 more), and the benches that ran before took 15 to 35% more run-seconds than in the run of b1bc842 (thd_ends 2656 against 2245, tuning3 1421 against 1049, model 1818 against 1613). Their runs are the same, so that part is the machine's speed and the larger extracted cell of the split output shares; it was not separated.
