# THD at the bottom of both ranges at the slow and hot crossing

The thd_ends bench misses its -34 dB at slow process, 85 C and 3.0 V with wcs passives: -24.0 dB at the bottom of the low range and -23.0 dB at the bottom of the high range (schematic, thd_ends as first committed), where every other corner and the fast-cold crossing read -35.9 dB or better. The second harmonic dominates (-25 dB on both outputs at 10.45 kHz, internal Io2 1.39 uA), and the frequency there is far from linear in Io2, so the bench's scaled IO2 lands 4 to 5% high.

## Cause

The multiplier/divider's E loop runs out of headroom at that crossing. MT, the shunt that closes the loop, is 0.3/4 um, and at 85 C and slow process it needs so much gate voltage that its gate, the drain of ME and of the current source MPE, rises until MPE leaves saturation. E then no longer follows Iz, and the transfer error of the muldiv_transfer bench rises from 7.8% at ss_cold to 22.6% at the slow-hot crossing (least margin without MT -0.34 V at MPEB, with MT -1.06 V at MTB). The gain of the divider then varies over the cycle as Iz does, which the integrators turn into distortion at low Io2.

## Attempts

Each attempt widened MTA and MTB at 4 um length, in a copy of the design, schematic of every block, `signoff sim`:

| MT W (um) | transfer error, slow-hot | ss_cold | tt | least margin without MT, slow-hot / ss_cold / tt (V) |
|---|---|---|---|---|
| 0.3 (design) | 22.6% | 7.8% | 8.4% | -0.34 / 0.07 / -0.04 |
| 0.45 | 12.0% | 7.8% | 8.2% | -0.14 / 0.06 / -0.07 |
| 0.6 | 11.2% | 7.9% | 7.8% | -0.16 / 0.03 / -0.09 |
| 0.9 | 9.4% | 7.8% | 7.0% | -0.19 / -0.01 / -0.12 |
| 1.5 | 6.5% | 7.5% | 5.3% | -0.23 / -0.06 / -0.16 |

With MT at 0.9 um the slow-hot bottoms reach -34.2 dB (low range, 10.04 kHz) and -34.4 dB (high range, 50.2 kHz), and the frequency lands within 0.4%. The same change costs the ss_cold end of the low Io2 span: thd_ends at ss_cold, low range, falls from -36.1 to -33.1 dB, and tuning3 at ss_cold in the high range reads -33.1 dB at IO2 = 1 uA (thd_span). The startup at ff_hot in the high range improved (9.4 cycles and 4.8% overshoot) and the 150 kHz THD held (-53.9, -51.4 and -44.9 dB at tt, ss_cold and ff_hot).

A wider MT therefore trades the slow-hot distortion against the slow-cold one, and no width meets both. The design keeps MT at 0.3 um, and thd_ends_slow_hot stays on the pending list with -23.0 dB. The mend is in the E loop itself: the loop needs a shunt whose gate drive does not collapse with temperature, for example MPE with more headroom or a level shift between ME's drain and MT's gate. That rework belongs with the multiplier/divider's headroom item and was not made here.

## Outcome

The E loop was reworked as proposed: MT (2/0.5 um) took its gate from a follower on the drain of ME, biased at 0.2 Iz from NZ, with 150 fF on that drain as the loop's dominant pole (doc/notes/muldiv-e-loop-follower.md). Every device of the loop kept at least 0.15 V at the three corners and both crossings, and the slow-hot bottoms read -34.37 dB (high range) and -34.31 dB (low range) on the schematic (thd_ends, runs te_sh1 and te_sh0). The same change let the whole fall of the divider's gain with Iz at low Io2 show, so the bottoms at ss_cold and at the fast-cold crossing dropped to about -32 dB. With output shares of the diodes' unit beside it the schematic met every range end (slow-hot bottom -42.8 dB), but the drawn cell missed the top of the high range at ff_hot (-32.6 dB), so the rework was set aside (doc/notes/muldiv-rework-attempts.md). The follower alone, drawn, with the ratio of the old output shares set for it, meets the slow-hot bottoms at -41.86 dB (low range) and -42.07 dB (high range), integrators extracted, in the CI run of 3744083 (doc/notes/thd-ends-hot-low-supply.md).
