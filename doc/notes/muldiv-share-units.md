# muldiv: output shares of the diode unit

This was a step of a rework of the multiplier/divider that was set aside after it was drawn (doc/notes/muldiv-rework-attempts.md). The design keeps the E loop of a2616cc and its output shares, split into two stacks a half on common centroids (doc/notes/layout-stack-centroids.md).

We built the output shares MCO and MDO of the same 0.32 by 8 um unit as the diodes MC and MD they copy, ten stacks of two units each, so that each share is exactly five times its diode with no width offset, and narrowed MF to 0.55 um (0.59 before) so that the gain at the trim point stays where it was. The schematic of this attempt is that of commit 7b41e64, which was reverted after it, so the design is still that of a2616cc. The fall of the divider's gain with Iz at low Io2 came from the shares' own geometry, and part of it was hidden by a rise that comes from the E loop. The shares alone do not improve THD: on today's E loop every range end and 150 kHz read worse, so the attempt waits for the E loop's level shift and for a cure of its load on IZ.

## Cause

We split the output of each half into its parts with a scratch copy of the muldiv_transfer harness (same pin sources and loads, ammeters in every drain), at ss_cold on the schematic. It reproduces the bench's gain at zero to four digits. With the design at a2616cc (MCO 1.52/4 um and MDO 1.58/4 um, two in series):

- The copy ratios are not those of the geometry and move with the current. MCO copies C at 4.95 at C = 0.68 uA and 4.91 at 1.37 uA, MDO copies D at 5.06 at D = 0.11 uA and 4.99 at 0.83 uA. Their difference (static and incremental) adds a term proportional to Iz / Io2 that took 0.16 to 0.28 off the gain at IO2 = 1 uA between Iz = 3.5 and 6.1 uA.
- The drains of the shares matter little. With each share's drain held at its diode's drain (MCO at VC, MDO at ND), the fall at IO2 = 1 uA is 4.9% against 5.7%.
- The E loop's shunt MT works in triode, so ME's drain (NE) swings 0.14 V per uA of INP - INN, and ME (2.5 um long) turns that swing into a change of VGS. This raises the core's output with Iz (the core alone rises by 4% from Iz = 3.5 to 6.1 uA) and adds a constant excess at low Io2. With MT kept saturated by a level-shifted gate (scratch only: an ideal 0.7 V shift below NE and a 2/2 um MT pair) NE swings 0.03 V per uA and the rise goes away. With ME's drain held at X + 1.2 V the same happens.
- An E current held exactly at its copy of Iz (ideal source in place of MPE) leaves the gain within 1% of the design. Ideal injection copies make the fall 7.3% instead of 5.7%. Tying the bulks of MD, ME and MDO to their sources upsets the loop's balance (fall 34%), so the body effect is not a cause that can be removed.

So the width offset between MCO and MDO cancelled the E loop's rise against the shares' own fall. Each of the two moves differently with process and temperature, and at the slow-hot crossing the E loop fails outright.

| scratch run, ss_cold, schematic | gain at IO2 = 1 uA, Iz = 3.5 / 5 / 6.1 uA | fall | gain at IO2 = 5 uA, Iz = 3.5 / 5 / 6.1 uA |
|---|---|---|---|
| a2616cc | 1.158 / 1.120 / 1.092 | 5.7% | 1.035 / 1.058 / 1.052 |
| a2616cc, share drains held at VC and ND | 1.158 / 1.125 / 1.101 | 4.9% | 1.038 / 1.063 / 1.058 |
| a2616cc, E current ideal | 1.172 / 1.130 / 1.099 | 6.2% | 1.045 / 1.069 / 1.062 |
| a2616cc, injections ideal | 1.164 / 1.114 / 1.079 | 7.3% | 1.045 / 1.058 / 1.046 |
| a2616cc, ME drain held | 1.098 / 1.015 / 0.951 | 13.4% | 1.034 / 1.048 / 1.037 |
| a2616cc, MT level-shifted | 1.123 / 1.051 / 0.995 | 11.4% | 1.036 / 1.054 / 1.045 |
| shares of units, MF 0.59 um | 1.321 / 1.351 / 1.375 | -4.1% | 1.073 / 1.105 / 1.107 |
| shares of units, MF 0.59 um, ME drain held | 1.260 / 1.244 / 1.233 | 2.1% | 1.072 / 1.095 / 1.092 |
| shares of units, MF 0.55 um | 1.235 / 1.266 / 1.292 | -4.6% | 1.009 / 1.031 / 1.031 |
| shares of units, MF 0.55 um, MT level-shifted | 1.197 / 1.193 / 1.189 | 0.7% | 1.009 / 1.027 / 1.023 |

## The attempt

| device | before | now |
|---|---|---|
| MDOA, MDOB | two 1.58/4 um in series | ten stacks of two 0.32/8 um units (MDOA to MDOA_20, DOA1 to DOA10 between) |
| MCOA, MCOB | two 1.52/4 um in series | ten stacks of two 0.32/8 um units (MCOA to MCOA_20, COA1 to COA10 between) |
| MF | 0.59/8 um | 0.55/8 um |

The units are separate instances, as MC and MD are, so each one draws its own width and threshold in the mismatch runs. A device with ng = 10 gives the same nominal figures but applies the kit's width mismatch once to the whole width. The integrator layout was not redrawn for it, so every oscillator figure below is on the schematic.

Five units per diode unit (M = 5, 2% above the 4.9 that the old shares gave in the kit model) was kept. Four (eight stacks) with MF widened to 0.68 or 0.72 um starves D at the peaks (0.05 to 0.07 uA at IO2 = 5 uA, Iz = 3.5 uA) and makes the gain at IO2 = 5 uA rise by 6 to 8% over Iz. Three fails at IO2 = 1 uA.

## Block figures

muldiv_transfer at ss_cold on the schematic (runs md_head_ss on a2616cc and md_u10u_ss on the attempt):

| figure | a2616cc | shares of units |
|---|---|---|
| gain at IO2 = 1 uA, Iz = 3.5 / 5 / 6.1 uA | 1.158 / 1.120 / 1.092 | 1.235 / 1.266 / 1.292 |
| gain at IO2 = 5 uA, Iz = 3.5 / 5 / 6.1 uA | 1.035 / 1.057 / 1.052 | 1.009 / 1.031 / 1.031 |
| gain_error_pct | 4.95 | 2.55 |
| transfer_error_pct | 6.96 | 9.17 |
| transfer_error_signal_pct | 9.72 | 25.4 |
| pole_ratio_hi | 21.4 | 13.2 |
| margin_core_v | 0.088 | 0.109 |

The other corners come from the scratch harness (schematic). The gain at the trim point is that at IO2 = 3 uA, Iz = 5 uA.

| corner | a2616cc at IO2 = 1 uA | fall | shares of units at IO2 = 1 uA | fall | trim point, a2616cc / units |
|---|---|---|---|---|---|
| tt | 1.114 / 1.069 / 1.038 | 6.8% | 1.205 / 1.235 / 1.261 | -4.7% | 1.031 / 1.042 |
| fast-cold | 1.226 / 1.190 / 1.161 | 5.3% | 1.289 / 1.321 / 1.345 | -4.3% | 1.143 / 1.127 |
| ff_hot | 1.057 / 1.007 / 0.972 | 8.0% | 1.172 / 1.202 / 1.230 | -4.9% | 0.971 / 1.003 |
| slow-hot | 0.980 / 0.926 / 0.906 | 7.6% | 1.105 / 1.135 / 1.545 | -40% | 0.913 / 0.953 |

At the crossings the trim point moves the way the trim span can follow: 1.4% lower at the fast-cold crossing and 4.4% higher at the slow-hot crossing. With the level-shifted MT of the scratch runs the fall at IO2 = 1 uA is 0.9% (tt), 0.3% (fast-cold), 0.8% (ff_hot) and 2.3% (slow-hot), against 11 to 17% for a2616cc.

The constant excess at low Io2 has grown: the gain at IO2 = 1 uA is 23% above that at 5 uA at ss_cold (12% before), because the width offset no longer cancels part of it. It acts as about 0.3 uA of extra Io2. The straight-line fit of the linearity rows takes it up, but the thd_ends bench sets its IO2 from a line through zero and now lands the range bottoms 4 to 7% above their frequencies. With the level-shifted MT it is 16%.

## Excess phase

MCO's gate area on VC is four times that of the old share (51 against 12.6 um2). In the scratch AC run of the bench's pole point the shares of units cost 2.2 degrees at 250 kHz at ss_cold and 2.6 at ff_hot; MDO on IZ costs nothing. integrator_k on the schematic, excess at the top of either range in degrees:

| design | ss_cold | tt | ff_hot | runs |
|---|---|---|---|---|
| a2616cc | 2.20 | 1.18 | 0.30 | ik_head_ss_cold, ik_head_tt, ik_head_ff_hot |
| shares of units | 0.40 | 1.08 (lag) | 2.07 (lag) | ik_u10_ss, ik_u10_tt, ik_u10_ff_hot |
| shares of units, RZ 13 um (scratch) | 0.85 | 0.40 (lag) | 1.54 (lag) | ik_rz13 |

The extracted cell has read about 0.75 degrees more lag than its schematic at every corner, so the shares of units would read about 2.8 degrees at ff_hot extracted, inside 3 degrees but with little margin. A 13 um zero resistor in the integrator (3.6 kohm) re-centres the spread. It was tried only in a scratch copy.

## Matching

muldiv_transfer at tt with 8 samples, schematic:

| design | offset_in_io2_1_pct sigma | offset at IO2 = 1 uA, rms | offset_in_io2_5_pct sigma | gain_error_pct sigma (max) | runs |
|---|---|---|---|---|---|
| a2616cc | 8.24 | 73 nA | 5.37 | 1.17 (3.8) | md_head_tt_mm |
| shares of units | 10.2 | 104 nA | 3.40 | 2.17 (6.6) | md_u10u_tt_mm |

The printed sigma is that of the absolute values. Neither is near the 5% of the budget. A scratch budget (tt, schematic, mismatch switched on one group at a time, 12 seeds, rms output offset at IO2 = 1 uA and at 5 uA, Iz = 5 uA, shares of units) shows where it comes from:

| group | IO2 = 1 uA | IO2 = 5 uA |
|---|---|---|
| ME | 51 nA | 31 nA |
| MCO | 34 nA | 36 nA |
| injection copies MJ | 31 nA | 94 nA |
| MDO | 27 nA | 13 nA |
| input diodes | 12 nA | 48 nA |
| D mirror MPD, MPC | 10 nA | 47 nA |
| return MPS | 10 nA | 12 nA |
| MF, MZC, MPZ, MPE | 7 nA | 8 nA |
| MC | 3 nA | 30 nA |
| MD | 2 nA | 12 nA |
| all | 85 nA (17%) | 200 nA |

5% at IO2 = 1 uA is 25 nA at the output, 0.3% of each side's 8 uA. ME, MCO, MJ and MDO would each need about ten times their area. ME and MCO sit on VC, so that area costs phase directly: the shares of units already take 2.2 degrees. Halving ME's offset alone (four times its 5.6 um2) would bring the total to about 73 nA. No sizing within the phase budget reaches 5%.

## Oscillator

thd_ends and thd on the schematic (integrator, muldiv and the other blocks), dB:

| bench | corner | range | a2616cc bottom / top | bottom landed | shares of units bottom / top | bottom landed | runs |
|---|---|---|---|---|---|---|---|
| thd_ends | ss_cold | 1 | -37.78 / -43.48 | +0.1% | -35.90 / -39.30 | +3.9% | te_head_sch_ss_r1, te_u10_sch_ss_r1 |
| thd_ends | slow-hot | 1 | -24.98 / -39.26 | +4.5% | -11.95 / -34.73 | +42% | te_head_sch_ss_r1, te_u10_sch_ss_r1 |
| thd_ends | fast-cold | 0 | -39.15 / -45.75 | +0.2% | -35.62 / -41.68 | +6.6% | te_head_sch_fc, te_u10_sch_fc |
| thd_ends | fast-cold | 1 | -39.32 / -43.68 | +0.3% | -34.16 / -39.19 | +6.6% | te_head_sch_fc, te_u10_sch_fc |
| thd (150 kHz) | tt | 1 | -56.26 | | -42.41 | | thd_head_sch_tt, thd_u10_sch_tt |

On today's E loop the shares of units leave every end worse, and THD at 150 kHz loses 14 dB although the gain at IO2 = 3 uA is flatter over Iz (0.2% against 3.8% at tt). Two dynamic costs were found. MDO's larger gate on IZ slows Iz, which the oscillator moves over each cycle: 0.3 pF added on IZ of a2616cc (scratch copy) takes thd at tt from -56.26 to -47.06 dB. The 13 um zero resistor leaves thd at -42.79 dB, and cascodes MK of a quarter of the area (5/1 um) -42.48 dB, so the excess phase of integrator_k and the cascodes' gate area are not the main part. The rest has not been traced.

The slow-hot crossing, already pending for its E loop, falls further, because the gain at IO2 = 1 uA, Iz = 6.1 uA jumps once ME leaves saturation. The attempt is therefore not the design. It needs the E loop's level shift, which removes the rise that the shares no longer hide, and a way to keep MDO's gate area off IZ (or IZ driven harder) before the bottom ends and 150 kHz come back. The E loop must not land on a2616cc's shares either: there the level-shifted MT alone makes the fall 11 to 17%, about twice that of abef5e0, whose bottom ends read -34 dB.

## Runs

Every run is `signoff sim` with `--samples 0` unless named, on the schematic, on the attempt or on a2616cc where the run's name has "head". The scratch runs are hand-run ngspice decks with the harness of muldiv_transfer and the kit's corner libraries; they are not project benches.

| run | bench | corner | design |
|---|---|---|---|
| md_head_ss, md_u10u_ss | muldiv_transfer | ss_cold | a2616cc, shares of units |
| md_head_tt_mm, md_u10u_tt_mm | muldiv_transfer, 8 samples | tt | a2616cc, shares of units |
| ik_head_ss_cold, ik_head_tt, ik_head_ff_hot | integrator_k | all three | a2616cc |
| ik_u10_ss, ik_u10_tt, ik_u10_ff_hot | integrator_k | all three | shares of units (ng = 10 form, same nominal) |
| ik_rz13 | integrator_k | all three | shares of units, RZ 13 um |
| te_head_sch_ss_r1, te_u10_sch_ss_r1 | thd_ends, range 1 | ss_cold and slow-hot | a2616cc, shares of units |
| te_head_sch_fc, te_u10_sch_fc | thd_ends | fast-cold | a2616cc, shares of units |
| thd_head_sch_tt, thd_u10_sch_tt | thd | tt | a2616cc, shares of units |
| thd_head_iz300f, thd_u10_rz13_sch_tt, thd_u10_k51_sch_tt | thd | tt | a2616cc with 0.3 pF more on IZ; shares of units with RZ 13 um; shares of units with MK 5/1 um (scratch) |
