# THD at the bottom of the ranges at low Io2

With the drawn and interleaved integrator extracted, the bottom ends of the thd_ends bench read just above the -34 dB limit: -33.96 dB at ss_cold in the high range (50 kHz, 1.0 uA on the IO2 pin) and -33.92 and -33.93 dB at the fast-cold crossing (ff process, -20 C, 3.0 V, bcs passives). The output shares of the multiplier/divider (MCO and MDO) are now 1.52 and 1.58 um wide in place of 1.55 and 1.63 um, which brings those ends to -37.8 dB or better.

## Cause

Each side of the multiplier/divider sinks M (C + D) through its output shares, where C - D = k x and the sum of roots of C and D follows Iz. The wanted output is the difference of the squares. Any difference between the copy ratio of MCO against MC and of MDO against MD adds a term proportional to INP - INN that neither scales with Io2 nor divides by Iz. Referred to the wanted term it grows as Iz / Io2, so it matters only at low Io2, and because the ratio of MCO moves with VC (its drain is at the output, that of MC at VC), it also varies with Iz.

The muldiv_transfer bench prints the gain at zero difference per point. At IO2 = 1 uA it falls with Iz, and that fall is what the oscillator turns into distortion, because Iz moves over each cycle. The gain error at IO2 = 5 uA (`gain_error_pct`) only shifts K, which the trim takes up.

| design, muldiv_transfer at ss_cold | gain at IO2 = 1 uA, Iz = 3.5 / 5 / 6.1 uA | fall | gain_error_pct |
|---|---|---|---|
| before the split (muldiv of db70320) | 1.113 / 1.065 / 1.027 | 8.6% | 4.41 |
| split units, MCO 1.55, MDO 1.63 um (abef5e0) | 1.139 / 1.078 / 1.033 | 10.6% | 6.32 |

Splitting the twins into units left the part of the fall that comes from the share ratio almost unchanged and removed part of a rise with Iz from elsewhere in the cell that had partly cancelled it before. The fall grew from 8.6 to 10.6%, and the bottom of the high range at ss_cold went from -36.2 dB (schematic, before the split, in the note on THD at the range ends) to -34.20 dB on the schematic and -33.96 dB extracted. Figures are from `signoff sim signoff/araso.toml muldiv_transfer --samples 0 --schematic` (runs md_old_ss and md_base_ss) and from thd_ends at ss_cold, range 1 (runs te_sch_ss_r1b, schematic, and te_base_ss_r1, extracted, both on abef5e0).

## Attempts

Every block figure below is from muldiv_transfer (`signoff sim`, samples 0, schematic, scratch copies with the sizes named). Every thd_ends figure is the bottom end, from `signoff sim` of the thd_ends bench with the rows of thd_ends and thd_ends_fast_cold.

| attempt | corner | gain at IO2 = 1 uA, Iz = 3.5 / 5 / 6.1 uA | fall | gain at IO2 = 5 uA, Iz = 5 uA |
|---|---|---|---|---|
| abef5e0 (MCO 1.55, MDO 1.63 um) | ss_cold | 1.139 / 1.078 / 1.033 | 10.6% | 1.072 |
| | fast-cold | 1.207 / 1.148 / 1.102 | 10.5% | 1.124 |
| | ff_hot | 1.035 / 0.962 / 0.911 | 12.4% | 0.969 |
| 1: MCO and MDO units 5 um long (1.94/5 and 2.04/5) | ss_cold | 1.146 / 1.090 / 1.048 | 9.8% | 1.080 |
| 2: MCO 1.50 um | ss_cold | 0.973 / 0.849 / 0.757 | 22% | 1.011 |
| 2: MCO 1.57 um | ss_cold | 1.205 / 1.170 / 1.144 | 6.1% | 1.096 |
| | fast-cold | 1.275 / 1.241 / 1.215 | 6.0% | 1.149 |
| | ff_hot | 1.100 / 1.052 / 1.019 | 8.1% | 0.992 |
| | tt | 1.159 / 1.117 / 1.088 | 7.1% | 1.048 |
| 2: MCO 1.60 um | ss_cold | 1.305 / 1.307 / 1.310 | -0.5% | 1.132 |
| 3: MCO 1.52, MDO 1.58 um | ss_cold | 1.158 / 1.120 / 1.092 | 6.6% | 1.057 |
| | fast-cold | 1.226 / 1.190 / 1.161 | 6.5% | 1.109 |

1. Longer output shares, to cut the drain-voltage dependence of MCO, barely moved the fall (9.8% against 10.6%) and lowered the pole ratio from 21.3 to 19.6 at ss_cold. Not pursued.
2. A wider MCO adds a term that rises with Iz and cancels the fall: at 1.60 um the gain at IO2 = 1 uA is flat but 1.31, which acts as about 0.3 uA of extra Io2. With MCO at 1.57 um thd_ends gave -38.35 dB at ss_cold in the high range and -40.37 dB at the fast-cold crossing in the low range on the schematic (runs te_mco157_sch_ss_r1, te_mco157_sch_fc_r0), and -39.39 and -38.61 dB at ss_cold extracted (run te_fix_ss, low and high range). The wider share also raises the gain at the trim point (IO2 = 3 uA) by about 3%, and the trim bench at the fast-cold crossing fell to code 0 with 1.90% after trim, against code 1 and 1.38% before (runs trim_fix_fc and trim_head_fc, extracted integrator). That uses up the last code of the span, so this size was dropped.
3. Both shares narrower by 3%, MCO 1.52 and MDO 1.58 um, keep the ratio of attempt 2 (0.962) and bring the gain at IO2 = 3 uA back to within 0.5% of the design at abef5e0 at ss_cold and at the fast-cold crossing (taken from the IO2 = 1 and 5 uA points at Iz = 5 uA). The trim bench agrees: before trim the fast-cold crossing runs 38.4% fast against 39.2%, and the slow-hot crossing 29.9% slow against 29.7%. This is the fix.

## Fix

MCO is 1.52 um and MDO 1.58 um, each still two 4 um units in series, in xschem/muldiv.sch and in the size table of layout/integrator.tcl. Extracted integrator, thd_ends bottom and top ends in dB, with the IO2 pin current of the bottom end:

| corner | range | before (abef5e0) bottom | after bottom | after top | after bottom IO2 (uA) | run |
|---|---|---|---|---|---|---|
| ss_cold | 0 | not run | -38.37 | -42.38 | 0.975 | te_s97_ss |
| ss_cold | 1 | -33.96 | -37.77 | -40.91 | 0.969 | te_base_ss_r1, te_s97_ss |
| fast-cold | 0 | -33.92 (CI run of d9bbde9) | -39.15 | -45.28 | 0.730 | te_s97_fc |
| fast-cold | 1 | -33.93 (CI run of d9bbde9) | -39.17 | -39.98 | 0.733 | te_s97_fc |

The bottom ends land within 0.2% of their frequencies. The top of the high range at ss_cold is 1 dB worse than before (-41.97 dB), far from the limit.

Other rows on the fix, extracted integrator, `signoff sim` with samples 0 unless named:

| row | corner | before (abef5e0) | after | runs |
|---|---|---|---|---|
| thd_span (tuning3) | ss_cold, range 0 / 1 | not run | -38.99 / -38.44 dB | t3_s97_ss |
| linearity (tuning3) | ss_cold, range 0 / 1 | not run | 1.91 / 1.83% | t3_s97_ss |
| thd (150 kHz) | ss_cold | not run | -53.54 dB | thd_s97_ss |
| trim_fast_cold | fast-cold | code 1, 1.38% | code 1, 1.58% | trim_head_fc, trim_s97_fc |
| trim_slow_hot | slow-hot | code 29, 0.60% | code 29, 1.03% | trim_head_sh, trim_s97_sh |
| excess_phase (integrator_k) | tt / ss_cold / ff_hot | 0.41 / 1.42 / 0.45 deg | 0.41 / 1.40 / 0.44 deg | int_head, int_s97 |
| startup | all three corners, both ranges | not run | at most 13.0 cycles (ss_cold, range 1) | su_s97 |
| agc_stability | all three corners, both ranges | not run | at most 3.32% (ff_hot, range 1) | su_s97 |
| quadrature | all three corners, both ranges | not run | at most 0.61 deg (ff_hot, range 1) | su_s97 |
| amplitude_mismatch | tt, range 1, 8 samples | not run | at most 5.86% (sample 3) | su_mm_s97 |
| quadrature_mismatch | tt, range 1, 8 samples | 1.58 deg (sample 7, CI run of d9bbde9) | at most 1.24 deg (sample 6) | su_mm_s97 |
| thd (150 kHz) | tt / ff_hot | not run | -46.43 / -40.74 dB | thd_s97_tf |
| thd_ends | tt, range 0 / 1 | not run | -41.31 / -37.88 dB (bottom / top end) | te_s97_tf |
| thd_ends | ff_hot, range 0 | not run | -40.65 dB (bottom end) | te_s97_tf |
| thd_ends | ff_hot, range 1, bottom / top end | -36.20 / -35.47 dB | -40.98 / -35.28 dB | te_head_ff_r1, te_s97_tf |
| thd_ends_slow_hot (pending) | slow-hot, range 0 / 1 | -22.61 (CI run of d9bbde9) / -22.01 dB | -26.06 / -25.36 dB | te_base_ss_r1, te_s97_sh |

The worst thd_ends figure at the corners is now the top of the high range at ff_hot (250 kHz, 5.4 uA on the pin), 0.2 dB worse than before and 1.3 dB inside the limit. It lands 2.1% low, against 1.1% before. The slow-hot crossing stays far from its limit, with its E-loop cause unchanged, and gains about 3 dB.

The constant part of the remaining excess at low Io2 is an offset of the tuning line (a few percent of Io2 at IO2 = 1 uA), which the linear fit of the linearity rows takes up. It does move the landing of the trim codes at the ends of the span, because those run the internal Io2 far from 3 uA. At the fast-cold crossing code 1 now leaves 1.09% in the high range and 1.58% in the low range (0.90% and 1.38% before), and at the slow-hot crossing code 29 leaves 1.03% in the low range (0.11% before). Both stay within the 2% of the trim rows. The excess_phase figures come from `signoff run signoff/integrator.toml`, which ends SIGNOFF PASS on the fix.

The muldiv_transfer bench on the fix (schematic, runs md_s97_final_tt, md_s97_final_ss and md_s97_final_ff) reads a transfer error of 8.3%, 7.0% and 9.3% at tt, ss_cold and ff_hot (7.0, 7.9 and 7.6% before), gain_error_pct 0.57, 4.95 and 4.62% (1.85, 6.32 and 3.45%), and a pole ratio of 20.1, 21.4 and 18.4 (20.1, 21.3 and 18.4). The least margins move by under 0.03 V. At ff_hot the fall of the gain at IO2 = 1 uA over Iz is 8.0% (12.4% before).

## Shares of the diode unit

The width offset of the fix above cancels two terms that have different causes. The shares' copy ratio moves with the current, because MCO and MDO (1.52 and 1.58 by 4 um) are not built of the 0.32 by 8 um unit of MC and MD, and that gives the fall. The E loop adds a rise with Iz, because the shunt MT works in triode, so ME's drain swings with the input and ME's short channel passes the swing to VC. With the shares built of the diodes' unit and MT kept saturated by a level shift (scratch only), the gain at IO2 = 1 uA is flat within 0.3 to 2.3% over Iz at every corner and crossing. The shares of units alone, on today's E loop, rise by 4.6% at ss_cold, the bottom of the high range reads -35.90 dB against -37.78 dB on the schematic (runs te_u10_sch_ss_r1 and te_head_sch_ss_r1), and THD at 150 kHz at tt -42.41 against -56.26 dB, so they are not yet the design. The figures, the budget of the remaining mismatch and the cost in excess phase are in the note on the output shares of the diode unit.

## Runs

Every run is `signoff sim` with `--samples 0` (or `--samples 8` where named), the integrator extracted unless the run says schematic. The design runs are on a2616cc and its parent abef5e0, the attempts on scratch copies of abef5e0 with the sizes named. The rows of thd_ends and thd_ends_fast_cold were run from a copy of their bench and rows, with ss_cold, the fast-cold crossing (`--corner ff_hot --at temp=-20 --at vdd=3.0`) and tt with ff_hot as separate row lists. The slow-hot crossing is ss process at 85 C and 3.0 V with wcs passives (`--corner ss_cold --at temp=85`).

| run | bench | corner | design |
|---|---|---|---|
| md_old_ss | muldiv_transfer, schematic | ss_cold | muldiv of db70320 |
| md_base_ss, md_base_fc, md_base_ff | muldiv_transfer, schematic | ss_cold, fast-cold, ff_hot | abef5e0 |
| md_l5both, md_mco150, md_mco157, md_mco160, md_s97 | muldiv_transfer, schematic | the corners of the attempts table | the sizes named there |
| te_sch_ss_r1b | thd_ends, range 1, schematic | ss_cold | abef5e0 |
| te_base_ss_r1 | thd_ends, range 1 | ss_cold, slow-hot | abef5e0 |
| te_mco157_sch_ss_r1, te_mco157_sch_fc_r0 | thd_ends, schematic | ss_cold range 1, fast-cold range 0 | MCO 1.57 um |
| te_fix_ss | thd_ends | ss_cold | MCO 1.57 um |
| trim_head_fc, trim_head_sh | trim | fast-cold, slow-hot | abef5e0 |
| te_head_ff_r1 | thd_ends, range 1 | ff_hot | abef5e0 |
| trim_fix_fc | trim | fast-cold | MCO 1.57 um |
| int_head, int_s97 | `signoff run signoff/integrator.toml` | all three | abef5e0, a2616cc |
| te_s97_ss, te_s97_fc, te_s97_tf, te_s97_sh | thd_ends | ss_cold, fast-cold, tt and ff_hot, slow-hot | a2616cc |
| trim_s97_fc, trim_s97_sh | trim | fast-cold, slow-hot | a2616cc |
| t3_s97_ss | tuning3 | ss_cold | a2616cc |
| thd_s97_ss, thd_s97_tf | thd | ss_cold, tt and ff_hot | a2616cc |
| su_s97, su_mm_s97 | startup | all three; tt range 1 with 8 samples | a2616cc |
| md_s97_final_tt, md_s97_final_ss, md_s97_final_ff | muldiv_transfer, schematic | tt, ss_cold, ff_hot | a2616cc |
