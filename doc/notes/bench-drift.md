# Drift bench

The drift bench (tb/drift.sp) shows how far one trim code moves with temperature, which the trim row hides because it chooses its code at each corner. It runs the oscillator at the nominal code (13, 12 before the note on code 0), IO2 = 3 uA, high range, three times in one deck: at the corner's temperature, then at -20 C and at 85 C, set by `option temp` in the control section. Each run starts at its EN edge with no initial conditions and lasts 25 nominal cycles. Every run takes its step from 1.25 times 150 kHz because the cold run is about 20% faster, so the deck takes about 15,500 time steps.

tools/post_drift.tcl takes each frequency from the sine's last 10 periods and fails a record with fewer than 150 samples a cycle. `drift_cold_pct` and `drift_hot_pct` are the signed changes from the corner's run, positive when the part runs faster. The rows run at tt only, where the corner's run is at 27 C.

## Figures

`signoff sim signoff/araso.toml drift --corner tt --samples 0 --schematic` on commit a3b77a6 (every block a schematic, 157 CPU seconds):

| run | frequency (kHz) | change |
|---|---|---|
| 27 C | 150.27 | |
| -20 C | 181.03 | +20.47% |
| 85 C | 120.46 | -19.84% |

The same deck with `--at temp=-20` (commit 1084584, which still saved every pin current, 250 CPU seconds) gave 181.03 kHz in its first run, which sets the temperature with `.temp`, equal to the -20 C run above, so the change in the control section takes effect. Its 85 C run gave 120.46 kHz, so a run does not depend on the temperature of the one before.
