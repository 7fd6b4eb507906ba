# muldiv: follower between the E loop and its shunt

The follower is part of the design. It was first a step of a rework that was set aside once drawn (doc/notes/muldiv-rework-attempts.md), and it came back alone, drawn beside ME, with the output shares of a2616cc in two stacks a half and their ratio set again (doc/notes/thd-ends-hot-low-supply.md). The figures below are those of the first step, on the schematic, with the old ratio of the shares.

In each half of the multiplier/divider the shunt MT now takes its gate from a source follower on NE, the drain of ME. NE therefore holds only ME and MPE, and sits one VGS of the follower above the gate of MT, about two thresholds above VSS. Both gate-source drops follow the threshold of ME over process and temperature, so NE tracks VC - VT(ME) and every device of the loop stays saturated at the three corners and at both crossings. The follower's bias is a copy of Iz taken from NZ, so it is off whenever the integrator is shut down. A cap_cmim on NE is the dominant pole of the loop.

| device | drain, gate, source | size | role |
|---|---|---|---|
| MTA, MTB | XA, GA, VSS (B: XB, GB) | 2/0.5 um | shunt of the E loop, weak inversion |
| MLA, MLB | VDD, NEA, GA (B: NEB, GB) | 1/2 um | level-shift follower |
| MLIA, MLIB | GA, LD, VSS (B: GB) | 2/2 um | follower bias sink, 0.2 Iz |
| MLD | LD, LD, VSS | 2/2 um | bias diode, shared by both halves |
| MPL | LD, NZ, VDD | 2/10 um, 2 fingers | two fingers of MPZ, 0.2 Iz |
| CEA, CEB | NEA or NEB to VSS | cap_cmim 10 by 10 um, 150 fF | dominant pole of the E loop |

The old shunt (two 0.3/2 um units in series, gate on NE) and its middle nodes TA1 and TB1 are gone. The follower and its bias add 0.6 Iz to the supply of each multiplier/divider, 3.4 uA at Iz = 5 uA (supply_ua 32.9 against 29.5 uA at tt).

## Cause

NE used to be both the drain of ME and the gate of MT. The gate drive MT needs for the sum D + E + DO rises at slow process and 85 C until MPE leaves saturation (doc/notes/thd-ends-slow-hot.md), and a wider MT took ME out of saturation at ss_cold instead. The first follower between NE and MT rang, because nothing set a dominant pole (doc/notes/muldiv-e-loop-level-shift.md).

## Loop stability

The loop runs from the gate of MT through X and ME to NE and back through the follower. It has three poles:

- NE, the only high-impedance node (ME's drain against MPE), so it is the natural dominant pole.
- X, held low by the sources of ME, MD and MDO, near 60 MHz at Iz = 5 uA.
- The gate of MT, driven by the follower's output resistance, near 300 MHz at 0.2 Iz.

The loop gain was taken with Middlebrook's double injection (one voltage and one current source) at the gate of MT, in a scratch copy of the muldiv_transfer harness at INP = INN, at IO2 = 1 and 6.6 uA with Iz = 3.5 and 6.1 uA, and at IO2 = 3 uA with Iz = 5 uA. The DC loop gain is 55 to 63 dB. Without a capacitor on NE the loop crosses unity at 98 to 174 MHz with a negative phase margin (-43 to -54 degrees at tt), which matches the ringing of the first attempt. With the capacitor each point has one dominant pole:

| CE on NE | MT | unity gain (MHz) | phase margin (deg) | loop gain at 250 kHz (dB) | corners |
|---|---|---|---|---|---|
| none | 2 x 4/1 um | 98 to 174 | -43 to -54 | 57 to 62 | tt |
| 100 fF (ideal) | 2 x 4/1 um | 10 to 26 | 53 to 65 | 33 to 45 | tt, slow-hot, ff_hot |
| 200 fF (ideal) | 2 x 4/1 um | 5.5 to 13 | 67 to 78 | 28 to 39 | tt, slow-hot, ff_hot |
| 150 fF (ideal) | 2 x 2/1 um | 6.4 to 14.5 | 70 to 77 | 29 to 40 | tt, slow-hot |
| 150 fF (cap_cmim) | 2 x 1/0.5 um | 6.1 to 16.3 | 73 to 80 | 29 to 41 | tt, ss_cold, slow-hot |
| 150 fF (cap_cmim), as built | 2/0.5 um, follower 1/2 um | 6.1 to 20.5 | 69 to 80 | 29 to 43 | all five |

Every row before the last had a 1/1 um follower. A narrower and shorter MT adds less capacitance at X, which pushes the second pole up (5 degrees from 4/1 to 2/1 um). Doubling the follower's bias to 0.4 Iz gave only 2 to 3 degrees, so it stays at 0.2 Iz. The old loop, measured the same way, crossed unity at 20 to 58 MHz with 45 to 75 degrees of margin and 34 to 43 dB of loop gain at 250 kHz.

A 2 uA step of INP - INN at IO2 = 3 uA, Iz = 5 uA settles NE and X without overshoot (at most 0.01%) and the output diode with at most 0.5%, in 106 to 127 ns at all five conditions, which is the settling of the 2 pF input sources. The transient of muldiv_transfer at the slow-hot crossing shows NE flat at rest and a clean sine of 87 mV peak to peak under the 250 kHz signal. The bench now prints the peak-to-peak of NEA and NEB at rest (eloop_rest_swing_mv), which reads 0 at all five conditions.

## Attempts

Sizes were tried in a scratch copy of the muldiv_transfer harness (grid corners IO2 = 1 and 6.6 uA, Iz = 3.5 and 6.1 uA, INP - INN within 2.5 uA):

1. Follower 1/1 um biased by a 0.3/8 um NMOS with its gate on IZ (0.5 Iz). The sink left saturation (-0.30 V at tt, -0.45 V at slow-hot), because any device on IZ has the large overdrive of MF and the gate of MT sits only 0.6 V above VSS. The bias now comes from NZ through MPL into a low-overdrive diode MLD.
2. MT 2 x 4/1 um, bias 0.2 Iz from MLD, no capacitor. Margins at least 0.14 V in the loop, but the loop was unstable (see the table above).
3. Capacitor and MT as in the table. 150 fF of cap_cmim with MT at 2/0.5 um gives at least 73 degrees.
4. Follower 1/1 um left ME with 0.17 V at ff_hot. At 1/2 um NE rises by 80 mV and ME has 0.25 V, with the phase margin unchanged. A 0.5/2 um follower gave 0.31 V but nothing else, so 1/2 um was kept.

## Results of muldiv_transfer

`signoff sim signoff/araso.toml muldiv_transfer --samples 0 --schematic`, before (commit eb04809, runs base_tt, b_ss, b_ff, b_sh, b_fc) and after (runs mt_tt, mt_ss, mt_ff, mt_sh, mt_fc). margin_eloop_v is the least VDS - VDSAT of ME, MPE, MT, the followers, their sinks, MLD and MPL over INP - INN within 2.5 uA, and margin_sat_v that of every device of the cell. Before, MT was in triode by design, and margin_core_v left it out.

| condition | margin_eloop_v (V) | margin_sat_v (V) | before, margin_core_v (V) | transfer_error_pct | gain_error_pct | pole_ratio_hi |
|---|---|---|---|---|---|---|
| tt | 0.165 (MTA) | 0.105 (MKAN) | -0.031 | 8.3 (8.3) | 0.06 (0.57) | 22.4 (20.1) |
| ss_cold | 0.165 (MTA) | 0.165 (MTA) | 0.088 | 6.5 (7.0) | 4.52 (4.95) | 23.7 (21.4) |
| ff_hot | 0.170 (MTA) | -0.043 (MKAN) | -0.142 | 11.2 (9.3) | 5.43 (4.62) | 20.7 (18.4) |
| slow-hot | 0.182 (MTA) | 0.023 (MKAN) | -0.322 | 14.1 (21.5) | 10.25 (9.52) | 21.0 (18.0) |
| fast-cold | 0.154 (MTA) | 0.148 (MKBN) | 0.017 | 4.0 (4.3) | 9.40 (9.94) | 23.5 (21.8) |

Figures in parentheses are before the change. Over the wide sweep (4 uA) the E loop keeps 0.08 to 0.09 V (margin_eloop_wide_v). The least margin of the cell is now the input cascode MKAN (MKBN in half B), at IO2 = 1 uA and Iz = 6.1 uA, where the gate on IZ is high and VC is low. It is -0.042 V at ff_hot and 0.024 V at slow-hot in the old design too, and it is not part of the E loop.

## Gain at zero difference at IO2 = 1 uA

| condition | before, Iz = 3.5 / 5 / 6.1 uA | fall | after | fall | gain at IO2 = 3 uA, Iz = 5 uA |
|---|---|---|---|---|---|
| tt | 1.114 / 1.069 / 1.038 | 6.8% | 1.069 / 0.987 / 0.925 | 13.5% | -1.8% |
| ss_cold | 1.158 / 1.120 / 1.092 | 5.7% | 1.117 / 1.041 / 0.982 | 12.0% | -1.6% |
| ff_hot | 1.057 / 1.007 / 0.972 | 8.0% | 1.011 / 0.927 / 0.864 | 14.6% | -2.0% |
| slow-hot | 0.980 / 0.926 / 0.906 | 7.6% | 0.934 / 0.840 / 0.770 | 17.6% | -2.2% |
| fast-cold | 1.226 / 1.190 / 1.161 | 5.3% | 1.182 / 1.110 / 1.053 | 11.0% | -1.6% |

The gain at the trim point is taken from the IO2 = 1 and 5 uA points at Iz = 5 uA, as in the note on THD at the bottom of the ranges. At INP = INN the currents E and D and the voltage at X agree with the old design within 0.2% (tt and slow-hot, IO2 = 1 uA), so the operating point is unchanged and only the gain to the output moved. In the old loop NE swung by about 1 V over the signal (1.21 to 2.25 V at tt, IO2 = 1 uA, Iz = 3.5 uA), and the old gain was higher by an amount that grew with Iz (4% at Iz = 3.5 uA, 12% at 6.1 uA, tt). The likely path is the drain conductance of ME and MPE, which we did not separate further. That term partly cancelled the fall of the divider's gain with Iz, and the share widths were set with it in place. Now NE moves by 0.1 V, and the whole fall shows. It is the subject of the review item on the output shares (D2), and the shares were left as they are.

## Oscillator

Every figure is from `signoff sim signoff/araso.toml BENCH --samples 0 --schematic` (every block from its schematic) on the change. Before is the same command on a copy of commit eb04809 under the same run names where it was run, and otherwise the extracted figure of the CI run of b1bc842.

| bench | condition | before | after | run |
|---|---|---|---|---|
| thd_ends, bottom / top | slow-hot, range 1 | -25.36 dB (extracted) | -34.37 / -38.18 dB | te_sh1 |
| thd_ends, bottom / top | slow-hot, range 0 | -26.06 dB (extracted) | -34.31 / -40.78 dB | te_sh0 |
| thd_ends, bottom / top | ss_cold, range 1 | -37.78 / -43.48 dB | -31.72 / -45.62 dB | te_ss1 |
| thd_ends, bottom / top | ss_cold, range 0 | -38.37 dB (extracted) | -31.92 / -44.28 dB | te_ss0 |
| thd_ends, bottom / top | fast-cold, range 1 | -39.32 / -43.68 dB | -31.98 / -45.82 dB | te_fc1 |
| thd_ends, bottom / top | fast-cold, range 0 | -39.15 dB (extracted) | -31.73 / -50.14 dB | te_fc0 |
| thd (150 kHz) | tt | -56.26 dB | -52.04 dB | thd_tt |
| thd (150 kHz) | ff_hot | -45.44 dB | -45.73 dB | thd_ff |
| startup | ss_cold, range 1 | 15.86 cycles | 17.07 cycles | su_ss1 |
| tuning3, thd_span | ss_cold, range 1 | -38.44 dB (extracted) | -32.09 dB (IO2 = 1 uA) | t3_ss1 |
| tuning3, linearity | ss_cold, range 1 | 1.83% (extracted) | 2.14% | t3_ss1 |
| trim, code and error after trim | slow-hot | code 29, 1.11% | code 29, 2.12% (low range) | trim_sh |
| trim, code and error after trim | fast-cold | code 0, 2.00% | code 1, 0.96% | trim_fc |
| en_low, supply / each output | ff_hot | 0.0635 uA (extracted) | 0.064 uA / 0.22 nA | el_ff |
| integrator_k, excess_deg | tt / ss_cold / ff_hot | 1.18 / 2.20 / 0.30 deg | 1.61 / 2.59 / 0.75 deg | ik_tt, ik_ss, ik_ff |

The slow-hot crossing now meets its -34 dB at the bottom of both ranges, by 0.3 dB, and the bottom ends land within 0.25% of their frequencies. The bottoms at ss_cold and at the fast-cold crossing fall to -31.7 to -32.0 dB, which is the larger fall of the gain at low Io2 above. The bottom ends at ss_cold land 2.7 to 2.9% low. The excess phase of the integrator rises by 0.4 degrees at each corner on the schematic. The extracted cell read 0.41 / 1.40 / 0.44 degrees in the CI run of b1bc842, so about 0.8 / 1.8 / 0.9 degrees can be expected once the new devices are drawn, against the limit of 3 degrees. The 150 kHz THD at tt is 4.2 dB worse and stays 10 dB inside the typical aim of -42 dB.

The gain at the trim point falls by about 2%, so the slow-hot crossing runs 30.7% slow before trim (29.4% before the change) and still takes code 29, but its low range is left 2.12% off, over the 2% of trim_slow_hot. The fast-cold crossing moves away from the end of the span, from code 0 to code 1.

The ss_cold point of integrator_k found no running operating point at IO2 = 3 uA in the low range until the bench got nodesets for the new nodes GA, GB and LD of the second multiplier/divider.

## Open

- MKAN and MKBN have less than 0.1 V at ff_hot and at slow-hot, before and after.
