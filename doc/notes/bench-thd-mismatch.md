# THD with mismatch

The thd_ends and thd rows judge the nominal part. A difference between the two halves of the multiplier/divider shows as a second harmonic, and it matters most at low Io2, so two rows judge THD over the 8 fixed-seed samples.

- `thd_mismatch` runs the thd bench with mismatch at tt. Each sample finds its own IO2 for 150 kHz in the bench's short run, as the nominal part does. The datasheet gives the median of the samples as the typical THD beside the nominal figure.
- `thd_ends_mismatch` runs the thd_bottom bench (tb/thd_bottom.sp) at tt and ss_cold. It holds the bottom of the high range, where the divider's gain is lowest, and runs one transient of 36 cycles at 50 kHz, judged over the last 15 (tools/post_thd_bottom.tcl, the thd_ends measure of one end). A sample cannot find the IO2 of the nominal part by itself, so the IO2 that gives 50 kHz at each corner without mismatch comes from tb/thd_bottom_io2.spice, which `make thd-bottom-io2` writes from thd_ends runs of range 1 (tools/thd_bottom_io2.py). Each sample then runs at its own K, and the bench prints its frequency and its landing against 50 kHz beside the THD. The deck tells its two corners apart by the supply and stops at any other supply.

The IO2 file must be written again whenever K moves, otherwise the samples land off 50 kHz together. The landing that the post prints shows it.

## Before the rework

The design of eb04809 with the integrator extracted (`signoff sim`, samples 8, runs base_tb_tt and base_thd_mm):

| row | corner | samples 1 to 8 (dB) | nominal |
|---|---|---|---|
| thd_ends_mismatch | tt | -27.04, -32.43, -32.86, -31.13, -34.68, -30.05, -32.32, -30.31 | -41.22 (thd_ends bottom, range 1) |
| thd_mismatch | tt | -33.47, -43.27, -38.70, -35.07, -42.98, -36.03, -32.53, -33.60 | -46.44 |

At the bottom of the high range seven samples of eight miss -34 dB, and at 150 kHz three do. The median at 150 kHz is -35.6 dB, 11 dB under the nominal part. The samples at the bottom land from 42.3 to 50.9 kHz, so the mismatch moves K at IO2 = 1 uA by up to 15%.

## On the design

The CI run of 140272a (integrators extracted, output shares in two stacks a half on common centroids, `.ci/run`):

| row | corner | samples 1 to 8 (dB) | nominal |
|---|---|---|---|
| thd_ends_mismatch | tt | -29.93, -36.40, -33.29, -38.20, -34.73, -29.40, -31.14, -29.38 | -40.27 (thd_ends bottom, range 1, `signoff sim` on the same design, integrators extracted) |
| thd_ends_mismatch | ss_cold | -25.80, -32.61, -29.89, -34.90, -31.61, -27.19, -27.77, -26.31 | -36.56 (thd_ends bottom, range 1) |
| thd_mismatch | tt | -39.67, -43.12, -39.31, -41.20, -39.78, -32.86, -39.02, -32.43 | -45.89 |

Twelve of the sixteen bottom samples and two of the eight at 150 kHz miss -34 dB, and the median at 150 kHz is -39.5 dB, so the datasheet gives that as the typical THD. Both rows are on the pending list. The bottom samples land from 41.2 to 60.6 kHz at ss_cold and from 42.0 to 59.8 kHz at tt, far more than a few percent: the mismatch moves the divider's gain at IO2 = 1 uA by up to 20%. The row therefore judges each sample near, not at, 50 kHz, and a sample that lands low runs at a lower frequency but the same internal Io2, which is what sets the distortion. The waveforms of tt sample 1 and ss_cold sample 1 were looked at: the envelope settles by cycle 16 and the judged window holds the last 15 of 36 cycles.

The supply monitor added devices to the bias, and with them every fixed-seed sample drew other mismatch. The CI run of 3c8d4d0 (same integrators, `.ci/run`) read:

| row | corner | samples 1 to 8 (dB) |
|---|---|---|
| thd_ends_mismatch | tt | -35.28, -31.28, -37.64, -29.06, no figure, -32.50, -34.12, -24.01 |
| thd_ends_mismatch | ss_cold | -28.22, -27.90, -35.43, -25.59, -26.98, -30.34, -30.14, -20.62 |
| thd_mismatch | tt | -47.23, -31.15, -37.44, -40.68, -37.49, -40.82, -42.48, -37.39 |

Eleven of the fifteen bottom figures and one of the eight at 150 kHz miss -34 dB, and the median at 150 kHz is -39.1 dB. In tt sample 5 the envelope falls to about a tenth of its set value after the release and settles only about 28 cycles in, which leaves fewer than the 15 judged cycles of the 36, so the run gives no figure and the row has no value in that run's table. That sample's waveform was looked at (thd_bottom.dat of the run).
