# integrator_k under KLU: the operating point lands in the latch

## Failure
In the landing CI run after d9bbde9 the planted fault F1 (state devices 2 um long) was not caught: the model_params bench at ss_cold stopped because integrator_k printed no low-range K. Its low-range points had found the latched operating point (state off, VG at VDD, pin current about 1 pA, H at 10 kHz about 3e-11), although the clean cell and the high-range point ran.

## Cause
The oscillator configuration had been switched to KLU for speed. Under KLU the Newton iterations of this open-loop bench, whose servo sets the DC point through a loop of very high gain, fail from the nodesets, and the fallbacks (gmin stepping, source stepping, the transient op) end in whichever of the two DC solutions they reach. Each `ac` analysis solves its own operating point from the nodesets, so the op before it says nothing about the state that the ac analysis linearised. Rerunning the patched cell at ss_cold (ngspice on the deck that model_params writes, integrator extracted) gave the latch at 5 and 3 uA and a running point at 1 uA. The same deck with Sparse ran at all four points on the first try.

## Fix
- integrator_k sets `sparse` in its own options, after the configuration's header, so the bench solves with Sparse in both configurations.
- A point whose ac analysis latched (H at 10 kHz under 1e-3, where the running cell reads 1.8 to 73) is solved again from the state of the last op that ran, then from the nodesets as written; after three latched tries it prints no K and the bench fails.

## Figures after the fix
`signoff sim signoff/integrator.toml integrator_k` (extracted, all three corners): K high range 48.86, 51.02 and 45.79 kHz/uA at tt, ss_cold and ff_hot, the same as before KLU. `signoff sim signoff/araso.toml model_params` at each corner on a copy of the tree with the F1 patch applied and the netlists and layout made again, integrator extracted: trim code -0.09 at tt, -1.57 at ss_cold, 1.93 at ff_hot, so model_k_reach misses at tt and ss_cold under F1; on the clean tree 11.72, 9.87 and 14.75.
