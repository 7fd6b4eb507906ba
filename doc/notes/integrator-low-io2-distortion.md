# Second harmonic at IO2 = 1 uA

With kp = 0.2 the tuning3 bench at tt gave a THD of -32 dB at IO2 = 1 uA in both ranges (11 and 55 kHz), against -43 to -50 dB at 3 and 5 uA. The second harmonic dominated, and the cosine was 1.5 dB worse than the sine.

At 1 uA the DC levels of the two pin currents differed by 0.67 uA (10.61 and 9.94 uA), against 0.05 uA at 5 uA. The part that scales as 1/Io2 is the multiplier/divider's output error (15 to 27 nA at Io2 = 1 uA in the muldiv_transfer bench), referred to its input through Iz/Io2. The detector squares states that carry these offsets, so its error has a component at the oscillation frequency, and the proportional path turns it into a second harmonic that grows with kp.

A longer output mirror in the integrator (L = 6 um in place of 2 um) left the offsets unchanged, so the mirror is not the source. Lowering kp to 0.05 gave -38 dB at 1 uA. The fix taken is the series resistor of the overshoot note, which let kp come back down to 0.1. The muldiv's output error at low Io2 remains the root cause.

Figures are from the tuning3 bench (`signoff sim`, tt) and the muldiv_transfer bench (`signoff sim`, tt) on the schematic, and from direct ngspice runs of the IO2 = 1 uA point of the tuning3 deck as signoff writes it, with the changes named (schematic).

## After the multiplier/divider rework

The injection copies of the multiplier/divider now drain into cascodes, which removed the dependence of its gain on the common mode of INP and INN (see the injection-copy note). What is left at IO2 = 1 uA is a gain that falls with Iz, from 1.045 at Iz = 3.5 uA to 0.894 at 6.1 uA (muldiv_transfer, tt, "gain at zero" per point, schematic), caused by the drain voltage of the output shares (see the output-ratio note).

The tuning3 bench at ss_cold, range 1 gives a THD of -32.0 dB at IO2 = 1 uA, -48.5 dB at 3 uA and -40.3 dB at 5 uA, so `span_thd_db` is -32.0 dB against -30.4 dB before and the specification's -34 dB. With a smaller sum of roots (0.7 Iz, which failed the AGC overshoot at tt) it was -37.0 dB at 1 uA and -36.8 dB at 5 uA, so the low-Io2 THD follows the Iz spread of the output shares.

Figures are from `signoff sim` of tuning3 (ss_cold, range 1, samples 0, schematic), with the per-point THD taken from its records by the project's oscillation measurement.

## Sum of roots at 0.7 Iz

The smaller sum of roots had failed only on the envelope overshoot, and that overshoot came from the integrators' own lag at ff_hot (see the note on the zero resistor at ff_hot). With the zero resistor at about 2 kohm the 0.7 Iz sizes (MF 0.59 um, MT 0.3 um, MDO 1.63 um, MCO 1.55 um) hold the overshoot at 1.3% at tt and 4.8% at ff_hot, and the tuning3 bench at ss_cold, range 1, gives a worse-output THD of -36.7 dB at IO2 = 1 uA. Figures are from `signoff sim` of startup and tuning3 on the schematic, with kp back at 0.1. The row thd_span is judged with the extracted integrator in the sign-off run.
