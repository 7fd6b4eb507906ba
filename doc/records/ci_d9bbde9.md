# CI run of d9bbde9

`.ci/run` on a fresh clone of d9bbde9, with a copy of shared/ beside it, CI=true and an empty HOME, on 8 cores with one other simulation job running beside it. It took 58 min 22 s of wall time and 373 min of CPU (22338 s user, 59 s system) and exited 2.

- Tests: 123 passed, 0 failed.
- integrator: SIGNOFF PASS (DRC, LVS, pex, spec 2 of 2, faults 1 of 1, lock).
- araso: SIGNOFF FAIL, spec 25 of 30 items in 3076 s, faults 1 of 2 in 223 s.
  - The model and model_params benches failed on a .nodeset syntax error in integrator_k. The refined nodesets merged after this run read model_params at tt again (trim code 11.72).
  - F1 could therefore catch nothing, since model_k_reach failed without it.
  - thd_ends missed at ss_cold, range 1 (-33.96 dB) and at the fast-cold crossing (-33.92 dB). Both are on the pending list now, with thd_ends_slow_hot (-22.0 dB in this run).

Run-seconds of every bench are in run_seconds_araso_d9bbde9.csv and run_seconds_integrator_d9bbde9.csv (tools/run_seconds.py on the run's report and run folders). The README's results table and the datasheet were not written from this run, because it did not pass.
