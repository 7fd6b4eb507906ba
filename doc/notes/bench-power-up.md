# Benches: failed operating point at ss_cold

At ss_cold ngspice found no operating point with EN low (gmin and source stepping both failed) and fell back to a transient operating point, so the run started from an unknown state rather than from the preset.

The fixture now ramps VDD from 0 over 1 us with EN low and raises EN at 40 us, which is time for the presets to settle even with the low-range bank. The start is then a power-up followed by an enable edge, with no .ic and no operating point to rely on.

The failed operating point was seen in the startup bench (`signoff sim`, ss_cold) on the schematic.

## EN strapped to the supply

The fixture raises EN at 40 us, long after the presets have settled, so it cannot show a release that comes too early. The power_up bench has its own sources: EN is strapped to VDD through the 1 kohm pin resistor and follows the 1 us supply ramp, and RANGE and TRIM ramp with the supply. tools/post_power_up.tcl finds the end of the ramp as the first sample where EN is within 1% of its final level and counts cycles and overshoot from there. The rows power_up_startup and power_up_overshoot judge both ranges at every corner with a ramp of 1 us. power_up_slow_startup and power_up_slow_amplitude run the same deck with a ramp of 1 ms in the high range, so the supply is still rising when the presets and the release run. The supply_dip bench keeps the fixture's driven EN and puts the dip in series with the IP's supply only, so EN and the pin sources hold their levels through it.
