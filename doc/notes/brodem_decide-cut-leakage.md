# brodem_decide: tail leakage in power-down at ff_hot

## What failed
In power-down at ff_hot the cell drew 64 nA, 44 nA above the feed (deck tb_Rff_hot_ff_0.cir, ff_hot).

## Cause
The tail cut was a pfet_01v8_lvt at L = 0.35. In power-down the pair drains are pulled to ground, so the cut sees the full 1.35 V across it, and drain-induced barrier lowering at 70 C let 37 nA through with its gate at vdd.

## Fix
The cut is now W = 2, L = 2. Power-down current at ff_hot is 29.7 nA, of which 20 nA is the feed.
