# CI time

The CI run of f0e82c2 took 97 minutes 8 seconds of wall time and 658 minutes of user CPU on 8 cores, with `make records` running beside it for 77 minutes, and ended SIGNOFF FAIL because thd_ends at ss_cold in the low range passed its 30 minutes. Against the run of 3744083 the run-seconds of each bench rose 1.3 to 1.6 times (startup 2099 against 1336 s, tuning3 4411 against 2722 s), from Sparse and the charge tolerance of 1e-15 C that the oscillator configuration took with the trim of code 13 (doc/notes/bench-supply-convergence.md), and from the records beside it. thd_ends now has 60 minutes, as the model bench has. A whole run near 100 minutes leaves little room below the 120 minutes after which a CI run is refused.

The CI run of 3744083 took 56 minutes 26 seconds of wall time, with the E-loop followers and three new rows, on a machine that was also running one other simulation for half of it. The CI run of 3c8d4d0 took 63 minutes 18 seconds of wall time and 458 minutes of CPU, 33 minutes over the aim, and a run of 172ae3d on the same circuit 61 minutes 56 seconds. The CPU time sets the wall time there: 458 minutes on 8 cores is 57 minutes at best, so the order of the rows moved the end by at most a few minutes. The supply monitor's rows add 9 supply_dip runs and 3 runs of power_up with a 1 ms ramp, about 3000 run-seconds, and the monitor makes every run about 8 to 10% slower. Most of the rest is the machine: every bench that ran before took 60 to 90% more run-seconds than in the run of 140272a on the same runs (doc/records/ci_3c8d4d0.md). No cut was made for it.

The CI run of 140272a took 32 minutes 27 seconds of wall time and 228 minutes of CPU, 2.5 minutes over the aim. It added the rows with mismatch samples (thd_bottom at tt and ss_cold, 16 runs and 1107 run-seconds, and 8 runs of thd), and every bench that ran before took 15 to 35% more run-seconds than below on the same runs (doc/records/ci_140272a.md). Those rows are listed first among the project's rows so that their runs start early. The figures below are those of the run of b1bc842.

`.ci/run` on a fresh clone of b1bc842 took 23 minutes 53 seconds of wall time and 165 minutes of CPU on 8 cores with nothing else running. The oscillator's spec item took 1246 s and its faults 115 s (doc/records/ci_b1bc842.log). Before the cuts below, a clean clone took 44 minutes on one machine and 80 on another, and the CI run of d9bbde9 took 58 minutes with a helper's simulations running beside it.

## What each run simulates

Every corner, row and sample is kept. The cuts shorten what each run simulates:

- EN rises at 5 us instead of 40 us, since nothing has to settle in shutdown.
- startup runs 50 cycles after the EN edge with no re-enable. The rows need the start-up point and 15 cycles after it, and 50 cycles still let a late start-up (F2) print more than 40 cycles.
- tuning3 runs 45 cycles a point and tuning5 36. thd reads its frequency from the 8th to the 16th rise of a 24-cycle short run and then runs 45 cycles. The CI run of b1bc842 had a 22-cycle short run, whose 16th rise came one cycle before its end at ff_hot, so the short run has since been lengthened by two cycles, which changes no figure.
- thd_ends reads its frequency over cycles 8 to 14 of a run of 28 cycles at the range's middle frequency, and each end runs 36 cycles, judging its landing over cycles 16 to 24.
- range_switch runs 25 cycles in each stretch, supply_step 44 cycles at each supply, power_up 50 cycles.
- The model bench runs each transistor point for its release and 28 cycles, so the transistors' start-up (up to 12.5 cycles at low Io2) and the 15 judged cycles fit in one run. With 24 cycles half the points ran a second time.
- Benches that read no THD take 105 steps a cycle at their nominal frequency: startup, tuning5, disturbance, range_switch, supply_step, power_up, en_low, supply, drift (from 1.25 times nominal), the model's points and the trim's second and checking runs. At the three corners K at the nominal code lies within 5% of nominal, so every run keeps at least 100 steps a cycle. The trim's first run keeps 150 at its target, because at the crossings it runs up to 1.45 times faster. tuning3, thd and thd_ends keep 150, because 105 steps read THD 0.13 dB lower at 150 kHz (thd, tt, below). tuning5 reads no THD row, but the datasheet's plot of THD over IO2 comes from it, so that plot reads about 0.1 dB low.
- The oscillator configuration used KLU until the trim's nominal code moved to 13, and now uses Sparse: with the trim of that change, KLU's noise made the supply run at ss_cold crawl (doc/notes/bench-supply-convergence.md). In `signoff sim` at tt the startup runs took 83 s under Sparse against 72 s under KLU, and the thd run 165 s against 137 s, with the same figures; the charge tolerance of 1e-15 C that came with it took the thd run to 188.5 s (each beside other runs). integrator_k sets Sparse for itself, because under KLU its open-loop operating points latch (doc/notes/bench-integrator-k-klu.md).
- The drawn integrator's configuration runs beside the oscillator's.

## The step cut against 150 steps a cycle

`signoff sim` with the integrator extracted, one corner each, both sides on the same design. The startup, thd and model pairs are on the design before the change of the output shares (c498a39, the model's 105-step side with 28 cycles a point); the power_up and range_switch pairs are on the design of b1bc842 against that CI run:

| bench, corner | figure | 150 steps | 105 steps |
|---|---|---|---|
| startup, ff_hot | cycles, range 0 / 1 | 5.500 / 9.534 | 5.499 / 9.530 |
| | overshoot, range 1 | 3.334% | 3.323% |
| | amp_error, range 0 / 1 | 0.956 / 0.515% | 0.965 / 0.508% |
| | freq, range 0 / 1 | 46.65 / 232.34 kHz | 46.63 / 232.22 kHz |
| thd, tt | thd_db | -46.36 dB | -46.49 dB |
| model, ff_hot | freq_error / amp_error | 1.738 / 3.574% | 1.733 / 3.271% |
| power_up, ss_cold, range 1 | cycles / overshoot | 12.624 / 0.0073% | 12.618 / 0.0183% (CI run of b1bc842) |
| range_switch, tt | recover_cycles / amp_error | 6.776 / 1.134% | 6.772 / 1.165% (CI run of b1bc842) |

The model's amplitude difference moved by 0.3 points with the longer window as well as the step, and it is printed without a limit. The startup runs of that pair took 79 and 73 s at 150 steps and 54 and 49 s at 105 (wall time of each run, with four to five runs sharing the machine).

The shortened thd_ends read the same as the CI run of d9bbde9 on the design of that run: -33.955 against -33.957 dB at ss_cold in the high range, -33.919 and -33.930 against -33.924 and -33.932 dB at the fast-cold crossing, and -22.01 against -22.01 dB at the slow-hot crossing (`signoff sim`, before the output shares of the multiplier/divider changed).

## Against the run of 529ff83

doc/records/compare_529ff83_b1bc842.md sets every figure of the CI run of 529ff83 beside that of b1bc842 (tools/compare_values.py, bands of 0.2 dB, 0.2 points of a percentage, 0.5 cycle and 0.2% of any other value). The figures past a band moved with the design, not with the cuts:

- The shutdown (doc/notes/shutdown.md) took EN low from 89 to 91 uA down to 0.04 to 0.06 uA and the outputs from 10.5 to 14.7 uA down to under 0.15 nA. The presets now slew from VDD after the EN edge, so start-up in the high range went from 4.6 to 10.8 cycles at tt and from 4.7 to 13.0 at ss_cold, and power_up_startup from 11.2 to 12.6 cycles at ss_cold (12.62 at 150 steps too, above).
- The zero resistor went from 7 to 11 um (doc/notes/layout-integrator.md), so the overshoot at ff_hot in the high range fell from 6.7 to 3.3% (agc_stability) and from 7.0 to 3.3% (power_up_overshoot).
- The interleaved units of the multiplier/divider and the square-root loop, and then the narrower output shares (doc/notes/layout-matched-units.md, doc/notes/thd-ends-low-io2.md), moved K by up to 0.5%, the trim codes and the trim errors (trim 0.79 to 0.22% at tt, trim_fast_cold 0.39 to 1.58%), thd_span (-36.4 to -38.4 dB at ss_cold), the linearity rows (2.2 to 1.9%) and the excess phase of the drawn integrator (0.89 to 0.44 degrees at ff_hot, 0.64 to 1.40 at ss_cold, with the longer zero resistor).
- The split units draw their mismatch apart, so the 8 samples are new draws and only their worst values compare: amplitude_mismatch 6.57 to 5.86%, quadrature_mismatch 1.52 to 1.25 degrees.
- range_switch_recovery at tt went from 0.97 to 6.77 cycles and range_switch_amplitude from 0.42 to 1.17%. At 150 steps the same design reads 6.78 cycles and 1.13% (above), so the step does not explain it. Before the change of the output shares the bench read 5.79 cycles and 0.95% at tt (105 steps), so the rest came with the shutdown, the presets and the split units, and was not traced to one of them. The row allows 40 cycles and 10%.
- function_typ (tuning5) went from 0.021 to 0.113%, because tuning5's 15 judged cycles now end at cycle 36 instead of 45 and still carry some of the settling. function (tuning3, 45 cycles) moved from 0.018 to 0.070% at ff_hot with the design.

## Where the time goes

Run-seconds of the CI run of b1bc842 (doc/records/run_seconds_araso_b1bc842.csv): thd_ends 2245 over 10 runs, model 1613 over 3, tuning3 1049, disturbance 779, trim 756, startup 717 over 14, range_switch 566, tuning5 365, supply_step 344, power_up 340, thd 274. tuning3, whose runs did not change, took 1049 s here against 3259 s in the run of d9bbde9, so most of the drop from that run comes from a machine without other jobs. signoff starts the runs in the order of the rows that use them, the included limits first, so thd_ends, whose runs are the longest, starts after the locked rows' benches and the project's earlier rows, whatever the order of the bench list.

The next deliveries add about 50 CPU minutes by the plan's budget. The room left for them:

- The range_switch run holds the high range's step through its low-range stretch, about 70% of the run.
- The model bench runs six transistor points that tuning3 also runs.
- tuning3, thd and thd_ends keep 150 steps a cycle for their THD.
