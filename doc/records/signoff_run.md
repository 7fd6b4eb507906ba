These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in one run of `.ci/run` on a fresh clone of commit 529ff83, with a copy of shared/ beside it, CI=true and an empty HOME. Both configurations ended SIGNOFF PASS (araso: spec 20 of 20 items in 2097 s, faults 2 of 2 in 312 s, lock; integrator: DRC, LVS, pex, spec, faults, lock), and the tests read 78 passed, 0 failed. The run took 44 minutes of wall time and 284 minutes of CPU (17013 s user, 34 s system) on 8 cores.
