# Shutdown with EN low

With EN low the IP used to draw about 90 uA, because the presets held the integrators' gate nodes at their replica voltages and so kept every state copy on. The outputs then carried 10.6 and 14.5 uA into the electrodes of a channel that was meant to be off.

EN low now turns everything off except the IO2 and IREF input diodes, which keep sinking the pin currents so that the bench sources never drive the pins to VDD:

- The bias gates the preset line (PP) like the IB line, with a switch in the drain of its IREF copy (MRE) and a pull-up to VDD (MPUP). The preset currents, the release ramp's source and the state copies' presets are therefore off.
- The release replica's pull (MXC) gets a switch (MXE), and its capacitor is reset to VDD (MXR). The replica thus slews from VDD after every EN edge, as the gate nodes do, and the release still waits for the slower preset.
- Each integrator holds its preset node at VDD through XMPU, gated by ENI, which the bias now exports. The preset switch MSP is closed while REL is low, so the gate node VG follows, and so does the bank in either range. Every state copy is then off, which turns off the square-root cell, the divider's inputs, the feedback multipliers and the detector's inputs.
- The detector and the feedback multipliers were already off, since their bias comes from the gated IB line.

After the EN edge the presets pull each gate node from VDD to its preset voltage, which takes most of the time to the release. With EN following the supply ramp the sequence starts once the supply monitor finds the supply good, and a supply that falls below the monitor's threshold shuts the IP down as EN low does (doc/notes/bias-supply-monitor.md).

## Figures

| run | corner | supply with EN low (uA) | IOUT_SIN, IOUT_COS (nA) | release after EN (us) |
|---|---|---|---|---|
| en_low, power_up | tt | 0.042 | 0.058, 0.058 | 34.1 |
| en_low | ff_hot | 0.061 | 0.22, 0.22 | |

These come from `signoff sim` of the en_low and power_up benches on the schematic of every block (the drawn integrator had no EN port yet). The en_low bench raises EN at 5 us, lets the loop run (14.4 cycles at tt before EN falls), and averages the currents 30 to 40 us after EN falls. The supply at 250 kHz (supply bench, tt, same run kind) is 318.2 uA, against 317.9 uA before the change.

The start-up from the EN edge now includes the preset's slew, about 8.5 cycles at 250 kHz. In the startup bench at ff_hot in the high range the start-up read 13.2 cycles and 5.2% overshoot (`signoff sim`, schematic), where the sign-off run of 529ff83 had read 9.6 cycles and 6.7% (extracted integrator, before the shutdown).
