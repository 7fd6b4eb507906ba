# F1: why the loop collapses, and whether the design can

Under the planted fault F1 the trim bench saw the loop collapse at ss_cold and relax at about 11 kHz at tt. We traced it on a patched copy and then looked for the same behaviour in the design itself over the trim span and the IO2 range.

## The trace

F1 shortens the state device MSQ and its copies to 2 um but leaves the preset replica MRP at 4 um. The replica sets the gate node for its own W/L at the preset current, so every state device then carries about twice its preset current. In the power_up bench at ss_cold in the high range (patched copy, schematic, `signoff sim`) the outputs read 23.0 and 29.6 uA at the release against 10.6 and 14.5 uA in the design, so the loop starts at about 4.7 times the set amplitude (the states at 1.96 and 1.30 IB against a set 0.5 IB).

The first half cycle then drives each state through zero current. With the state device off, the square-root cell's Iz falls towards zero and the divider loses its drive, so the integrator no longer integrates. After the release the outputs fell to about 1 uA within 4 us and then wandered between 1 and 28 uA with periods of tens of microseconds, with no settled oscillation in the 50 cycles of the bench. This is the relaxation seen at tt. It needs a start far above the set amplitude, which only a replica that does not match the state device gives.

## The design over the trim span and the IO2 range

In the design the replica matches the state device, so the presets sit at 0.45 and 0.06 IB at every corner. To look for a stop or a relaxation we ran the start-up from the EN edge at the two ends of the internal Io2 span, code 0 at IO2 = 1 uA (0.7 uA) and code 31 at IO2 = 5 uA (7.4 uA), in both ranges, at the three corners and at the slow-hot and fast-cold crossings: 20 runs, 60 expected cycles each, at least 225 points a cycle, schematic of every block, `signoff sim` of a scratch bench built from the startup deck.

| corner | code 0, 1 uA, range 0 | code 0, 1 uA, range 1 | code 31, 5 uA, range 0 | code 31, 5 uA, range 1 |
|---|---|---|---|---|
| tt | 6.74 kHz, 9.2 cycles | 34.1 kHz, 9.2 cycles | 69.6 kHz, 5.2 cycles | 352 kHz, 17.4 cycles, 5.3% |
| ss_cold | 6.97 kHz, 8.0 cycles | 35.4 kHz, 7.4 cycles | 70.8 kHz, 5.5 cycles | 359 kHz, 16.0 cycles |
| ff_hot | 6.28 kHz, 11.2 cycles | 31.6 kHz, 12.0 cycles | 67.4 kHz, 5.2 cycles | 339 kHz, 21.7 cycles, 13.7% |
| ss, 85 C, 3.0 V | 9.49 kHz, 10.5 cycles | 48.2 kHz, 11.2 cycles | 50.2 kHz, 5.8 cycles | 255 kHz, 12.2 cycles |
| ff, -20 C, 3.0 V | 9.46 kHz, 11.0 cycles | 47.5 kHz, 9.4 cycles | 93.8 kHz, 4.8 cycles | 471 kHz, 23.3 cycles, 11.5% |

Every run started from the EN edge and settled on one limit cycle (period-two error at most 0.05%, amplitude within 3.1% of IREF). Overshoot is listed where it exceeds 2%. None stopped or relaxed, so we found no design fault of this kind.

The code 31 points in the high range run far above 250 kHz, and there the envelope overshoots by up to 13.7% (ff_hot, 339 kHz). The loop's own undamping grows with frequency, as the excess phase of the integrators does, and uses up part of the AGC's damping. A trimmed part runs code 31 only at the slow-hot end, where the same point reads 255 kHz and 2.1%. The range ends of a trimmed part are judged by the thd_ends rows, and the AGC's damping while running by the disturbance rows.
