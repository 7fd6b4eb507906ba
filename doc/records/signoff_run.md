These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in one run of `.ci/run` on a fresh clone of commit 140272a, with a copy of shared/ beside it, CI=true and an empty HOME. The integrator configuration ended SIGNOFF PASS (DRC, LVS, pex, spec, faults, lock). The oscillator configuration ended SIGNOFF OPEN (spec 29 of 32 items in 1723 s, faults 2 of 2 in 114 s, lock), because thd_ends_slow_hot, thd_ends_mismatch and thd_mismatch stand on the pending list. The tests read 140 passed, 0 failed. The run took 32 minutes 27 seconds of wall time and 228 minutes of CPU (13626 s user, 43 s system) on 8 cores with nothing else running.
