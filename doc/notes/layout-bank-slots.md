# layout: an empty slot in the capacitor block

Nine bank plates in rows of five leave one slot empty in the second row. The Metal5 sheet that joins the bottom plates and the TopMetal1 cover of the bank both ran across that slot, and over 72 um without a capacitor they broke the slit rules (Slt.c.M5 and Slt.c.TM1, 30 um at most).

Both are now drawn row by row. A short row's sheet and cover stop at its last plate, the first row's sheet runs on to the C_hi plates, and each cover below the first reaches 0.8 um into the row above, so the top plates of the bank stay one net.
