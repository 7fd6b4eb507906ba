# layout: rppd without EXTBlock

The first extraction of the integrator found no rppd, so the zero resistor XRZ was missing and the nets VG and vch did not match. Magic writes the kit's rppd without the EXTBlock layer (111/0), and without it the deck does not see a resistor.

layout/extblock.py adds EXTBlock over every rppd body of the GDS that Magic wrote, covering the resistor's poly (heads included) by 0.18 um, as the kit's own PCell draws it. The layout script calls it right after `gds write`, so `make layout` always leaves a complete GDS.

Seen with `signoff extract signoff/integrator.toml integrator`.
