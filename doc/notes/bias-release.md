# Bias: release before the presets have settled

With EN strapped to VDD through its pin resistor, the fixed release delay (0.5 uA into 2 pF) raised REL at 4.7 us, 3.7 us after the end of the supply ramp (tt, RANGE = 0, IO2 = 5 uA). The gate nodes of the integrators were still near VDD (VG1 2.80 V against its preset of 2.21 V, VG2 2.90 V against 2.26 V), because each preset pulls C_hi, the bank and the state gates (about 83 pF) down with only its 5 or 6.25 uA. Both states and both Iz were zero at release, the sine output swung from 0 to 23 uA, and the envelope overshot by 97% before it settled after 11.7 cycles.

The release now waits for a replica of the slower preset:

- CXR (6 pF to VDD) is pulled by MXC at IPRE2/16 against MXD, 1/16 of the integrator's preset diode. It follows the gate node of the second integrator with 15% more capacitance, so it is the slower of the two.
- MXS copies MXD and MXQ sinks 0.8 of the replica current, so XQ rises once the replica is within 20% of its final current.
- Until then MDH holds the release ramp at VSS. The ramp then runs its usual course (0.5 uA into 4 pF, about 11 us at tt), which covers the last 20% of the preset and the charging of the AGC capacitor to Vref.
- MDK opens the hold once REL is high, so a later dip of XQ (a supply step) cannot drop REL while the loop runs.

The replica is always on, like the presets, and costs 0.6 uA. After an EN edge with the supply already up, the replica has long settled and the release comes after the ramp alone, so the start-up from the EN edge keeps its cycle count.

The ramp capacitor grew from 2 to 4 pF when the detector's Vref diode went down to 10 uA: Vref then charges the 20 pF AGC capacitor more slowly, and with the 2 pF ramp CTRLP was still 0.33 V below Vref at the release (startup, tt, range 1). The loop started fully damped and took 62 cycles.

The power_up bench straps EN to VDD through the 1 kohm pin resistor and measures from the end of the supply ramp, with the rows power_up_overshoot and power_up_startup in both ranges at every corner.

| corner | range | release after the ramp (us) | cycles | overshoot (%) |
|---|---|---|---|---|
| tt | 0 | 33.4 | 4.7 | 0.01 |
| tt | 1 | 33.4 | 10.1 | 3.6 |
| ss_cold | 0 | 37.2 | 3.9 | 0.01 |
| ss_cold | 1 | 37.2 | 10.4 | 1.6 |
| ff_hot | 0 | 29.6 | 6.2 | 0.01 |
| ff_hot | 1 | 29.6 | 15.4 | 6.6 |

The table is from the power_up bench (`signoff sim`, schematic, code 12, IO2 = 5 uA) with the final detector (kp 0.15); the 62 cycles are from the startup bench. The release time, overshoot and cycles of the first paragraph are from the power_up bench run on the first-cut schematics (tt, range 0, code 16); the gate-node voltages were read in an earlier run with EN following the supply ramp.
