# Model frequency against the transistors

The model bench compares the Verilog-A model with the transistor-level oscillator at four points (both ranges, IO2 = 1 and 5 uA, code 12). The figure is the largest frequency error over those points at each corner. The limit is the specification's 4%. All runs below are `signoff sim signoff/araso.toml model --corner C` with the extracted integrators.

## First cut: K per source current
The model took K from integrator_k as printed, that is, per uA of the bench's current source. The model read 3.3% high at IO2 = 1 uA in the low range at tt, and 2.8% high in the high range.

Cause: the 50 Mohm resistor of each current source sits between VDD and the pin, so it adds (VDD - V)/50 Mohm to the source's current. That is 5% of 1 uA. integrator_k and the oscillator see it at different pin voltages, and the model saw it a third time at its own pin. K per source current therefore carried the bench's resistor into the oscillator.

## Second cut: K per current at the port
integrator_k now measures the current that reaches the IO2 and IO1 ports and prints K per uA of it (and io1_ua). The model then read low, by 2.5% at tt and 3.1% at ff_hot (high range, 1 uA).

Cause: the bias copies the pin currents into the core with a gain of its own. bias_check gives Io2 at 1.029 and 1.028 of the IO2 pin current at 1 and 5 uA (tt), and Io1 at 1.015 of the IREF pin current, so the core tunes about 2% faster than its pins say.

## Third cut: the bias copies
bias_check now prints io2_gain_1u, io2_gain_5u, io1_gain and ib_gain, each over the current that reaches the pin, and the model applies them. The worst errors are now 1.51% at tt and 1.79% at ff_hot, both at IO2 = 5 uA in the low range. ss_cold: SS_COLD_FIGURE.

The largest remaining error is at the top of the range. The AC constant of integrator_k falls a little less with Io2 than the oscillator's frequency does, and the model's amplitude reads 1 to 3.5% below the transistors', because the pin copies' gain is not modelled.
