# Bias: supply current over its budget

The first bias drew 94.9 uA in the supply bench (tt, 257 kHz, IO2 = 5 uA), against the 55 uA that the plan gives it. Every reference diode carried the full 5 uA of the line it fed, the detector took full-scale copies of IB, IREF and Io2 although it scales them down inside, and the preset reference ran a 5 uA diode of its own.

We removed current rather than devices:

- The IB, preset and Io2 diodes run at a quarter of their line (one PMOS finger), and the copies that need the full current have four fingers of the same width.
- IB_SQ1 and IB_SQ2 are one-finger copies (IB/4). The squarers subtract IB, and an error in that subtraction enters the amplitude only in second order.
- IO2_DET is a one-finger copy (Io2/4), since the AGC tail takes only Io2/360.
- IREF enters a four-finger NMOS diode, and the IB and preset references are one-finger copies of it.

| branch | first cut (uA) | now (uA) |
|---|---|---|
| IB diode | 5 | 1.25 |
| IB copies to INN, invmirror, fbmul, Io1 (7) | 35 | 35 |
| IB copies to the squarers (2) | 10 | 2.5 |
| IREF copy to the detector | 5 | 5 |
| preset diode and the two presets | 16.25 | 12.5 |
| Io2 diode, two copies and the detector copy | 20 | 12.8 |
| preset replica and its sense | | 0.6 |
| total in the supply bench | 94.9 | 72.5 |

The remaining 17 uA over the budget is mostly the presets, which stay on while the loop runs: in the high range the integrator holds its switched bank at the preset replica voltage, so that a change to the low range does not disturb the gate node. Removing them needs the integrator to hold the bank some other way.

The supply bench keeps code 16, which is now 10% above the nominal code 12, so it runs at 274 kHz and the Io2 copies carry 10% more than at the nominal code. The figures are from the supply bench (`signoff sim`, tt, schematic) before and after the change.
