These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in one run of `.ci/run` on a fresh clone of commit 3744083, with a copy of shared/ beside it, CI=true and an empty HOME. The integrator configuration ended SIGNOFF PASS (DRC, LVS, pex, spec, faults, lock). The oscillator configuration ended SIGNOFF OPEN (spec 38 of 39 items in 3180 s, faults 2 of 2 in 110 s, lock), because thd_ends_mismatch stands on the pending list. The tests read 154 passed, 0 failed. The run took 56 minutes 26 seconds of wall time on 8 cores.
