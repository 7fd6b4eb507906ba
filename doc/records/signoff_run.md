These values are spec/values.csv of `signoff run signoff/araso.toml` and `signoff run signoff/integrator.toml` in the CI run of commit 3061d2d (`.ci/run` on a fresh clone, CI=true, empty HOME). That run ended SIGNOFF FAIL for the oscillator, where the planted-fault item failed and the model rows stood open, and SIGNOFF PASS for the integrator, with DRC and LVS passed.
