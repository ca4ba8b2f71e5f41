# brodem_decide: latch input overdriven by the stored charge

## What failed
With the comparator inverter driving the latch pass gate directly, data followed the previous value (deck tb_tt_tt_0.cir, tt). When capture rose, the inverter output jumped to 0.7 V while its input still read a low comparator node.

## Cause
The inverter runs on nanoamps near the reset level and cannot hold its output against the charge on the latch store node.

## Fix
The latch is now fed by a static inverter behind the decision detector, which swings rail to rail.
