# THD at the range ends

THD depends on the internal Io2, and a trimmed part runs the ends of its ranges anywhere from about 0.7 uA of internal Io2 (fast, cold, near the lowest codes) to about 7 uA (slow, hot, near the highest). The thd_ends bench (tb/thd_ends.sp) measures THD at the frequencies a part really runs at the ends: 50 and 250 kHz in the high range, 10 and 50 kHz in the low range. It stays at the nominal code (13, 12 before the note on code 0), where the internal Io2 equals the pin current, and sets the IO2 pin.

Each run covers one range. A short run at IO2 = 3 uA reads the frequency over cycles 12 to 20, and IO2 for each end is scaled from it. Each end then runs 45 nominal cycles from its own EN edge with a step of 1/(150 x 1.05 f). An end whose frequency over cycles 24 to 32 is more than 3% off its target runs once more with IO2 scaled by its own ratio. The short run takes its step from 1.4 times its nominal frequency because K spreads by about +40% and -30% over the corners and crossings. A run takes about 24,000 time steps, and about 31,600 when one end runs twice.

tools/post_thd_ends.tcl measures both end records as the thd bench does (oscillation::stretch, worse output over the settled window) and prints each end's THD, frequency, landing error and IO2 pin current. `thd_db` is the worse end.

## Figures

`signoff sim signoff/araso.toml thd_ends --samples 0 --schematic --corner C --at range=0,1` with the corner's temperature and supply (or the crossing's) given by `--at`, every block a schematic. THD in dB, frequency in kHz, landing in percent:

| corner | range | bottom THD | bottom f (landing) | top THD | top f (landing) | thd_db |
|---|---|---|---|---|---|---|
| tt | 0 | -38.11 | 10.00 (-0.03) | -41.55 | 49.05 (-1.9) | -38.11 |
| tt | 1 | -38.67 | 49.99 (-0.01) | -38.88 | 245.4 (-1.8) | -38.67 |
| ss_cold | 0 | -36.12 | 9.96 (-0.4) | -40.54 | 48.80 (-2.4) | -36.12 |
| ss_cold | 1 | -36.22 | 49.80 (-0.4) | -39.79 | 244.3 (-2.3) | -36.22 |
| ff_hot | 0 | -37.29 | 9.97 (-0.3) | -41.66 | 49.34 (-1.3) | -37.29 |
| ff_hot | 1 | -38.07 | 49.86 (-0.3) | -37.36 | 246.7 (-1.3) | -37.36 |
| fast-cold | 0 | -35.94 | 9.99 (-0.1) | -43.57 | 49.59 (-0.8) | -35.94 |
| fast-cold | 1 | -36.56 | 49.96 (-0.1) | -40.77 | 248.0 (-0.8) | -36.56 |
| slow-hot | 0 | -24.05 | 10.45 (+4.5) | -40.62 | 49.26 (-1.5) | -24.05 |
| slow-hot | 1 | -23.04 | 52.58 (+5.2) | -37.57 | 246.3 (-1.5) | -23.04 |

Every row comes from commit 032a752, the deck as committed. An earlier revision (9a5c76b, short run over cycles 18 to 26, no second end run) gave the same figures to 0.01 dB at tt, ss_cold, ff_hot and fast-cold. The bottom of the fast-cold corner runs at 0.77 uA on the pin, the top of slow-hot at 7.2 uA. A run of one range took 180 to 380 CPU seconds (183 at tt, 356 and 380 at ss_cold, 266 and 287 at ff_hot, 218 and 226 at fast-cold, 235 and 247 at slow-hot, on a shared machine).

## Slow-hot bottom ends

At slow process, 85 C and 3.0 V with wcs passives the bottom of both ranges misses the -34 dB row by about 10 dB, so thd_ends_slow_hot is unmet. The frequency there is far from linear in Io2. The short run scaled the bottom to 1.45 uA, which gave +8.4% (10.84 kHz, -27.9 dB) in the low range and +9.2% in the high range. The second end run at 1.34 and 1.31 uA still landed 4.5% and 5.2% high, and THD fell to -24.0 and -23.0 dB. At the true bottom frequency the internal Io2 is lower still, so THD would be lower than these figures. The multiplier/divider's headroom at the slow and hot crossing (the crossings note lists margin_core_v at -0.34 V there) is the likely cause. No circuit was changed.

Two faults of the bench itself were found on the way. A 32-cycle short run at 85 C had no 26th cycle (ngspice stopped with "io2top equals what?" at tt, 85 C, range 0), and the landing check over cycles 30 to 38 found no 38th cycle at the top of the high range at slow-hot. Both windows now sit earlier.
