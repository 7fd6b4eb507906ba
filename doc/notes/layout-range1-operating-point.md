# layout: the range 1 operating point of the drawn cell

With the re-tuned multiplier drawn, the integrator_k bench on the extracted cell finds no operating point in range 1 at tt and ss_cold. Newton, gmin stepping and source stepping all fail, and ngspice's transient fallback settles in a latched state: VG at 3.28 V with the state devices off, no pin current, and the bench's servo pulling 5 uA out of INN, which it drives to -0.52 V. The K figures of range 1 then come out near zero and ph_top finds nothing, so the excess_phase row gets no value. At ff_hot the same happens at IO2 = 1 uA only.

The cell itself is sound there. A DC sweep of the range input from 0 to 3.3 V, started from the range 0 point, reaches VG = 2.268 V and bank = 2.214 V in range 1, the point the schematic finds directly. What differs from the schematic is the unit count: the extracted cell holds every finger as a device of its own, 25 of them on NZ alone. Merging the units back into multi-finger devices in a copy of the extracted netlist makes the operating point converge, and so does merging only the units on mdn (XMPSB, XMMD and XMMC). Reversing the device order, dropping the dummies, the junction areas or the wiring capacitance does not. Magic extracts a multi-finger kit cell finger by finger too, so the layout can't avoid it.

Clamping the servo current at zero (`max(..., 0)`) in a hand-run copy of the deck lets range 1 converge at IO2 = 5 uA, though not at 1 uA. The figures of this copy are the ones the bank ratio was tuned on. The deck needs a start that can't latch, for example the servo clamped and the operating point reached from range 0, before signoff can measure range 1 at tt.

Later: the bench now clamps the servo and starts every operating point near the running state from nodesets on the bench's, the cell's and the inner nets (see the note on the integrator_k latch), and range 1 converges at every corner.
