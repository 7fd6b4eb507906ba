# Trim procedure over every code on the model

`make trim-codes` runs the Verilog-A model at all 32 codes in both ranges at IO2 = 3 uA at each corner, then runs the trim procedure on that table for parts whose K is off by -40 to +60% (doc/records/trim_codes.csv and trim_sweep.csv). An offset counts as reachable when the codes span the 150 kHz target within the 2% limit. Its figures are in the datasheet, which reads them from the record.

## Misses after trim
Some reachable offsets end above 2%, almost all of them in the low range at ff_hot. The high range holds within 1.95% at every corner.

Cause: one code serves both ranges, chosen in the high range alone. The low range then carries the code's rounding plus the error of the range ratio. On the model at ff_hot, 3 uA, the high range over the low range is 4.936, 1.3% short of 5. The rounding is half a code, which is 1.25% of the tuning current at code 12 and 1.8% at code 0, because the step is one 40th of IO2 at every code. A fast part trims to a low code and gets the larger rounding.

On the transistors the ratio at the same point is 4.976 at ff_hot and 5.027 at ss_cold (model bench points at 3 uA), so the model's low range reads 0.8% fast against its high range and the model's misses overstate the transistors' by about that much. The trim row itself (three corners and two crossings, transistors) holds within 2%.

Not fixed. A finer step at the low codes, or a check of the chosen code in the low range, would need a third measurement or a new trim law. The record is kept with its misses.
