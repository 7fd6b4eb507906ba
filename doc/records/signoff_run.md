These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in one run of `.ci/run` on a fresh clone of commit b1bc842, with a copy of shared/ beside it, CI=true and an empty HOME. The integrator configuration ended SIGNOFF PASS (DRC, LVS, pex, spec, faults, lock). The oscillator configuration ended SIGNOFF OPEN (spec 29 of 30 items in 1246 s, faults 2 of 2 in 115 s, lock), because thd_ends_slow_hot stands on the pending list. The tests read 126 passed, 0 failed. The run took 23 minutes 53 seconds of wall time and 165 minutes of CPU (9869 s user, 34 s system) on 8 cores with nothing else running.
