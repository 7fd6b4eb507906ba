# layout: estimated wire loads in the LVS source

The schematics carry estimated wire loads as kit cparasitic elements: XCIZ and XCMD in the integrator, XC1 to XC4 in sqrt_cell and XC1 to XC7 in muldiv. LVS refuses them as ideal elements that cannot be drawn, so `signoff run signoff/integrator.toml` failed LVS although the devices matched.

Every one of these thirteen loads sits on a net inside the drawn cell (iz, mdn, and the internal and port nets of x1 and x2), so the extracted wiring replaces all of them. They do not count twice in the oscillator benches, because the flat extracted netlist replaces the whole integrator, sqrt_cell and muldiv included, and holds no cparasitic element. No other block instantiates sqrt_cell or muldiv. The wires between blocks (Xw1 to Xw17 in spice/araso.spice) stay, since they lie outside the cell.

Until the schematics drop these elements, `make layout` writes the LVS source build/netlist/integrator_drawn.spice, which is the netlisted integrator without its cparasitic lines. The oscillator configuration still reads the full schematic, so schematic runs keep their estimates.
