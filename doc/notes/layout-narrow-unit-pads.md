# layout: Metal2 pads on the narrowest units

The re-tuned multiplier has units of 0.3 um (XMZC) and 0.32 um (XMCA, XMDA and their B twins). The kit cell's source and drain stripes are then 0.24 and 0.26 um long, and the 0.4 um wide Metal2 pad that the script adds to each stripe fell under the minimum Metal2 area (M2.d, 0.144 um2), ten errors in all.

Making the pads 0.5 um tall moved their corners to within 0.2 um of the Metal2 gate heads above and below the stripe (M2.b, 0.21 um). The pads of units narrower than 0.5 um are now widened instead, to 0.75 um away from the gate, and keep the height of the stripe. Units from 0.5 to 1 um keep the 0.4 um pad.
