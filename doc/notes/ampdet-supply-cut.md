# ampdet: supply current three times its budget

The first detector drew 72.3 uA against the plan's 25 uA (supply bench, tt, 257 kHz, IO2 = 5 uA). Each squarer ran 1.25 IB and 1.25 IN through its holders, with c2 at 2.07 uA, so about 21 uA each, and the detector added two 5 uA IREF copies for the squarers and 15 uA for the Vref diode.

We scaled each squarer to 0.4 of its currents. The input copies are now IN/2 and IB/2 (k = 0.5 instead of 1.25), c2 is 0.83 uA and the set point IREF/20. Since both k and c2 moved by the same factor, the ratio of the signal to c2, and with it the shape of the transfer and the relative weight of the 2 c2 subtraction, are those of the first cut. The other changes:

- The squarers' IREF diodes are tied to the detector's IREF input and share IREF_DET, so the two 5 uA IREF copies and the detector's own IREF diode are gone.
- The Vref diode runs at 10 uA instead of 15 uA at the same current density, and its 1/gm rises by half.
- Since the error current is 0.4 of the first cut's, R1 grew from 42.4 to 110 um, which restored kp_est = 0.097 and ki_est_hi = 2.3e-3 (ampdet_gain, tt). The start-up at ff_hot in range 1 then overshot by 10.7%, so R1 went on to 172 um (kp_est = 0.144) and the integral tail down to Io2/560 (M10 140 times M11), which keeps ki_est_hi near 2.2e-3. The overshoot at ff_hot came down to 8.2% at 275 kHz (code 16), and the start-up at tt in range 1 takes 4.9 cycles.
- The holders keep the first cut's current density, so T and the loop devices keep their headroom.

The detector now draws 28.9 uA in the supply bench and 25.3 uA in ampdet_gain.

## Inputs opened during the preset

NMOS switches between IN1, IN2, IB1, IB2 and the squarers open while REL is low, so the presets no longer drive the detector inputs (6.25 and 5 uA from the integrators' supply) while EN is low. With only the IN inputs opened, each idle squarer saw IN = 0 against IB, drove CTRLN to 2.1 V and pushed Vref 50 mV up through R1. CTRLP was held at that raised Vref, and the loop started with 50 mV of undamping: 26.6% overshoot in range 1 and 19.3% in range 0 (startup, tt). With IB opened as well, the idle squarers give no output, and the overshoot is 6.8% in range 1 and below 0.1% in range 0.

The figures are from the supply, startup and ampdet_gain benches (`signoff sim`, tt, schematic).
