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
