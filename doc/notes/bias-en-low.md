# Bias and detector with EN low

With EN low the first cut drew 135 uA at tt and the outputs sat at 13 and 11 uA. The presets hold the integrators' gate nodes at their replica voltages, so every state copy stays on, and each copy drives its next stage: the output pins, the divider, the square-root cell, the feedback multiplier and the detector inputs.

What is cheap in the bias and the detector is now off or smaller while EN is low:

- The preset diode runs at IREF/4 (1.25 uA) instead of 5 uA.
- The detector opens IN1, IN2, IB1 and IB2 while REL is low, which also holds the two state copies that feed it at zero current.
- The preset replica of the release costs 0.6 uA and stays on with the presets.

| block | EN low (uA) |
|---|---|
| bias | 16.7 |
| two integrators | 76.7 |
| invmirror, fbmul, ampdet | below 0.1 |
| total | 93.5 |

The outputs still sit at 12.9 and 10.6 uA. The plan's 10 uA needs the state copies off while EN is low, which is the integrator's part. One way is a PMOS switch in the source of each state copy (MSQ, MNX, MFB, MDT, MPN), opened by EN low, sized for less than 10 mV at the 7.5 uA peak. Another is to hold the gate node at VDD while EN is low and preset only after the EN edge. The bias would then have to reset its replica with EN as well (a PMOS from XR to VDD on ENI), and the release would wait for the preset's slew after every EN edge, about 30 us at tt, which is 7.5 cycles at 250 kHz.

The presets (12.5 uA in the bias and 11.25 uA in the integrators) also stay on while the loop runs, because in the high range the integrator holds its switched bank at the preset replica voltage. That is most of what keeps the bias above its 55 uA budget.

The figures are from a direct ngspice run of the supply deck as signoff writes it at tt, with EN held low and the currents averaged from 20 to 40 us (schematic).
