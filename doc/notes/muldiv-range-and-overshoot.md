# muldiv: input range and the AGC overshoot

With the sum of roots squared at 0.7 Iz the cell covered INP - INN up to 2.5 uA at Iz = 3.5 uA and IO2 = 6.6 uA and no further. In the startup bench (tt, range 1, schematic) the envelope overshot to 6.3 uA at the pins, which is 3.15 uA at the core and beyond that range. The squarer with the larger input then ran out of D and compressed, the damping from the feedback multiplier was compressed with it, and the envelope fell back slowly. The overshoot was 10.6% against the specification's 10%, and the start-up took 10.1 cycles.

Changing the shunt MT (0.6/2, 1/2, 0.3/4 um) or the length of the return mirror did not move the overshoot (10.6% to 11.4%). Raising the sum of roots squared to 0.8 Iz (MF from 0.59 to 0.50 um) brought it to 9.4%, with 9.3 cycles to settle. The first cut, which covered 4 uA, gave 4.2% and 3.4 cycles, so the AGC relies on the multiplier staying linear through the overshoot.

More range costs output current as the square of the range. A PI control with less overshoot in ampdet would let the cell keep its current; we left ampdet as it is.

Figures are from `signoff sim` of the startup bench at tt, range 1, on the schematic, run in scratch copies with the sizes named.

At ff_hot, range 1, the overshoot is 13.6% with 13.0 cycles to settle (7.1% before the rework), so the row fails at that corner. Raising the sum of roots squared once more (MF 0.45 um, with the output shares scaled) gave 8.8% at tt and 12.7% at ff_hot, so the range is not the whole cause. The first cut with only the injection cascodes added gave 4.4% at tt. The remaining difference between the two cells at the oscillator level is not found yet; candidates are the gain spread with Iz of the output shares and the slower E loop with the narrow MT.
