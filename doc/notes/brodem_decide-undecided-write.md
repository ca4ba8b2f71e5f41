# brodem_decide: runt on data when the decision is still open at capture

## What failed
In the whole-macro pattern bench at tt, fast range, a 50% symbol at the trimmed code held only +2.06 mV, which drooped to +1.0 mV during regeneration. At the rise of capture, 175 ns after sample fell, the comparator was only 0.11 V apart (0.508 V against 0.398 V). data fell to 0 as capture opened, came back to 1 about 44 ns later and settled exactly as valid rose. That is a runt inside the capture slot, and data was not stable 20 ns before valid.

## Cause
The latch was a transparent pass gate fed by one inverter behind the detector, and an undecided detector (both outputs precharged high) reads as a zero. Any decision that was not complete at the rise of capture therefore passed through zero first. Nothing stopped a late decision from moving data just before valid either. Near the trimmed threshold the comparator offset cancels most of the held value, so this case is the normal one for a marginal symbol, not a rare one.

## Fix
- The detector now drives two outputs through low-trip inverters (weak pfet, trip near 0.4 V): one, when decn is well below the common droop of both sides, and zero, when decp is. An undecided detector gives neither.
- The latch is static and is set by one and reset by zero through two-high nfet stacks that overpower its weak pfets (L = 0.5), only while write is high. With neither decision it keeps the last value.
- write is capture and resolve and early. early falls a fixed delay after capture rises (an nfet of L = 8 discharging 20 fF), so the write closes 11 ns after capture rises at tt, 20 ns at ss_cold and 7 ns at ff_hot. A decision that is still open then is dropped, and data keeps its last value instead of moving just before valid.
- storeb's capacitor goes to vdd, so a supply ramp leaves data low.

## Results
Block testbench, real pulse generator and bias block in the loop, holds driven through the sample switches from 20 kOhm sources with 1 pF, 31 symbols at 4 us with held values of 0, ±0.005, ±0.01, ±0.02, ±0.1, ±0.5, ±1, ±2 and ±100 mV in mixed order.

| Corner | Data edges | Edge after capture rise | Edge before valid (least) | Wrong decisions at 0.1 mV or more | Supply current incl. 20 nA feed |
|---|---|---|---|---|---|
| tt | 18 | 1 to 14 ns | 53 ns | 0 | 99 nA |
| ss_cold | 16 | 3 to 27 ns | 51 ns | 0 | 87 nA |
| ff_hot | 16 | 1 to 3 ns | 52 ns | 0 | 118 nA |

Every decision changed data at most once, and no two data edges were closer than 3.98 us. Held values of 0.02 mV and less, and exactly 0 mV, either kept the previous value or changed it once inside the write. The supply current is above the 60 nA of the budget. Most of it is the comparator tail (four times the feed), which was not changed here.

In the whole macro at tt the function bench gave 0 errors and 0 data edge errors in both ranges (regenerated difference at capture at least 813 mV). The pattern bench gave 0 decision errors and 0 data edge errors in both ranges at codes 9 (slow) and 13 (fast), with 1.03 uW and 3.22 uW. Its one error in each range is an extra strobe, which comes from the pulse generator during the supply ramp and not from this block.

We also tried gating each decision with the other side (a NOR of its own detector output and the other side's low-trip inverter). At tt it gave a runt at 0.01 mV and left one and zero high together for longer, so it was dropped.

## Open points
- When the comparator stays balanced (exactly 0 mV), both detector sides droop together to about 0.3 V at tt, so one and zero were both high for a few ns after the write had closed. Inside the write this would drive set and reset at once.
- The capture pulse in the block testbench is wider (67 ns at tt) than in the whole macro (48 ns), so the whole-macro benches are the reference for the margin before valid.
