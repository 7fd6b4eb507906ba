# Trim: code 0 short of 30% below the nominal code

The trim sets the internal Io2 to IO2 (27 + code) / 40, with code 13 as the nominal code, where the internal Io2 equals IO2. In the bias the base branch MOB is 27 units of 1/10 um beside bits of 1, 2, 4, 8 and 16 units, and a unit is Io2/40 at the integrators.

| code | ratio to the nominal code | step |
|---|---|---|
| 0 | 0.675 | 3.7% |
| 13 (nominal) | 1.000 | 2.5% |
| 31 | 1.450 | 1.7% |

## Fault

The specification asks for a span of at least ±30%. With the base branch at 28 units and code 12 nominal, code 0 sat at exactly 28/40 of code 12, with no margin. The bit branches carry 0.1 to 0.2% less than their weight through their series switches, so code 12 falls a little short of 40 units, and code 0 landed just inside -30%. The new trim_span row (bias_check) takes codes 0 and 31 against the nominal code on IO2_1, IO2_2 and IO2_DET, each into its top-level load, at IO2 = 1, 3 and 5 uA, and prints the lesser side. On the old trim it read 29.96% at tt, 29.95% at ss_cold and 29.94% at ff_hot, all on the lower side (47.3% above).

## Fix

The base branch is one unit shorter and the nominal code one higher, so the nominal internal Io2 stays at 40 units and only the span moves: code 0 is now 32.5% below nominal and code 31 is 45% above, with the same 2.5% step at the nominal code. The bias_check figures on the fix (bias schematic) are 32.44 to 32.46% below and 44.83 to 44.87% above at the three corners, so trim_span reads 32.44% at worst (`signoff sim signoff/araso.toml bias_check`, runs bc_* before and bn_* after).

A base of 27 units with code 12 nominal was not taken, because it would have moved the nominal internal Io2 down by 2.5%, and with it every bench that runs at the nominal code. Changing only the nominal code to 13, with 28 units in the base, would have left code 0 at 31.7% below but moved the nominal internal Io2 up by 2.5%.

The trim module (trim/trim.py), the model's trim (trim_base 0.675, and the nominal ratio now includes bit 0), the model bench's points, the benches' default code and the datasheet's trim law follow the nominal code. Since the circuit at each code is one unit lower than before, the trim bench takes one code more at each corner and crossing for the same internal Io2.

## Landing

Under KLU, which the oscillator configuration then used, this change made the supply run at ss_cold crawl after the release (more than 12 minutes where 2 to 4 are usual), and thd_bottom at ss_cold, sample 1, stopped with a time step too small at IREF 0.35 us after the EN edge. Neither comes from the trim itself. The crawl was KLU's noise, and the stop is a rare fault at the supply monitor's snap that the old trim shows as often (doc/notes/bench-supply-convergence.md). The configuration now solves with Sparse, under which the supply run at ss_cold took 78 s and read 322.81 uA (`signoff sim signoff/araso.toml supply --corner ss_cold` on the design of f0e82c2 before the charge tolerance, integrators extracted, other blocks schematic). Under Sparse alone bias_check at ss_cold then stopped at the snap in its supply-step transient, so the configuration also tightens the charge tolerance to 1e-15 C, with which bias_check at ss_cold and the thd_bottom run of sample 1 run past the points where they had stopped. In the CI run of f0e82c2 trim_span read 32.461, 32.4525 and 32.4366% at tt, ss_cold and ff_hot, trim_slow_hot 0.75% and trim_fast_cold 0.92%, and no run stopped; the run ended SIGNOFF FAIL on a time-out of thd_ends at ss_cold (doc/records/ci_f0e82c2.md).

The trim-span runs settle well inside their window: at ss_cold, code 0 and IO2 = 1 uA, the slowest case, the three copies settle by about 8 us after the supply and EN rise at 1 us, and move by under 0.0001% between 13 and 14 us, where the row reads them (bias schematic, ngspice on bias_check's deck of f0e82c2).
