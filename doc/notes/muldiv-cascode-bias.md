# muldiv: gate bias of the injection cascodes

This was a step of a rework of the multiplier/divider that was set aside after it was drawn (doc/notes/muldiv-rework-attempts.md). The design keeps the E loop of a2616cc and its output shares, split into two stacks a half on common centroids (doc/notes/layout-stack-centroids.md).

The injection cascodes MKAP, MKAN, MKBP and MKBN now take their gate from NK, a diode MKD (10/1 um) stacked on the follower bias diode MLD and fed by MPL, the 0.2 Iz copy from NZ. NK sits one VGS of MKD above LD, so the cascode sources KA, JA, KB and JB sit near V(LD), within 50 mV of the input diodes' own voltage, and about 0.3 V below VC at IO2 = 1 uA. MKD draws no current of its own, and NK falls to VSS with Iz, so the injection is off in shutdown as before.

| device | drain, gate, source | size | role |
|---|---|---|---|
| MKD | NK, NK, LD | 10/1 um | cascode gate bias, in series with MLD |
| MPL | NK, NZ, VDD | 2/10 um, 2 fingers | 0.2 Iz for MKD and MLD (drain moved from LD to NK) |
| MKAP, MKBP | NDA, NK, JA (B: NDB, JB) | 10/2 um | cascode of the positive injection copies (gate moved from IZ to NK) |
| MKAN, MKBN | VCA, NK, KA (B: VCB, KB) | 10/2 um | cascode of the negative injection copy (gate moved from IZ to NK) |

The muldiv_transfer bench now lists MKD among the devices of margin_sat_v, and the integrator_k bench's nodesets carry the new levels of JA, KA and NK.

## Cause

With its gate on IZ, the cascode source sat one VGS of MK below V(IZ), the diode voltage of MF. MF runs in strong inversion, so V(IZ) rises by 0.3 to 0.4 V from Iz = 3.5 to 6.1 uA, while VC is lowest at IO2 = 1 uA. MKAN's margin was therefore about VC - V(IZ) + VT(MK), whatever its size, and it was least at IO2 = 1 uA, Iz = 6.1 uA. A scratch copy of the muldiv_transfer harness (DC sweep of INP - INN within 2.5 uA, schematic, commit 970935b) gave these least margins of MKAN and MKBN, all at that point:

| condition | tt | ss_cold | ff_hot | slow-hot | fast-cold |
|---|---|---|---|---|---|
| MKAN margin (V) | 0.095 | 0.216 | -0.053 | 0.011 | 0.140 |

The copies below the cascodes had 0.55 to 0.7 V, far more than they need. KA was 0.85 to 1.2 V at ff_hot, against 0.59 V on the input diode MIN.

## Attempts

1. Narrowing MKAN (earlier work) reached only 0.03 V, because its margin does not depend on its size.
2. A separate gate bias was chosen instead. The window for the cascode sources is wide: above the copies' VDSAT plus 0.1 V (at most 0.29 V, slow-hot) and below VC minus the cascode's VDSAT and 0.1 V at IO2 = 1 uA, Iz = 3.5 uA (at least 0.76 V, ff_hot). A diode stacked on MLD puts the sources near V(LD), 0.6 to 0.8 V, which follows VT as VC does, and needs no new branch.
3. MKD sizes, scratch harness on the change, least margin of the cascodes (MKAN) and of the copies (MJAP, at IO2 = 6.6 uA):

| MKD | tt | ss_cold | ff_hot | slow-hot | fast-cold |
|---|---|---|---|---|---|
| 10/0.5 um, MKAN / MJAP (V) | 0.329 / 0.418 | 0.310 / 0.516 | 0.353 / 0.302 | 0.359 / 0.403 | 0.307 / 0.411 |
| 10/1 um, MKAN / MJAP (V) | 0.294 / 0.453 | 0.281 / 0.545 | 0.315 / 0.340 | 0.338 / 0.424 | 0.261 / 0.457 |
| 10/2 um, MKAN / MJAP (V) | 0.280 / 0.466 | | | 0.325 / 0.437 | |

Any of them leaves at least 0.26 V. We kept 10/1 um, away from the short-channel end of the model, which holds the copies' drains within 50 mV of their diodes and leaves the cascodes near 0.3 V. MKD itself keeps 0.53 V or more, and MKAP, at the low NDA of IO2 = 6.6 uA, 0.82 V or more (0.36 V before at slow-hot).

## Results of muldiv_transfer

`signoff sim signoff/araso.toml muldiv_transfer --samples 0 --schematic` on the change, runs nk_tt, nk_ss, nk_ff, nk_sh (`--corner ss_cold --at temp=85`) and nk_fc (`--corner ff_hot --at temp=-20 --at vdd=3.0`). Figures in parentheses are before, the same commands on commit 970935b (runs b_tt, b_ss, base_ff, b_sh and b_fc).

| condition | margin_sat_v (V) | margin_eloop_v (V) | transfer_error_pct | gain_error_pct | pole_ratio_hi | supply_ua |
|---|---|---|---|---|---|---|
| tt | 0.178 (MTA), was 0.095 (MKBN) | 0.178 (MTA), was 0.178 | 9.67 (8.90) | 3.14 (1.58) | 12.98 (12.96) | 34.33 (34.43) |
| ss_cold | 0.178 (MTA), was 0.177 (MTA) | 0.178 (MTA), was 0.177 | 7.84 (7.77) | 1.19 (2.00) | 13.89 (13.88) | 34.16 (34.21) |
| ff_hot | 0.183 (MTA), was -0.053 (MKAN) | 0.183 (MTA), was 0.182 | 12.03 (10.50) | 7.40 (5.11) | 11.87 (11.84) | 34.68 (34.83) |
| slow-hot | 0.195 (MTA), was 0.011 (MKAN) | 0.195 (MTA), was 0.194 | 14.01 (12.86) | 11.11 (9.28) | 11.90 (11.86) | 34.62 (34.74) |
| fast-cold | 0.166 (MTA), was 0.140 (MKBN) | 0.166 (MTA), was 0.166 | 6.28 (5.82) | 4.46 (5.77) | 13.89 (13.88) | 33.99 (34.08) |

transfer_error_pct and gain_error_pct move with the lower gain explained below. The gain error grows where the gain at IO2 = Iz = 5 uA was already below one (tt, ff_hot, slow-hot) and shrinks where it was above (ss_cold, fast-cold). Every device of the cell now keeps at least 0.166 V, and the least margin is the E loop's shunt MT at IO2 = 1 uA, Iz = 3.5 uA at every condition. Over the wide sweep (4 uA) the least is 0.096 V (MTA, fast-cold).

The gain at zero difference and IO2 = 1 uA, Iz = 3.5, 5 and 6.1 uA ('gain at zero' lines, and the same points in the scratch harness for commit 970935b):

| condition | before | fall | after | fall |
|---|---|---|---|---|
| tt | 1.156 / 1.146 / 1.140 | 1.4% | 1.145 / 1.128 / 1.118 | 2.4% |
| ss_cold | 1.191 / 1.182 / 1.176 | 1.2% | 1.189 / 1.173 / 1.161 | 2.4% |
| ff_hot | 1.121 / 1.113 / 1.109 | 1.1% | 1.102 / 1.088 / 1.080 | 1.9% |
| slow-hot | 1.051 / 1.032 / 1.020 | 2.9% | 1.036 / 1.012 / 0.998 | 3.8% |
| fast-cold | 1.244 / 1.239 / 1.234 | 0.8% | 1.236 / 1.223 / 1.214 | 1.8% |

The gain is 1 to 2.5% lower and falls with Iz by about 1% more. Both come from the copies' drain voltage. Before, the copies sat 0.25 to 0.55 V above their diodes, so the channel-length modulation of the 4 um copies made them about 1 to 2.5% strong, and more so at large Iz, where V(IZ) was higher. That term partly hid the divider's own fall with Iz. The copies now sit within 50 mV of their diodes, so the gain is the divider's own, and what remains of the fall belongs to the output shares.

## Oscillator

Each figure is from `signoff sim signoff/araso.toml BENCH --samples 0 --schematic` on the change, every block from its schematic. Before is the same command on commit 970935b where it was run here (runs ik_ss and te_sh1 of that commit), and otherwise the figure read on that commit earlier.

| bench, condition | run | figure |
|---|---|---|
| integrator_k, ff_hot | ik_ff | excess_deg 1.55 (1.62 before) |
| integrator_k, ss_cold | ik_ss | no figure, see below |
| thd_ends, slow-hot, range 1 | te_sh1 | bottom -42.29 dB (50.31 kHz, IO2 1.38 uA), top -35.43 dB (249.2 kHz, IO2 7.48 uA); before -42.83 and -34.27 dB (IO2 7.32 uA at the top) |
| thd_ends, ss_cold, range 1 | te_ss1 | bottom -36.64 dB (50.73 kHz, IO2 0.92 uA), top -42.43 dB (249.1 kHz, IO2 5.12 uA); before -37.2 and -39.9 dB |

The bottom of range 1 at ss_cold loses 0.6 dB. It is second harmonic (-36.6 dB), and it follows the larger fall of the gain with Iz at IO2 near 1 uA (1.2% before, 2.4% now, at ss_cold). The top of range 1 gains 1.2 dB at slow-hot and 2.5 dB at ss_cold.

integrator_k at ss_cold finds no running operating point at IO2 = 5 uA in either range or at 3 uA in the low range: the operating point lands in the state with Iz at zero, with the new nodesets (run ik_ss) and with the old ones (run ik_ss_orig), so the bench fails there. The same bench on commit 970935b latches at the same three points and fails too (only the 1 uA point runs, excess 1.68 degrees), so the latch is older than this change.

## Top of the high range at the slow-hot crossing

The top of range 1 at slow-hot runs at IO2 = 7.48 uA. The distortion there is second harmonic (-35.4 and -35.7 dB on the two outputs in run te_sh1, third harmonic -50 dB or less). On commit 970935b the same run reads -34.27 dB, again second harmonic (-34.3 and -34.4 dB). The cascode headroom is not what limits it. With IO2 at 7.3 uA in the scratch harness at slow-hot, every device of the cell keeps at least 0.31 V on commit 970935b (MKAN, at Iz = 6.1 uA) and 0.37 V with the new bias (MDA), and the copies and cascodes have 0.42 V or more.

A second harmonic comes from a divider gain that follows Iz, because Iz follows the state once per cycle. At IO2 = 7.3 uA the static gain at zero difference is 0.870, 0.872 and 0.857 at Iz = 3.5, 5 and 6.1 uA (0.882, 0.889 and 0.877 before), and within the cycle it compresses by 2% at Iz = 3.5 uA. That spread did not shrink, yet the top improved by 1.2 dB, so the static gain is not the main share.

The dynamic share is the lag of IZ, the divider's denominator, behind the state. To check it, a scratch copy of this change had four 10/2 um NMOS added with their gates on IZ and drain, source and bulk on VSS, somewhat more gate load than the old cascodes put there, because their sources followed IZ in part. Its top at slow-hot, range 1 (thd_ends, schematic, run stopped after the top record) read -32.0 dB in a 12-cycle FFT of the record, again second harmonic (-32.1 dB on both outputs), against -35.4 dB for the change in the same FFT (the bench's post reads -35.43 dB). The top of the high range is therefore set by the pole at IZ (MF's diode against the gates of MF, MZC, MD and MDO and the wire), and every gate added on IZ costs THD there. Moving the cascode gates off IZ removed one such load, the likely source of the 1.2 dB. The shift of the top from IO2 = 7.32 to 7.48 uA, which follows the lower gain, was not separated.
