# Trim procedure over every code on the model

`make trim-codes` runs the Verilog-A model at all 32 codes in both ranges at IO2 = 3 uA at each corner, then runs the trim procedure on that table for parts whose K is off by -40 to +60% (doc/records/trim_codes.csv and trim_sweep.csv, made on commit f0e82c2, with code 13 nominal). An offset counts as reachable when the codes span the 150 kHz target within the 2% limit. The datasheet reads its figures from the record.

## Misses after trim
A few reachable offsets end above 2%, all of them in the low range: 6 of them, 3 at ff_hot, 2 at ss_cold and 1 at tt, at worst 2.27%. The high range holds within 1.91% at every corner and offset.

Cause: one code serves both ranges, chosen in the high range alone. The low range then carries the code's rounding plus the error of the range ratio. The rounding is half a step, and the step is one 40th of IO2 at every code, so it is 1.25% of the tuning current at the nominal code 13, 1.85% at code 0 and 0.86% at code 31. In the model bench of the CI run of commit 46a54ec, at IO2 = 3 uA and code 12, the high range over the low range is 5.002 at tt, 5.025 at ss_cold and 4.965 at ff_hot on the model, and 5.004, 5.027 and 4.976 on the transistors (integrators extracted, other blocks schematic). A fast part at ff_hot trims to a low code, takes the larger rounding, and its low range sits 0.7% further off.

The trim row itself (three corners and two crossings, transistors with the integrators extracted) holds within 2% in the CI run of commit 46a54ec (at most 1.80%, ss_cold).

Not fixed. A finer step at the low codes, or a check of the chosen code in the low range, would need a new trim law or a third measurement. The record is kept with its misses.

An earlier model took K from H at 10 kHz, which gave a range ratio of 4.936 at ff_hot and 20 misses (see the note on the model's frequency).
