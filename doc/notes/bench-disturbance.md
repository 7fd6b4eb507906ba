# Disturbance bench

The presets start the loop at about 91% of the set amplitude, so the startup and agc_stability rows see only a small error and cannot show a weakly damped AGC. The disturbance bench (tb/disturbance.sp) judges the envelope while the loop runs. It runs in the high range at code 12 from one EN edge with no initial conditions and steps the pin currents through PWL sources across the fixture's 50 Mohm and 2 pF, each edge 1 us long:

| from | event | stretch |
|---|---|---|
| 5 us | EN rises, IO2 = 5 uA, IREF = 5 uA | 22 cycles |
| step 1 | IREF 5 to 4 uA | 35 cycles at 280 kHz |
| step 2 | IREF 4 to 5 uA | 35 cycles |
| step 3 | IO2 5 to 1 uA | 22 cycles at 50 kHz |
| step 4 | IO2 1 to 5 uA | 26 cycles |
| pulse | EN low for 3 us | 40 us and 24 cycles after the EN rise |

Every cycle at IO2 = 1 uA costs five at 5 uA at the fixed step, so the 1 uA stretch holds only the step into it and its recovery. K follows 1/sqrt(IREF), so the step is 1/(150 x 279.5 kHz), set by IREF = 4 uA. The run takes about 44,300 time steps.

## Measurement

tools/post_disturbance.tcl finds the four steps on the pin ammeters between the two EN edges, leaving out 1 us after the EN rise and before the EN fall. The EN edges kick several hundred uA through the pins' 2 pF for a few nanoseconds, far more than the steps. Each stretch runs from its step to 1 us before the next edge. For each output the amplitude of every cycle is half its peak-to-peak value:

- The new settled amplitude is the mean of the last 6 cycles. A stretch whose last 6 cycles are not all within 5% of it fails the run.
- Settling is counted in periods at the new frequency, from the step to the end of the last cycle outside 5%.
- Overshoot is the largest excursion past the new amplitude on the far side from where the envelope came (the side of its first cycle outside 5%).
- The dip, printed per step with no row, is the lowest cycle below the new amplitude.
- The restart is judged as the startup bench judges a start-up, from the EN rise back.

The worse output and the worst step give `settling_cycles` and `overshoot_pct`.

## Figures

`signoff sim signoff/araso.toml disturbance --corner C --samples 0 --schematic` on commit 1084584 (every block a schematic):

| figure | tt | ss_cold | ff_hot | row limit |
|---|---|---|---|---|
| settling_cycles (worst step) | 16.21 | 14.67 | 19.20 | 40 |
| overshoot_pct (worst step) | 0.21 | 0.14 | 0.57 | 10 |
| restart_cycles | 10.61 | 11.87 | 9.24 | 40 |
| restart_overshoot_pct | 1.40 | 0.04 | 4.70 | 10 |
| iref_down_cycles | 16.21 | 14.67 | 19.20 | |
| iref_up_cycles | 13.20 | 12.40 | 14.54 | |
| io2_down_cycles | 7.67 | 3.62 | 11.12 | |
| io2_up_cycles | 7.73 | 2.99 | 12.05 | |
| iref_up_dip_pct | 44.4 | 28.1 | 64.3 | |
| io2_down_dip_pct | 13.9 | 6.1 | 31.8 | |
| CPU seconds | 441 | 559 | 320 | |

By this measure no step overshoots by more than 0.6%. After the IO2 step up the envelope rises above its settled level by more than 10% at tt and ff_hot, which the measure does not count. The settling is set by the slow approach after IREF falls (at tt it still creeps from 4.10 to 4.05 uA between cycles 23 and 37). The largest feature is the dip after IREF rises: the envelope first falls to 36% of the new amplitude at ff_hot (56% at tt) and then rises without overshoot. No row judges it.
