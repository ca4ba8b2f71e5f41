# Decision path: write window shorter than the detector under mismatch

The threshold bench at tt, fast range, mismatch sample 8 stopped in the trim procedure: every
symbol of the offset sweep, with held values from -18.8 to +23.0 mV, was read as a zero, so the
sweep could not bracket the offset. Other samples at the same corner decided normally.

We reran that sample's offset transient with the decision block's inner nodes saved. For a held
+23 mV the comparator regenerated the right way (cmpp 0.54 V, cmpn 0.02 V by capture), but its
high side stops near 0.55 V, so the detector's nfet is weak and decn falls slowly. The `one`
output, whose inverter trips near 0.4 V, rose only about 40 ns after capture opened. The write
window, which closes a fixed delay after capture rises (a long-L inverter and 20 fF), had already
closed 10 ns after capture rose, so data kept its power-up zero through the whole run.

The window is a race between two slow paths, and mismatch moves both. It is not mended yet. The
fix belongs with the comparator and detector: a regenerated high side near the rail (or a detector
that reads the difference with more gain), and a write window set by the pulse generator's own
slots rather than by a delay cell inside the block. Until then the threshold rows stand in the
pending list with this cause.
