These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in one run of `.ci/run` on a fresh clone of commit 489a026, with a copy of shared/ beside it, CI=true and an empty HOME. Both configurations ended SIGNOFF PASS, and the tests read 75 passed, 0 failed. The run took 34 minutes of wall time and 209 minutes of CPU on 8 cores.
