# layout: wiring capacitance and excess phase

The first floorplan stacked all rows in one column with the net spines to their right. Every track ran the full width of the widest row, and the extraction found 3.46 pF of wiring, 50 to 440 fF per signal net against the 10 to 20 fF the schematics estimate. The excess phase at the top of the high range rose from -0.4 degrees (schematic) to 2.86 degrees at tt, close to the 3 degree limit of the pole rule.

The cell now has two columns, PMOS on the left and NMOS on the right, with the spine field between them. Tracks reach the field on Metal4 from the left and on Metal2 from the right, so their channels never meet. Wiring dropped to 2.19 pF, and the excess phase is 0.51 degrees (high range) and 0.90 degrees (low range) at tt, and at most 1.22 degrees at any corner.

Runs: integrator_k on the extracted cell at tt (`signoff run signoff/integrator.toml` for the corners).
