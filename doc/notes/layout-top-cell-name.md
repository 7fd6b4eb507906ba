# layout: top cell named after its path

`save build/layout/integrator.mag` renames the edit cell to the path it is saved under, so the GDS written next held a top cell called `build/layout/integrator` and signoff found no cell `integrator`. The script writes only the GDS now, which keeps the cell name.
