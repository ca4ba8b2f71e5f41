# brodem_decide: input offset above target

## What failed
Eight tt_mm seeds (seeds 1 to 8, decks tb_mctt_tt_mm_1.cir to tb_mctt_tt_mm_8.cir, tt) gave offsets of -4.9, -1.0, 4.9, 8.8, 10.8, -4.9, -2.9 and 4.9 mV on a 2 mV input ladder. That is a sigma of about 6 mV against a 3 mV target.

## Cause
The cross-coupled nfet loads (W = 1, L = 1) contribute about 5 mV at the input, because their transconductance is slightly above that of the pair. The pfet pair (W = 8, L = 4) adds about 2.7 mV. Doubling the load area roughly doubles the node capacitance and the regeneration time, which is already at the 100 ns limit.

## Status
This is still open. The threshold trim can absorb an offset of this size, but the block does not meet its own figure.
