Design review
=============

The plan was reviewed before any circuit work, and a second set of cases was worked through it later by reading alone. Each finding that held is listed below with what we built against it and the run that covers it. Figures come from the whole sign-off run that CI makes and from ``signoff sim`` runs of single benches, all on the schematic with junction areas from the kit and estimated wire loads. Each figure names its bench and corner. The linearity figure of C4 is from a measurement test on a synthetic input, not from a simulation.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - An AGC law with the integral term alone conserves an energy-like quantity, so the envelope swings for ever (from a 20% start, between 0.2 and 2.2 times the set amplitude) and cuts off the class-A states at the top.
     - Proportional plus integral control. The proportional path is a resistor from the detector's error current into the Vref node, so its gain does not depend on Io2 or RANGE. kp = 0.105 and ki = 2.5e-3 at tt, damping ratio about 1.5. A zero in series with each integrator capacitor cancels the loop's own undamping at the top of the high range, which would otherwise need a larger kp.
     - startup and agc_stability rows in both ranges at every corner; ampdet_gain bench prints kp and ki per volt of control (tt: 0.097 and 2.3e-3), and fbmul_transfer the multiplier's gain of 1.08 per volt
   * - R2
     - high
     - With the integral current tied to Io2 and a fixed AGC capacitor, the damping differs by the square root of 5 between the ranges.
     - The integral tail is switched 5:1 with RANGE, so ki per cycle is the same in both ranges.
     - ampdet_gain prints the range ratio (tt: 4.74); startup at range 0 and 1
   * - R3
     - high
     - Class-A branches at 1:1 copies with IB = Io1 = 2 IREF draw more than the 350 uA limit.
     - Core at half scale (IB = Io1 = IREF) with 2:1 pin copies and a branch budget. The detector, the bias and the multiplier/divider were later cut to fewer branches.
     - supply row and the per-block currents of the supply bench, met at tt (the README gives the figures of the whole sign-off run beside the budget)
   * - R4
     - high
     - With every mirror off while EN is low, the presets have no bias, Iz starts at zero, and the start is a race of bias currents. The bench sources drive the input pins to VDD.
     - The IREF and IO2 inputs keep sinking with EN low. The presets start at the EN edge from the IREF-biased preset line, and the release waits for a replica of the slower preset and then for a ramp, 30 to 40 us after the EN edge (power_up bench, schematic).
     - startup bench from the EN edge out of shutdown through the real source impedances; power_up rows; the EN pulse of the disturbance bench
   * - R5
     - high
     - Two stacked NMOS gate-source drops with body effect on a current source under a PMOS feed need 3.0 V at ss_cold.
     - Up-down loops with at most one gate-source drop above the held node, state copies never at the top of a stack.
     - block benches print the least VDS - VDSAT at the signal peaks. The multiplier/divider's margin is on the pending list (muldiv_headroom) with the figures of its note.
   * - R6
     - medium
     - A 10 pF C_hi forces 0.79 V VSD on every state copy at ss_cold.
     - C_hi of about 16 pF (two 73 um plates) plus gate load, output-device overdrive below 0.55 V at the peak.
     - same headroom figures; THD and amplitude rows at ss_cold
   * - R7
     - medium
     - A trim span of -32% to +30% leaves the slow-hot crossing at the last code.
     - Io2 (28 + code)/40 from a 40-unit diode, 0.70 to 1.475 times IO2 in steps of IO2/40, code 12 nominal, centred on the measured spread with more room on the slow side.
     - trim row at every corner with trim_slow_hot and trim_fast_cold at the crossings; the trim sweep on the model over K offsets of -40 to +60%
   * - R8
     - medium
     - One code for both ranges has under 0.1% margin once the bank's plate parasitic appears.
     - The bank is nine 70.9 um plates, sized against the extracted fixed part including its own plate parasitic (range ratio 4.98 at tt on the extracted cell).
     - trim row on the extracted integrator in both ranges with one code
   * - R9
     - low
     - period2, amplitude and quadrature without a window would fail a healthy start-up.
     - Figures over the last 15 cycles after the startup point, no figure if settling comes after cycle 45.
     - measurement tests with a growing-then-settled envelope and a period-two record
   * - R10
     - low
     - The parasitic-pole budget was set at the lowest frequency, where it does not matter.
     - Every loop pole at least 20 times the oscillation frequency, shown at the top of each range.
     - block benches print the pole ratios at 250 kHz (tt: sqrt_cell 23, muldiv 22, fbmul 31, invmirror 39), and integrator_k prints the integrator's excess phase at its own frequency (tt: -0.4 degrees at 245 kHz, +0.7 degrees at 50 kHz)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - A resistor in series with the AGC capacitor gives a fixed time constant while the envelope's natural frequency scales with w0, so the damping at 10 kHz is 25 times lower than at 250 kHz. A preset near the set amplitude would hide the ringing.
     - The proportional path is the resistor into the Vref node, in parallel with nothing that scales, so kp is the same at every Io2 and in both ranges. The presets now give about 91% of the set amplitude (states at 0.45 and 0.06 IB against 0.5 IB), so the start-up alone cannot show the ringing, and the disturbance rows judge the damping while running.
     - startup in both ranges (overshoot at most 7.1% over the corners, sign-off run); tuning3 and tuning5 settle in about ten cycles at IO2 = 1 uA in range 0 (tt)
   * - C2
     - high
     - THD judged on the sine output alone can pass while the cosine, carrying n times the harmonic, misses. THD was measured only at 150 kHz.
     - thd_db is the worse of the two outputs. The project row thd_span takes the worse output at IO2 = 1, 3 and 5 uA in both ranges.
     - thd row (tt: -51.1 dB worse output, -58.5 dB sine alone); thd_span row of the tuning3 bench (tt: -35.5 dB, ss_cold: -30.4 dB at IO2 = 1 uA, pending)
   * - C3
     - high
     - Power-up with RANGE = 1 leaves the extra bank uncharged. Flipping RANGE to 0 while enabled then pulls both gate nodes towards VDD and stops both integrators.
     - The idle bank is held at the preset gate voltage by a switch whenever it is disconnected, so it joins at a voltage close to the running one.
     - range_switch bench (power-up in range 1, flip to 0 and back while enabled) with rows range_switch_amplitude and range_switch_recovery (tt: 3.9% and 5.9 cycles)
   * - C4
     - medium
     - A linearity error taken against full scale hides a 7% miss at the low end of the span.
     - lin_error_pct is the largest of abs(f - line)/line, with the line evaluated at the same Io2.
     - measurement test with a known curved response (85, 150 and 250 kHz gives 7.4%)

Cases of the third review
-------------------------

A review of the first landing read the netlists and benches and ran the oscillator at the crossings and in modes that no bench covered. Figures in the fix column come from ``signoff sim`` runs on the schematic unless they name the extracted integrator. The covering rows are judged in the whole sign-off run, whose figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - A1
     - high
     - IOUT_COS lagged IOUT_SIN by 89.4 degrees (startup, tt, range 1), because the second integrator integrates +I1. The quadrature figure took the absolute phase, so it read 0.6 degrees.
     - The first integrator, which integrates -I2 and leads, now drives IOUT_COS, and the second drives IOUT_SIN. The quadrature figure is abs(phase(IOUT_COS) - phase(IOUT_SIN) - 90), so a lagging cosine reads near 180 degrees.
     - quadrature and quadrature_mismatch rows; measurement tests with a leading cosine (0 degrees) and lagging ones at 90 and 87 degrees (180 and 177 degrees)
   * - A2
     - high
     - With EN following the supply ramp, the fixed release delay freed the capacitors at 4.7 us while the gate nodes were still near VDD. Both states started from zero and the envelope overshot by 97% (tt, range 0, IO2 = 5 uA).
     - The release waits for a replica of the slower preset (6 pF pulled at a sixteenth of its preset current) to come within 20% of its final current, then runs the usual ramp. With EN strapped high the release comes 30 to 37 us after the supply ramp (power_up bench, `signoff sim` at the three corners, schematic, before the integrator was drawn).
     - power_up bench with EN strapped to VDD, rows power_up_overshoot (at most 10%) and power_up_startup (at most 40 cycles) in both ranges at every corner
   * - A3
     - medium
     - About twenty devices exceeded the model's 10 um per finger (bias copies at 12 and 15 um, the integrator's gate mirror at 14 um and its range switch at 20 um).
     - Every device is split into fingers of at most 10 um. The bias mirrors have equal fingers in diode and copies. Some square-root cell copies (MP3, MP4, MO1, MOI) keep other widths than their diodes, because they set ratios.
     - the drawn integrator draws one-finger units; the netlists hold no finger wider than 10 um
   * - A4
     - medium
     - The range_switch deck capped the step at the low range's value for the whole run, 29 points a cycle at 156 kHz. Gear's own damping then read the high-range frequency 1.4% below tuning3.
     - The whole run takes the high range's step (150 points a cycle at 150 kHz). The low stretch is judged up to a microsecond before the edge back, because the bank switch kicks the gate nodes during the edge. At tt the high range read 158.13 kHz, as tuning3 did at the same IO2 (``signoff sim`` of both benches at tt on the first-cut schematic, code 16).
     - range_switch_amplitude and range_switch_recovery rows
   * - A5
     - medium
     - A supply step from 3.0 to 3.6 V moved the frequency by +6.1% and the amplitude by -2.3% (tt, IO2 = 3 uA, range 1), while a trimmed part keeps its code.
     - Raising one block's supply at a time put 4.9% of the shift in the two multiplier/dividers and 1.3% in the bias. Cascodes now hold the multiplier/divider's injection copies at one drain voltage, and the bias copies are longer. The shift is now about 1.1% at tt (supply_step, sign-off run), still slightly over the stretch aim of 1% at tt and ss_cold.
     - supply_step bench with the stretch row supply_sensitivity (1%) at every corner's process and temperature
   * - A6
     - low
     - With EN low the IP drew 135 uA and the outputs sat at 13 and 11 uA, while the README said that EN low powers down.
     - EN low stops the loop and holds the presets, with the bias and detector cut to what the presets need. The IP then draws about 90 uA, and the outputs carry the preset state currents. The README says so with the figures of the en_low bench. Turning the state copies off would need a preset that starts after the EN edge, which is not built.
     - en_low bench, printed rows en_low_supply, en_low_output_sin and en_low_output_cos
   * - B5
     - high
     - At slow process, 85 C and 3.0 V the 150 kHz trim point read 145.95 kHz at code 31 (-2.7%), so the trim row failed there. At fast, -20 C, 3.0 V the oscillator ran 36 to 48% fast.
     - The trim is Io2 (28 + code)/40, 0.70 to 1.475 times IO2, with code 12 nominal, centred on the measured spread with more margin on the slow side for the drawn integrator.
     - trim_slow_hot and trim_fast_cold rows; the block benches, trim and startup at four crossings (make crossings, record in doc/records/crossings.txt)
