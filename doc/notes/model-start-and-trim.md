# Model start-up, idle currents and trim from the benches

The Verilog-A model used to carry its release time, presets and idle currents as typed constants, and its trim as the ideal (28 + code)/40. The model bench now takes all of them from transistor benches at the same corner, and compares the model with the transistors at ten points.

## Release and presets

With EN low the integrators hold their gate nodes at VDD, so the state copies and the outputs are off. After the EN edge each preset slews its gate node down from VDD, and the bias releases the loop once its replica of the slower preset has settled and its release ramp has run. The model follows the same order:

- With EN low both states sit at -1 (outputs off) and the PI integral at zero.
- A clock state counts from the EN edge. Each state slews linearly from -1 to its preset and reaches it at preset_time.
- The loop is released at release_time after the EN edge, within about 0.1 us.

The power_up bench gives all four figures. It runs in the low range inside the model bench and stops 60 us after the supply ramp, past the release at every corner. Its release and presets match the high range's within 1% at tt (34.11 us in both ranges; preset currents 10.51 and 14.37 uA against 10.63 and 14.50 uA, where the high range is read just after the loop has started to move).

| parameter | power_up figure | conversion |
|---|---|---|
| release_time | release_us | as printed |
| preset_time | preset_sin_us, preset_cos_us | the later of the two (90% of the preset current) |
| preset_sin, preset_cos | preset_sin_ua, preset_cos_ua | I / (2 ib_gain IREF) - 1, with the IREF pin current at the release (iref_ua) |

## Idle currents

idd_off is en_low.idd_ua (EN low after the loop has run). idd_run is supply.idd_ua less the mean output currents (iout_sin_ua and iout_cos_ua, now printed by the supply bench), because the model sources its outputs from VDD on their own.

## Trim

bias_check now finds the operating point at each of the 32 codes with EN high and IO2 = 3 uA, and prints the Io2 copy over the current that reaches the IO2 pin (trim_ratio_0 to trim_ratio_31). The bench fits a base and five bit weights to the 32 ratios by least squares, and the model scales Io2 by the fitted ratio over the ratio at code 12, where the copy gains io2_gain_1u and io2_gain_5u are taken.

We chose the bit weights over a table of 32 ratios:

- The fit reproduces every measured ratio within 0.010% at tt, 0.017% at ss_cold and 0.012% at ff_hot (model_params.trim_fit_error_pct). The trim branches share one drain node and one diode, so the bits add.
- The model's bits are smooth switches at VDD/2, and weights apply to them directly. A table would need a 32-term interpolation over the five bits.

At tt the fit gives a base of 0.7207 and a unit of 0.02572 (1.029 times the ideal 1/40). The trim_code figure (row model_k_reach) now uses the fitted ratios as well.

## Comparison and CPU

The bench runs the model and the transistors at IO2 = 1 to 5 uA in 1 uA steps (the nominal code, now 13, high range), at codes 0 and 31 (IO2 = 3 uA, high range) and at IO2 = 1, 3 and 5 uA (the nominal code, low range). Each run lasts the release plus 24 cycles, which covers the start-up and the 15 settled cycles that the measurement needs. A run that settles too late for its window is run once more with 16 more cycles. At ff_hot this was needed for the transistors at IO2 = 1 uA in both ranges.

The bench costs 9.5 min of CPU at tt, 15.3 min at ss_cold and 14.2 min at ff_hot (with the two runs again), in the runs of the table below. A run at tt on the shared machine before the last bias_check change took 12.3 min for the same simulations. The transistor runs of power_up, en_low and supply cost about 3 min of that.

## Results

`signoff sim signoff/araso.toml model --corner C --samples 0 --schematic -j 1`, every block from its schematic, on commit a2a5d24. Frequency error of the model against the transistors in percent, and start-up cycles from the EN edge (model / transistors):

| point | tt | ss_cold | ff_hot | start-up tt | start-up ss_cold | start-up ff_hot |
|---|---|---|---|---|---|---|
| high, 1 uA | 0.83 | 1.42 | 0.89 | 2.7 / 8.8 | 3.0 / 7.1 | 3.2 / 11.5 |
| high, 2 uA | 0.47 | 0.79 | 0.54 | 4.4 / 7.6 | 5.0 / 6.9 | 4.6 / 10.0 |
| high, 3 uA | 1.29 | 1.58 | 1.39 | 6.2 / 8.2 | 7.1 / 8.2 | 6.0 / 8.5 |
| high, 4 uA | 1.67 | 1.91 | 1.81 | 7.9 / 9.2 | 9.0 / 10.2 | 7.5 / 8.0 |
| high, 5 uA | 1.29 | 1.37 | 1.45 | 9.5 / 10.9 | 10.8 / 12.1 | 8.8 / 9.2 |
| high, 3 uA, code 0 | 0.66 | 0.97 | 0.76 | 4.6 / 7.8 | 5.2 / 7.1 | 4.7 / 10.1 |
| high, 3 uA, code 31 | 1.46 | 1.69 | 1.58 | 8.6 / 9.9 | 9.8 / 11.1 | 8.1 / 8.7 |
| low, 1 uA | 0.88 | 1.32 | 0.99 | 1.3 / 7.3 | 1.4 / 6.4 | 2.0 / 10.3 |
| low, 3 uA | 1.31 | 1.47 | 1.45 | 2.0 / 4.8 | 2.2 / 4.0 | 2.6 / 7.6 |
| low, 5 uA | 1.29 | 1.26 | 1.48 | 2.7 / 4.7 | 2.9 / 4.0 | 3.2 / 6.2 |
| worst (model.freq_error_pct) | 1.68 | 1.91 | 1.81 | | | |

The amplitude error is 1.9% at tt, 0.95% at ss_cold and 3.8% at ff_hot, the model reading low in every case. The model's K is still 1.3 to 1.9% fast at the upper points, as in the fifth cut of the model's frequency notes.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| release_time (us) | 34.11 | 38.02 | 30.27 |
| preset_time (us) | 22.77 | 26.84 | 19.08 |
| preset_sin | 0.0240 | 0.0178 | 0.0268 |
| preset_cos | 0.4005 | 0.3891 | 0.4043 |
| idd_run (uA) | 297.6 | 292.4 | 301.2 |
| idd_off (uA) | 0.042 | 0.037 | 0.061 |
| trim_code | 11.85 | 9.96 | 14.84 |

## Start-up is faster in the model

The model settles 1 to 2 cycles after its release at every point. The transistors take 2 to 3 cycles after the release at IO2 = 4 and 5 uA but 6 to 10 at IO2 = 1 uA in both ranges, where their amplitude climbs from the preset's 80% by about 1% a cycle. The proportional gain of ampdet_gain is the same at IO2 = 1 and 5 uA (kp_v 0.0957 V at tt), so the slow climb does not come from the detector's proportional path. It is not traced, and the model's start-up cycles are therefore a lower bound, short by up to 8 cycles at IO2 = 1 uA and by 1 to 2 cycles at the upper end of each range.

## bias_check at ss_cold

After the shutdown change the bias releases later, and bias_check's first transient (40 us) ended before the release at ss_cold, so its release measure failed and voided the model bench there (schematic). The transient now runs to 70 us and reads the supply and the copies at 69 us. The release is 39.7 us after the EN edge at ss_cold in that bench.

## Tuning-line record

The tuning-line record (doc/records/tuning_line.csv) was made again on the new card with `python3 model/records.py tuning --schematic` on commit a2a5d24, and all 126 points gave a figure. matplotlib was missing on the machine at that run, so the plot doc/tuning_line.png was drawn afterwards from the CSV with the record's own plotting function.
