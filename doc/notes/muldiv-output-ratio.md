# muldiv: output shares and drain voltage

The output shares MCO and MDO copy C and D at about six times. MCO sits at the output node (about 2.2 V in the bench, VG in the integrator), while its reference MC is a diode at VC (1.3 to 1.7 V). MDO and its reference MD both have their drains near VDD - VSG. At L = 8 to 10 um the hv NMOS still changes its current by about 4% per volt of drain voltage, so MCO copied C about 2.6% stronger than MDO copied D.

That difference adds a term proportional to INP - INN that does not scale with Io2 / Iz. It looks like an extra 0.2 uA of Io2: the gain was 4% to 18% high at IO2 = 1 uA and close to nominal at 5 uA (muldiv_transfer, tt, schematic, before the fix).

We made MCO 5% narrower than MDO, which cancels the difference at the bench's operating point. What is left depends on VC, so on C and Iz. At IO2 = 1 uA the gain at zero difference still spreads with Iz (the bench prints it per point as "gain at zero").

A cascode that holds the drain of MCO at VC needs VC + 0.3 V at the output, which the integrator's VG does not leave at ss_cold, so we did not add one.
