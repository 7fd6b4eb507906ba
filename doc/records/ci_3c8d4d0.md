# CI run of 3c8d4d0

`.ci/run` on a fresh clone of 3c8d4d0, with a copy of shared/ beside it, CI=true and an empty HOME, on 8 cores with nothing else running. It took 63 min 18 s of wall time and 458 min of CPU (27406 s user, 77 s system) and exited 0.

- Tests: 152 passed, 0 failed.
- integrator: SIGNOFF PASS (DRC, LVS, pex, spec 2 of 2, faults 1 of 1, lock).
- araso: SIGNOFF OPEN, spec 33 of 36 items in 3432 s, faults 2 of 2 in 223 s, lock. The open items are thd_ends_slow_hot (-19.73 dB, bottom of the high range), thd_ends_mismatch (tt sample 5 gives no figure, and 11 of the other 15 samples miss, at worst -20.62 dB at ss_cold sample 8) and thd_mismatch (-31.15 dB, tt sample 2, 1 of 8 outside), which stand on the pending list with muldiv_headroom.

The whole output is ci_3c8d4d0.log. Run-seconds of every bench are in run_seconds_araso_3c8d4d0.csv and run_seconds_integrator_3c8d4d0.csv (tools/run_seconds.py on the run's report and run folders), and the values in araso_values_3c8d4d0.csv and integrator_values_3c8d4d0.csv. compare_140272a_3c8d4d0.md sets them beside the values of the CI run of 140272a (araso_values_140272a.csv and integrator_values_140272a.csv).

The design differs from 140272a by the supply monitor in the bias (doc/notes/bias-supply-monitor.md). The rows without mismatch samples read as before, within the comparison's bands, except power_up_startup (about 0.5 cycle later, since the release waits for the monitor), the model's release and preset times (2 us later), range_switch_recovery at ff_hot (1.75 against 0.98 cycles), disturbance_settling at ff_hot (19.2 against 19.9 cycles), the supply (320.9 against 320.0 uA at tt, 1 uA more in the bias), and the supply with EN low (0.1 to 0.2% more). Every fixed-seed sample drew other mismatch, because the bias gained devices, so amplitude_mismatch (now at most 8.16%), quadrature_mismatch and both THD rows with mismatch moved in every sample. thd_mismatch reads -47.2 to -31.2 dB (median -39.1 dB, 1 miss) against -43.1 to -32.4 dB (2 misses), and thd_ends_mismatch -37.6 to -24.0 dB at tt and -35.4 to -20.6 dB at ss_cold against -38.2 to -29.4 and -34.9 to -25.8 dB. In tt sample 5 the envelope falls to about a tenth after the release and settles about 28 cycles in, which leaves fewer than the 15 judged cycles, so that run gives no figure.

A CI run of 172ae3d, the same circuit with the project's rows in another order and bias_check's supply triangle at 0.05 us steps, gave the same values to every printed digit in 61 min 56 s of wall time and 451 min of CPU.

The run is 33 minutes over the aim of 30 minutes. The new benches add 9 supply_dip runs (1590 run-seconds) and 3 runs of power_up with a 1 ms ramp (about 1400 run-seconds), and bias_check's supply triangle and trim transients add about 120 s to each of the 6 model and model_params runs. Every bench that ran before took 60 to 90% more run-seconds than in the run of 140272a on the same runs (startup 1578 against 930 s, thd_ends 4595 against 2656 s). Most of that is the machine: the startup bench at ss_cold, range 1, run alone with one other run beside it, took 97 and 89 s on the design of d5ebcb3, where the run of 140272a averaged 66 s a startup run with seven others beside it. The monitor's devices cost the rest, about 8 to 10% a run: the same pair of runs took 107 and 97 s on this design.
