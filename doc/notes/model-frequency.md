# Model frequency against the transistors

The model bench compares the Verilog-A model with the transistor-level oscillator at its points (both ranges, code 12; IO2 = 1 and 5 uA in the first three cuts, 1, 3 and 5 uA from the fourth). The figure is the largest frequency error over those points at each corner. The limit is the specification's 4%. All runs below are `signoff sim signoff/araso.toml model --corner C`, with the integrators extracted and the other blocks as schematics on both sides. The first two cuts were run on the working tree before commit b05f260 and are not kept as commits; the third is the model of b05f260.

## First cut: K per source current
The model took K from integrator_k as printed, that is, per uA of the bench's current source. The model read 3.3% high at IO2 = 1 uA in the low range at tt, and 2.8% high in the high range.

Cause: the 50 Mohm resistor of each current source sits between VDD and the pin, so it adds (VDD - V)/50 Mohm to the source's current. That is 5% of 1 uA. integrator_k and the oscillator see it at different pin voltages, and the model saw it a third time at its own pin. K per source current therefore carried the bench's resistor into the oscillator.

## Second cut: K per current at the port
integrator_k now measures the current that reaches the IO2 and IO1 ports and prints K per uA of it (and io1_ua). The model then read low, by 2.5% at tt and 3.1% at ff_hot (high range, 1 uA).

Cause: the bias copies the pin currents into the core with a gain of its own. bias_check gives Io2 at 1.029 and 1.028 of the IO2 pin current at 1 and 5 uA (tt), and Io1 at 1.015 of the IREF pin current, so the core tunes about 2% faster than its pins say.

## Third cut: the bias copies
bias_check now prints io2_gain_1u, io2_gain_5u, io1_gain and ib_gain, each over the current that reaches the pin, and the model applies them. The worst errors fell to 1.51% at tt, 1.72% at ss_cold and 1.79% at ff_hot, all at IO2 = 5 uA in the low range.

Cause of what was left: K was linear in Io2 between 1 and 5 uA, but the oscillator's K per port current peaks near 3 uA at tt (47.3, 48.8 and 48.2 kHz/uA at 1, 3 and 5 uA). The model read 1.6% slow at 3 uA, the trim point, which the bench's four points did not see.

## Fourth cut: three points of Io2
integrator_k takes K in the low range at 1, 3 and 5 uA, and the model's K is the parabola through them. The model bench runs six points, adding IO2 = 3 uA in each range. The worst errors were 1.09% at tt and 1.31% at ss_cold and ff_hot, in the CI run of commit 489a026.

Cause of what was left: integrator_k read K from H at 10 kHz. In the high range the loop runs at up to 250 kHz, where the cell's parasitic poles lift H by 0.4 to 0.8%, so the model's range ratio was 4.936 at ff_hot against the transistors' 4.976. The error was therefore larger in the low range than in the high range, and the trim record on the model, which checks one code in both ranges, overstated the low range's misses.

## Fifth cut: K at the operating frequency
integrator_k now reads H at each point's own oscillation frequency (the excess phase is taken at the same frequency, as before). The model reads 1.2 to 1.5% fast at every point and corner, so its range ratio now follows the transistors'. The worst errors are 1.31% at tt and 1.47% at ss_cold and ff_hot (1.314, 1.465 and 1.473% in the CI run of commit 46a54ec).

The common 1.3% is not traced. The bias copies are taken with the bias_check loads, which stand in for the integrators' inputs, and the model's amplitude reads 1 to 3.5% below the transistors' because the pin copies' gain is not modelled.

## The trim code figure
model_params.trim_code, which the row model_k_reach holds within codes 0 to 31, scaled K by 1/sqrt(io1_gain) alone, while the model scales it by sqrt(io1_ref / Io1) with io1_ref the Io1 of the integrator bench (5.036 uA at tt against 5 uA times io1_gain in the oscillator). The figure therefore read about 0.15 code higher than the model itself needs. Cause: the formula in model/bench.py was written before integrator_k printed io1_ua. Fix: the bench now takes the same sqrt(io1_ref / (io1_gain IREF)) as the model, at IREF = 5 uA. At tt, ss_cold and ff_hot the clean figure moved from 12.38, 10.44 and 15.56 (CI run of commit 46a54ec) to 12.21, 10.30 and 15.34 (`signoff sim signoff/araso.toml model_params --corner C`, integrator extracted, on the commit of the fix, and the same in the CI run of commit 529ff83).
