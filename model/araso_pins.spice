* ARASO on its Verilog-A model, with the pins of the transistor-level top
* The model card araso_params is written by model/bench.py from the block benches.
.subckt araso VDD VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS
Nmodel VDD VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso_params
.ends
