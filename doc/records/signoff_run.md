These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in one run of `.ci/run` on a fresh clone of commit 3c8d4d0, with a copy of shared/ beside it, CI=true and an empty HOME. The integrator configuration ended SIGNOFF PASS (DRC, LVS, pex, spec, faults, lock). The oscillator configuration ended SIGNOFF OPEN (spec 33 of 36 items in 3432 s, faults 2 of 2 in 223 s, lock), because thd_ends_slow_hot, thd_ends_mismatch and thd_mismatch stand on the pending list. The tests read 152 passed, 0 failed. The run took 63 minutes 18 seconds of wall time and 458 minutes of CPU (27406 s user, 77 s system) on 8 cores with nothing else running.
