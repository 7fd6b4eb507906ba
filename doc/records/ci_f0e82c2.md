# CI run of f0e82c2

`.ci/run` on a fresh clone of f0e82c2, with a copy of shared/ beside it, CI=true and an empty HOME, on 8 cores. It took 97 min 8 s of wall time (5828 s) and 658 min of user CPU (39506 s), and exited 2. `make records` (the long records on the model, one ngspice at a time) ran beside it for its first 77 minutes.

- Tests: 154 passed, 0 failed.
- integrator: SIGNOFF PASS (DRC, LVS, pex, spec, faults, lock).
- araso: SIGNOFF FAIL, spec 38 of 40 items in 5460 s, faults 2 of 2 in 229 s, lock.
  - thd_ends gave no value: its run at ss_cold in the low range had not finished after its 30 minutes. The run-seconds of every bench went up by 1.3 to 1.6 times against the CI run of 3744083 (Sparse and the charge tolerance of 1e-15 C, and the records beside it), and this run passed its time-out.
  - thd_ends_mismatch gave no value, as in the run of 3744083: ss_cold sample 4 settles too late for its 15 judged cycles. It stands on the pending list.

The whole output is ci_f0e82c2.log, the run-seconds are run_seconds_araso_f0e82c2.csv and run_seconds_integrator_f0e82c2.csv (tools/run_seconds.py), and the values araso_values_f0e82c2.csv and integrator_values_f0e82c2.csv. compare_3744083_f0e82c2.md sets them beside the values of the CI run of 3744083, which araso_values.csv and integrator_values.csv still hold, and which the README's table and the datasheet still show.

The design differs from 3744083 by the trim (base branch 27 units, code 13 nominal), and the oscillator configuration by Sparse with `chgtol=1e-15` in place of KLU. No run stopped with a time step too small. The new row trim_span reads 32.461, 32.4525 and 32.4366% at tt, ss_cold and ff_hot. model_k_reach moves one code up at each corner (12.24, 10.21, 15.23), as the trim law does. Past the comparison's bands there are only model_preset_sin (0.03062 against 0.03094 at tt) and two samples of quadrature_mismatch (by 0.0005 and 0.0012 degrees); every other value lies within its band, among them trim 0.94, 1.28 and 0.68%, trim_slow_hot 0.75%, trim_fast_cold 0.92%, thd -48.01 dB at tt, supply 326.705 uA and the thd_ends rows at the four crossings (-34.49 dB at worst, at the slow-hot crossing).

After this run the thd_ends bench was given 60 minutes, as the model bench has. The run that passed its time-out, run again alone on 425d308 (`signoff sim signoff/araso.toml thd_ends --corner ss_cold --at range=0 --at temp=-20 --at vdd=3.0`, one ngspice, nothing else running), took 1382 s and read -38.01 dB at the bottom of the low range (-38.0089 dB in the run of 3744083) and -43.41 dB at its top, so it was slow, not stuck. No whole CI run has been made with the 60 minutes.
