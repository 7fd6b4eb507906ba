* ARASO quadrature sine current source, top level

* OSCILLATOR WITH ONE SUPPLY PIN A BLOCK
* The supply bench reads each block's current through these pins; araso
* below joins them.
.subckt araso_blocks VDD_BIAS VDD_INT1 VDD_INT2 VDD_INV VDD_FB1 VDD_FB2 VDD_DET VSS
+ EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS

Xbias IREF IO2 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ in1n in2n ib_inv ib_fb1 ib_fb2 ib_sq1 ib_sq2 iref_det io1_1 io1_2 io2_1 io2_2 io2_det
+ ipre1 ipre2 rel rng eni VDD_BIAS VSS bias

* first integrator: cosine state
* It integrates -I2, so its state leads the second one by 90 degrees.
Xint1 in1p in1n io1_1 io2_1 ipre1 rel rng eni in2p s1_fb s1_det IOUT_COS VDD_INT1 VSS integrator

* second integrator: sine state
Xint2 in2p in2n io1_2 io2_2 ipre2 rel rng eni s2_next s2_fb s2_det IOUT_SIN VDD_INT2 VSS integrator

* 2 IB - I2 closes the loop with a sign change
Xinv s2_next ib_inv in1p VDD_INV VSS invmirror

* damping and undamping around each integrator
Xfb1 s1_fb ib_fb1 ctrlp ctrln in1p in1n VDD_FB1 VSS fbmul
Xfb2 s2_fb ib_fb2 ctrlp ctrln in2p in2n VDD_FB2 VSS fbmul

* Pythagoras amplitude detector and PI control
Xdet s1_det s2_det ib_sq1 ib_sq2 iref_det io2_det rng rel ctrlp ctrln VDD_DET VSS ampdet

* WIRE LOADS
* Estimated routing between blocks, kit parasitic capacitor model.
Xw1 in1p VSS cparasitic C=30f
Xw2 in1n VSS cparasitic C=30f
Xw3 in2p VSS cparasitic C=30f
Xw4 in2n VSS cparasitic C=30f
Xw5 s2_next VSS cparasitic C=30f
Xw6 s1_fb VSS cparasitic C=20f
Xw7 s2_fb VSS cparasitic C=20f
Xw8 s1_det VSS cparasitic C=30f
Xw9 s2_det VSS cparasitic C=30f
Xw10 ctrlp VSS cparasitic C=40f
Xw11 ctrln VSS cparasitic C=40f
Xw12 IOUT_SIN VSS cparasitic C=50f
Xw13 IOUT_COS VSS cparasitic C=50f
Xw14 io2_1 VSS cparasitic C=30f
Xw15 io2_2 VSS cparasitic C=30f
Xw16 rel VSS cparasitic C=40f
Xw17 rng VSS cparasitic C=40f
.ends araso_blocks

* PRODUCT PINOUT
.subckt araso VDD VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS
Xcore VDD VDD VDD VDD VDD VDD VDD VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS
+ araso_blocks
.ends araso
