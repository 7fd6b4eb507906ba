# CI run of b1bc842

`.ci/run` on a fresh clone of b1bc842, with a copy of shared/ beside it, CI=true and an empty HOME, on 8 cores with nothing else running. It took 23 min 53 s of wall time and 165 min of CPU (9869 s user, 34 s system) and exited 0.

- Tests: 126 passed, 0 failed.
- integrator: SIGNOFF PASS (DRC, LVS, pex, spec 2 of 2, faults 1 of 1, lock).
- araso: SIGNOFF OPEN, spec 29 of 30 items in 1246 s, faults 2 of 2 in 115 s, lock. The one open item is thd_ends_slow_hot (-25.36 dB at the bottom of the high range, -26.06 dB in the low range), which stands on the pending list with muldiv_headroom.

The whole output is ci_b1bc842.log. Run-seconds of every bench are in run_seconds_araso_b1bc842.csv and run_seconds_integrator_b1bc842.csv (tools/run_seconds.py on the run's report and run folders), and the values in araso_values_b1bc842.csv and integrator_values_b1bc842.csv. compare_529ff83_b1bc842.md sets them beside the values of the CI run of 529ff83 (araso_values_529ff83.csv and integrator_values_529ff83.csv, as committed with that run's record).
