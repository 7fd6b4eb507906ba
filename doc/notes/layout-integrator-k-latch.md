# layout: integrator_k latched at IO2 = 1 uA after the matched sets were split

With the multiplier's matched sets and the square-root loop's M1 and M4 drawn as interleaved units, `signoff sim signoff/integrator.toml integrator_k` on the extracted cell gave no value at tt and ss_cold: "the measure ph_top, htop found nothing". The failing point was the last one of range 0, IO2 = 1 uA. Its operating point went through gmin and source stepping to ngspice's transient operating point, which settled in the cell's zero state: Iz at 0 V, VG at 3.29 V, no pin current. ff_hot and every point at 3 and 5 uA still converged, and the schematic (`--schematic`) converged at every corner.

The running state is there. A DC sweep of IO2 from 5 uA down to 0.4 uA, started from the range 0 point, walks through it without a break (VG 2.2700 V, Iz node 1.805 V and the pin current 9.91 uA at 1 uA, tt). But every ngspice operating point, the one inside `ac` too, starts afresh, so the sweep's end can't seed the analysis, and what wins is a matter of the Newton path: on the old extracted netlist, splitting M1 alone or M4 alone still converged, both together did not, and merging the new series stacks back into single devices in the new netlist did not help. Neither did more iterations (itl1), other gmin or source step counts, rshunt, a looser reltol, or smaller IO2 steps between the points. A kick through REL or INP that vanishes in the running state only found a third state, with the servo clamped at zero and 2.2 uA of pin current.

What works is a start near the running state for the nodes that the Newton path needs: the bench's own nodes (servo filter, inputs, loads), the cell's labelled nets, and the inner nets of the square-root cell (V2, X, NC) and the multiplier/divider (VCA, NEA, XA, JA, KA and twins). tb/integrator_k.sp now sets these nodesets. The inner nets have different names in the extracted netlist (xdut.x1_v2) and the schematic (xdut.x1.v2), so both are given, on lines of their own; ngspice ignores a nodeset on a missing node with a warning, but an expression after such a node is a syntax error, so the inner values are plain numbers. The inner nets that hang from VDD (ND, NZ, NDA) are left out: set to their tt values they kept ss_cold latched. The first attempt at a fix, reaching each point by a DC sweep before the `op`, changed nothing, for the reason above.

With the nodesets, integrator_k gives values at every corner on both netlists, and the figures of the points that converged before are unchanged to the printed digits (tt range 1: K 48.797 kHz/uA, excess phase -0.9529 degrees, before and after). Runs: `signoff sim signoff/integrator.toml integrator_k --corner C` with and without `--schematic`, and `signoff run signoff/integrator.toml`. The tests of the diagnosis were hand runs of the deck as signoff writes it, limited to the 1 uA point.

The latch is the cell's real zero state, the one the preset (IPRE, REL) guards against in the oscillator, so a bench that asks for an operating point with REL released is always one Newton path away from it. If the deck latches again after a change to the cell, take the new running state from a DC sweep of IO2 and update these values.

## The IO2 pin at ss_cold

Once MDO and MCO were split into two stacks a half (see the note on stack centroids), the first point of the bench (range 1, IO2 = 5 uA) latched at ss_cold on the extracted cell, and no earlier point was there to retry from. The schematic converged, and hand runs of the deck showed that the running state exists on the extracted netlist too: started from the schematic's operating point it converged at once. Setting the inner nets of the multiplier, the square-root cell or the stack middles to their ss_cold values did not help, and neither did the running state of the 1 uA point. Only the IO2 pin mattered. Its nodeset of 0.56 V is the input diode at 1 uA and tt, while at 5 uA and ss_cold the pin sits at 0.737 V, and with that value alone the point ran.

The diode sets the pin voltage whatever state the cell is in, so the latched op already holds the right value. The deck now records v(io2) after every op and starts the IO2 pin there on each retry. In the run below the ss_cold point latched once and ran on the retry, and tt and ff_hot ran at the first try as before. Runs: hand runs of the ss_cold deck as signoff writes it, then `signoff sim signoff/integrator.toml integrator_k --corner ss_cold --samples 0` and `signoff run signoff/integrator.toml -j 2` on the redrawn stacks.
