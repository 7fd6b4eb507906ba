# Bias: silent after a slow supply ramp or a supply dip

With EN strapped to VDD and a supply ramp of 100 us or more, or after VDD dipped to 1.5 V for 10 us while running with EN high, both outputs stayed at zero (or one at zero and the other at its largest current) for as long as the supply stayed up. The IP never left that state without an EN-low pulse.

## Cause

The release replica XR sits on its capacitor returned to VDD and rides about 1 V below the supply, so at VDD near 1.6 V its sense copy already reads a settled replica. The release ramp then ran and REL rose at about 1.8 V, while the presets, whose current comes through the PP line, could not pull the gate nodes down at that supply. After the release the gate nodes rode up with the supply and both state devices stayed off. With a state current of zero the square-root cell gives Iz = 0, the multiplier/divider passes nothing and the integrator cannot move, so this state holds at any supply. REL holds itself through MDK, and nothing presets the states again while EN stays high.

A supply dip ends in the same kind of state. The loop also dies below about 2.5 V on its own: the startup bench at a fixed supply (EN edge, range 1, `signoff sim`, integrators extracted) gave

| corner | 2.4 V | 2.5 V | 2.6 V | 2.7 V |
|---|---|---|---|---|
| tt | dies after 7 cycles | 37% amplitude error | 6.5% | 3.2% |
| ss_cold | stuck, one output at 118 uA | dies | 46% | 7.4% |
| ss, 85 C, wcs | not settled | | 71% | |
| ff_hot | 34% | | | 2.3% |
| ff, -20 C, bcs | 18% | | 3.8% | |

At a low supply the detector cannot hold the amplitude, the envelope grows until one state current reaches zero, and that integrator stops.

## Fix

A supply monitor in the bias gates ENI, so the IP runs only while EN is high and the supply is good. Below the monitor's threshold the IP is shut down exactly as with EN low: the presets hold the gate nodes at VDD, the replica is reset and DLY is held at VSS, which also clears REL. When the supply comes back the sequence runs as after an EN edge.

- MSA and MSB are two stacked PMOS diodes (0.7/10 um) carrying IREF/8, the lower one with its well on its source, as in the squarer's pair. MSC copies their current into SD against 0.65 of it (MSN), plus 0.05 more (MSH) until the supply is good.
- SD drives a Schmitt trigger (POKB). A plain inverter chattered for 0.4 us at tt, because enabling the bias kicks the IREF line. The trigger's feedback devices are 2 um long: with 0.5 um the snap stopped bias_check with a time step too small at ff, -20 C.
- ENI is the NOR of ENB and POKB, and ENN, which resets the release ramp, is ENI inverted. The monitor's own switches take ENP, a buffered EN, so the monitor draws nothing with EN low. The NOR's devices are 2 um long, so the bias turns on over about 100 ns. With 0.5 um the kick into IREF stopped a transient of bias_check at tt with a time step too small.
- The hysteresis was first 0.1 of IREF/8, which put the rising threshold at 2.90 V at ss, 85 C. At 0.05 it is 2.85 V.

The latch can also stop an operating point, and ngspice then falls back to a transient operating point that reads EN's PWL source at t = 0, so EN read low. bias_check's ratios at all 32 codes therefore come from a short transient per code (14 us after the supply and EN rise together) and no longer from operating points. At tt they equal the earlier ones to five digits (code 12: 1.02926).

The thresholds from bias_check (`signoff sim`, bias schematic) are below. Each falling threshold lies above the supply at which the loop died in the table above.

| corner | rising (V) | falling (V) |
|---|---|---|
| tt | 2.67 | 2.59 |
| ss_cold | 2.76 | 2.69 |
| ff_hot | 2.58 | 2.48 |
| ss, 85 C, wcs | 2.85 | 2.74 |
| ff, -20 C, bcs | 2.50 | 2.43 |

## Runs

Before the fix (commit d5ebcb3, `signoff sim`, integrators extracted, other blocks schematic):

- power_up with a 1 ms ramp at tt (rows power_up_slow_startup and power_up_slow_amplitude): REL rose 455 us into the ramp at VDD = 1.50 V and both outputs stayed below 1 nA, so the post script found no oscillation. The run took 6 min.
- supply_dip at tt, phase 0: after the return IOUT_SIN stayed at 0 and IOUT_COS at 80.6 uA.

After the fix (same kind of runs):

| bench | corner | release after the EN edge or in the ramp | cycles | amplitude error (%) |
|---|---|---|---|---|
| power_up, 1 ms ramp | tt | 843 us, VDD = 2.78 V | 0.73 | 0.71 |
| power_up, 1 ms ramp | ss_cold | 959 us, VDD = 2.88 V | 0.97 | 2.67 |
| power_up, 1 ms ramp | ff_hot | 746 us, VDD = 2.68 V | 0.59 | 0.48 |
| supply_dip, phases 0 to 2 | ss_cold | | 13.3 | 2.67 |
| supply_dip | tt (phase 0), ff_hot (phase 1) | | 10.9, 9.2 | 0.71, 0.48 |
| power_up, 1 us ramp, range 1 | tt | 36.2 us | 10.9 | 0.71 |

The slow ramps settle before the ramp ends, so their cycles count only the last of the settling. The cycles of supply_dip count from the supply's return, so they hold the presets' slew, as the start-up from the EN edge does. The dip's response does not depend on its phase, since the monitor restarts the IP. The 1 ms runs take about 9 minutes each at ss_cold. The supply with EN low is unchanged (en_low: 0.046 uA at tt, 0.064 uA at ff_hot).
