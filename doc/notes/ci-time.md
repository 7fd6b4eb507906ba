# CI time

A clean clone took 44 minutes of CI on one machine and 80 on another. The cuts keep every corner, row, sample and the 150 points a cycle, and shorten what each run simulates:

- EN rises at 5 us instead of 40 us, since nothing has to settle in shutdown.
- startup runs 50 cycles after the EN edge and has no re-enable. The rows need the start-up point and 15 cycles after it, and 50 cycles still let a late start-up (F2) print more than 40 cycles. A loop that stops before it settles prints the run's length.
- tuning3 and tuning5 run 45 cycles a point, and thd runs 32 and 45 cycles.
- range_switch runs 25 cycles in each stretch, and supply_step runs 44 cycles at each supply.
- power_up runs 50 cycles.
- The oscillator configuration uses KLU, which gave the same figures to five digits about 13% sooner (startup at ff_hot, schematic).
- The drawn integrator's configuration runs beside the oscillator's.

In the CI run of d9bbde9 (extracted integrator) thd_ends took 84 CPU minutes over its ten runs and disturbance 39; the model bench failed at once in that run, and took about 13 CPU minutes a corner in `signoff sim` runs on the schematic. That CI run took 58 minutes of wall time and 373 minutes of CPU on 8 cores and did not pass, so CI still takes about an hour, against the aim of 30 minutes. The run-seconds of every bench of the recorded run are in doc/records/run_seconds_araso.csv.

Figures that moved against the run of 529ff83 have causes other than the cuts. Start-up cycles in range 1 include the presets' slew from VDD after the EN edge (about 8.5 cycles at 250 kHz). thd_span at ss_cold went from -36.4 dB (CI run of 529ff83) to -34.4 dB (CI run of d9bbde9), both with the integrator extracted, with the interleaved multiplier/divider, whose gain error at ss_cold rose from 4.4% to 6.3% (muldiv_transfer, schematic).
