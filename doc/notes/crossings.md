# Crossings of the corners

`make crossings` (tools/crossings.sh) runs every block bench, the trim bench and the startup bench once at four crossings that the specification's ranges allow, with the oscillator benches on the extracted integrator. The printed figures are kept in doc/records/crossings.txt.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 85 C | wcs |
| ff_cold | ff | 3.0 V | -20 C | bcs |
| ss_bcs | ss | 3.0 V | -20 C | bcs |
| ff_wcs | ff | 3.6 V | 85 C | wcs |

The run recorded there was made on the design as it landed except for the bank plates, which were trimmed afterwards from 71.06 um to 70.9 um (0.45% less bank capacitance) to centre the low range. Every start-up row held (at most 9.1 cycles and 6.9% overshoot, at ff_cold in the high range), and the trim row held wherever it gave a value (worst 1.83% after trim at ss_hot, code 29 of 31).

What did not give a value, and why:

- The trim bench at ff_cold timed out after 30 minutes, and so did its run of trim_fast_cold at ss_hot. The record was made on a loaded machine beside a CI run. The fast and cold case itself is judged in CI by the row trim_fast_cold (ff at -20 C and 3.0 V, 0.39% after trim in the CI run).
- integrator_k at ff_cold found no operating point in the high range, the latch described in the layout note on the range 1 operating point. The oscillator runs there (startup rows above).
- The multiplier/divider's least margin without its E-loop shunt (margin_core_v) reads -0.34 V at ss_hot and -0.15 V at ff_wcs, against 0.07 V at ss_cold. This stays on the pending list with the multiplier/divider's headroom. The oscillator's rows at those crossings hold.

These three are listed, not mended, in this landing.
