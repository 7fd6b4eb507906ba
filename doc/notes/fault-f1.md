# Planted fault F1: state device at half length

F1 draws the state device MSQ and its copies MNX, MFB, MDT and MPN 2 um long instead of 4 um, in the schematic and in the layout's size table (tests/faults/state_device_half_length.patch). W/L doubles, so beta of the state device doubles and K = sqrt(2 beta / Io1) Io2 / C rises by about sqrt(2). The smaller gate area of the five devices lowers C a little more.

## What the benches read
integrator_k on the extracted cell, clean against patched, as first run with integrator_k as it stood before commit b05f260 (K from H at 10 kHz per uA of the source current, before the bench measured the port current at the operating frequency), `signoff sim signoff/integrator.toml integrator_k` on the clean tree and on a patched copy:

| corner | K high range (kHz/uA) | ratio | K low range (kHz/uA) | ratio |
|---|---|---|---|---|
| tt | 48.34 to 68.98 | 1.427 | 9.71 to 13.53 | 1.394 |
| ss_cold | 50.46 to 72.04 | 1.428 | 10.08 to 14.09 | 1.398 |
| ff_hot | 45.15 to 64.35 | 1.425 | 9.15 to 12.70 | 1.389 |

The model_params bench (`signoff sim signoff/araso.toml model_params --corner C`) prints the model's K (per uA at the port) and the code that the trim point needs. The patched figures are from a copy of the tree of this note's commit with the patch applied, the netlists made again and the layout redrawn; the clean figures from the same bench on the tree itself. Both sides simulate the integrator extracted and the other blocks as schematics:

| corner | model K high range, clean (kHz/uA) | patched | trim code needed, clean | patched |
|---|---|---|---|---|
| tt | 48.15 | 68.47 | 12.21 | 0.30 |
| ss_cold | 50.19 | 71.56 | 10.30 | -1.16 |
| ff_hot | 44.94 | 63.92 | 15.34 | 2.40 |

At ss_cold the code lies below the first code, so model_k_reach fails there and F1 is caught by a bench of about 15 s a corner. At tt and ff_hot the trim could still reach the part, because the trim span reaches 0.70 times the pin current and F1 asks for 0.70 to 0.73 there.

## The transistors under F1
The trim bench (`signoff sim signoff/araso.toml trim`, transistors with the integrators extracted from the patched layout, other blocks schematic) on a patched copy of the tree before commit ad70df6, whose circuit is the one of this note's commit, gave no value at ss_cold or tt. At ss_cold both outputs collapse after the EN edge and stay off. At tt the outputs swing between 5 and 15 uA with a period of about 88 us, about 11 kHz against 150 kHz, too few cycles for the frequency measurement. So the trim row fails under F1 as well, but its bench takes minutes a corner, and the model's K is the figure the fault is aimed at. The cause, a start at about 4.7 times the set amplitude because the preset replica keeps its 4 um length, is traced in the note on the F1 collapse, together with runs of the design itself at both ends of the trim span.
