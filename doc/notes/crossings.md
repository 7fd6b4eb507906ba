# Crossings of the corners

`make crossings` (tools/crossings.sh) runs every block bench, the trim bench and the startup bench once at four crossings that the specification's ranges allow, with the oscillator benches on the extracted integrator. The printed figures are kept in doc/records/crossings.txt.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 85 C | wcs |
| ff_cold | ff | 3.0 V | -20 C | bcs |
| ss_bcs | ss | 3.0 V | -20 C | bcs |
| ff_wcs | ff | 3.6 V | 85 C | wcs |

The run recorded there was made on commit 6fde908 (`JOBS=6 make crossings`, 14 min 18 s of wall time and 107 min of CPU on this machine, nothing else running), with the integrator extracted from its layout and every other cell as its schematic. Its figures equal those of the same run on commit 446a502. Every bench gave its figures at every crossing:

- Start-up held everywhere: at most 9.1 cycles and 6.8% overshoot, at ff_cold in the high range.
- The trim bench held within 2% after trim at every crossing and at each crossing's own slow-hot and fast-cold overrides: worst 1.80% at ss process, -20 C, 3.0 V with wcs passives (code 10), then 1.47% at ss_hot (code 29 of 31).
- integrator_k gave K at all four crossings, ff_cold included (65.97 kHz/uA in the high range, range ratio 4.965).
- The multiplier/divider's least margin without its E-loop shunt (margin_core_v) reads -0.34 V at ss_hot and -0.15 V at ff_wcs, against 0.07 V at ss_cold. This stays on the pending list with the multiplier/divider's headroom. The trim and startup rows, the only oscillator benches run there, hold at those crossings.

An earlier record, made before the bank plates went from 71.06 um to 70.9 um and on a machine loaded by a CI run, had the trim bench time out at ff_cold and integrator_k find no operating point in the high range at ff_cold. Neither recurs in this run.
