# muldiv: level shift in the E loop oscillated

To keep both ME and the shunt MT saturated we tried a source follower between the drain of ME and the gate of MT (2/1 um follower, biased by a 0.3/1 um copy of MT). The block bench still gave the right DC transfer, but the loop of ME, the follower and MT rang at rest: the drain of ME swung 0.75 V peak to peak and X 0.11 V in the transient of the muldiv_transfer bench (tt, schematic). The oscillator's startup bench then ran for more than 15 minutes instead of 80 s, because the solver followed the ringing.

The drain of ME and the follower's output are both high-impedance nodes inside one loop, so the loop has two low poles and no compensation. We removed the follower and drive MT from the drain of ME again, as in the first cut. With the wide ME (see the headroom note) the old conflict is small enough that a narrow, long MT (0.6/4 um) keeps ME saturated and leaves MT itself in triode, which is harmless.

Figures are from direct runs of the muldiv_transfer and startup decks under `signoff sim` in a scratch copy (tt, schematic).
