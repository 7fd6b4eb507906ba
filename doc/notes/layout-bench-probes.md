# layout: device probes in the integrator_k bench

The headroom part of tb/integrator_k.sp reads operating-point values of named devices (@n.xdut.xmsq.nsg13_hv_pmos[vds] and the like). The extracted netlist renumbers its devices, so that part stops with "no such device" and the whole run is voided, although K and the excess phase were printed before it.

The analog configuration of the integrator therefore runs layout/integrator_k_drawn.sp, which is the K, excess phase and supply part of the same bench, and prints the larger absolute excess phase of the two ranges for its row. The oscillator configuration's integrator_k bench fails in the same way once the integrator is simulated extracted, until its headroom probes read node voltages or run with `--schematic`.
