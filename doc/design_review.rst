Design review
=============

The plan was reviewed before any circuit work, and a second set of cases was worked through it later by reading alone. Each finding that held is listed below with what we built against it and the run that covers it. Figures come from the whole sign-off run that CI makes and from ``signoff sim`` runs of single benches, with junction areas from the kit and estimated wire loads. The first review's figures are on the schematic. The second review's figures name their run, and say whether the integrator was simulated as schematic or extracted. Each figure names its bench and corner. The linearity figure of C4 is from a measurement test on a synthetic input, not from a simulation.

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
     - The whole run takes the high range's step (150 points a cycle at 150 kHz when this was found, 105 since the CI-time cuts of D8). The low stretch is judged up to a microsecond before the edge back, because the bank switch kicks the gate nodes during the edge. At tt the high range read 158.13 kHz, as tuning3 did at the same IO2 (``signoff sim`` of both benches at tt on the first-cut schematic, code 16).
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

Cases of the fourth review
--------------------------

A review of the design after the specification was met read the plan's section on what comes next and ran the cases below. Figures in the fix column come from ``signoff sim`` runs of single benches on the schematic of every block unless they say otherwise. The covering rows are judged in the whole sign-off run, whose figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - With EN low the IP drew 89 to 91 uA and the outputs carried 10.6 and 14.5 uA into the electrodes of a channel that was meant to be off, because the presets held every state copy on.
     - The bias gates its preset line and the release replica with EN, and resets the replica to VDD. Each integrator holds its preset node, and so its gate node and bank, at VDD through a PMOS while EN is low. After the EN edge the presets slew from VDD and the release still waits for the slower one. In the CI run of b1bc842 (integrators extracted) EN low draws 0.046 uA at tt and 0.063 uA at ff_hot, each output carries at most 0.14 nA, and the release comes 30.3 to 38.0 us after the EN edge (model_release).
     - en_low rows (at most 1 uA and 0.01 uA at every corner); startup, power_up and agc_stability rows counted from the EN edge; doc/notes/shutdown.md
   * - D2
     - high
     - The presets start the loop at about 91% of the set amplitude, so the startup and agc_stability rows cannot see a weakly damped AGC.
     - A disturbance bench steps IREF from 5 to 4 uA and back and IO2 from 5 to 1 uA and back while running in the high range, and ends with a 3 us EN pulse. In the CI run of b1bc842 (integrators extracted) the envelope settles within 14.8 to 19.3 cycles with at most 0.73% overshoot, and the restart takes at most 13.0 cycles with at most 3.0% overshoot. No mend of the damping was needed.
     - disturbance_overshoot, disturbance_settling, pulse_restart_cycles and pulse_restart_overshoot rows at every corner
   * - D3
     - high
     - THD follows the internal Io2, and a trimmed part runs its range ends from about 0.7 to 7 uA. At code 0 and IO2 = 1 uA the high range read -33.9 dB at tt.
     - A thd_ends bench runs 10 and 50 kHz in the low range and 50 and 250 kHz in the high range at the internal Io2 that gives them at each corner and crossing. On the schematic every corner and the fast-cold crossing held -35.9 dB or better, and the slow-hot crossing read -24.0 and -23.0 dB at the bottom ends, caused by the multiplier/divider's E loop. Four widths of its shunt were tried, and none meets both slow ends. With the interleaved integrator extracted (CI run of d9bbde9) the bottom ends read -33.96 dB at ss_cold and -33.92 dB at the fast-cold crossing. The multiplier/divider's gain at low Io2 fell with Iz, and output shares narrowed to 1.58 um (MDO) and 1.52 um (MCO) bring those ends to -37.8 dB and -39.1 dB or better (``signoff sim``, integrator extracted). In the CI run of b1bc842 thd_ends reads -35.28 dB at worst (ff_hot, top of the high range), thd_ends_fast_cold -39.15 dB and thd_ends_slow_hot -25.36 dB.
     - thd_ends rows at every corner and at both crossings; thd_ends_slow_hot is on the pending list; doc/notes/thd-ends-slow-hot.md, doc/notes/thd-ends-low-io2.md
   * - D4
     - medium
     - The trim row picks its code at each corner, so it cannot show that a part trimmed once at room temperature drifts in the field.
     - A drift bench runs one code at 27, -20 and 85 C at typical process. In the CI run of b1bc842 (integrators extracted) the frequency moves by +20.4% and -19.5%, and the datasheet states it beside the trim accuracy.
     - drift_cold_pct and drift_hot_pct, printed at tt
   * - D5
     - medium
     - The multiplier/divider's A and B twins and the square-root loop's diode pair were single units at mirrored positions, so a gradient gave each pair equal and opposite errors.
     - Each twin is split into units, interleaved and closed by dummies in the drawn integrator.
     - DRC, LVS and F3 of the integrator's configuration; amplitude_mismatch and quadrature_mismatch over 8 samples
   * - D6
     - medium
     - The model took its release time (1 us against 34 us in the transistors), its presets and its idle currents as typed constants, and an ideal trim, and was compared at code 12 alone.
     - The model bench takes them from the power_up, en_low, supply and bias_check benches at its corner, with bit weights fitted to the 32 measured trim ratios, and compares ten points including codes 0 and 31 and IO2 = 2 and 4 uA, printing the start-up cycles of both. The model settles sooner than the transistors at low Io2.
     - model row at every corner; model_* rows; doc/notes/model-start-and-trim.md
   * - D7
     - medium
     - Under F1 the loop collapsed or relaxed, and the cause was not traced, so the design itself might stop somewhere in the trim span.
     - F1 leaves the preset replica at its old length, so the loop starts at about 4.7 times the set amplitude and drives the states through zero current. The design started and settled at both ends of the internal Io2 span in both ranges at every corner and crossing (20 runs). The envelope overshoots by up to 13.7% only at code 31 and IO2 = 5 uA at ff_hot (339 kHz), which no trimmed part runs.
     - doc/notes/f1-collapse-trace.md; power_up and startup rows
   * - D8
     - medium
     - A clean clone took 44 minutes of CI on one machine and 80 on another, against an aim of 30, before the next deliveries add their runs.
     - The benches raise EN at 5 us out of shutdown and stop once their windows are simulated, the benches that read no THD take 105 steps a cycle at their nominal frequency (at least 100 at every corner), the model's points run once, and the oscillator configuration uses KLU beside the drawn integrator's configuration. The CI run of b1bc842 took 23 minutes 53 seconds and 165 CPU minutes on 8 cores. Each cut was compared with 150 steps a cycle, and the figures past the bands against the run of 529ff83 follow design changes (doc/notes/ci-time.md).
     - the CI run named in the README, with the run-seconds of every bench in doc/records/

Cases of the fifth review
-------------------------

A reading of the landed shutdown and range-end work found the multiplier/divider to limit THD at the slow-hot crossing, at the bottom of the ranges and with mismatch, and found its stacked pairs drawn off-centre. The rows below follow D1, D2 and D4 of that round. The schematic figures come from ``signoff sim`` runs of single benches named in the notes, and the figures of the design from the whole sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - E1
     - high
     - At slow process, 85 C and 3.0 V the E loop's node NE is both ME's drain and the gate of the shunt MT, whose drive rises until MPE leaves saturation, and the bottom of both ranges reads -25 dB.
     - MT driven through a follower on NE with 150 fF of cap_cmim as the loop's dominant pole kept every device of the loop 0.15 V in saturation at the corners and both crossings, and with the output shares of E2 the slow-hot bottom read -42.8 dB on the schematic. Drawn, that rework missed the top of the high range at ff_hot (-32.6 dB), so it was set aside and the row stays pending at -19.7 dB in the CI run of 140272a (doc/notes/muldiv-rework-attempts.md).
     - thd_ends_slow_hot (pending); muldiv_transfer's saturation margins; muldiv_headroom (pending)
   * - E2
     - high
     - The gain at low Io2 rests on a 4% width offset between the output shares, and mismatch between the divider's halves gives a second harmonic that no row judged.
     - Cause found: the shares' own geometry (0.32/8 um diodes against 1.5/4 um shares) makes their copy ratios move with current, and the E loop's triode shunt added a rise with Iz that partly cancelled it. Shares of the diodes' unit remove the fall on the schematic but were set aside with E1. Two rows now judge THD over the 8 samples. In the CI run of 140272a they read -25.8 dB at the bottom of the high range (ss_cold) and -32.4 dB at 150 kHz (median -39.5 dB), and stand pending. An offset of 5% at IO2 = 1 uA needs about ten times the gate area of ME and MCO, both on VC, which the excess-phase budget does not allow (doc/notes/muldiv-share-units.md).
     - thd_ends_mismatch (tt and ss_cold) and thd_mismatch (tt), 8 samples; doc/notes/bench-thd-mismatch.md
   * - E4
     - medium
     - The stacked pairs MT, MDO and MCO were drawn A upper, B upper, B lower, A lower, so a gradient is cut by about 80%, not cancelled.
     - MDO and MCO are two stacks a half, drawn with MD and MC in groups whose upper units form one two-dimensional common centroid and whose lower units another, so the ratios MCO to MC and MDO to MD share their centroid. MT stays one stack a half, because its split at the narrowest width put four times the gate area on NE and cost 1 to 2.6 dB at ff_hot (doc/notes/layout-stack-centroids.md). In the CI run of 140272a the cell is DRC clean and LVS matched, F3 is caught, the excess phase is at most 1.27 degrees, amplitude_mismatch 5.89% and quadrature_mismatch 1.20 degrees.
     - DRC, LVS and F3 of the integrator's configuration; excess_phase; amplitude_mismatch and quadrature_mismatch

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - EN tied high through a 1 ms supply ramp, or a 1.5 V dip while running: release before the presets, then silence.
     - A supply monitor gates ENI: a low supply presets as EN low does.
     - power_up_slow, supply_dip rows
   * - F2
     - high
     - At 85 C and 3.0 V, MT drove MPE out of saturation and the range bottoms missed -34 dB.
     - MT driven through a follower, 150 fF on NE, MCO at 0.981 of MDO.
     - thd_ends_*_hot, linearity_slow_hot rows
   * - F3
     - low
     - Code 0 sat just inside 30% below the nominal code, with no margin.
     - Base branch one unit shorter, nominal code one higher; the oscillator configuration solves with Sparse and a 1e-15 C charge tolerance.
     - trim_span row
