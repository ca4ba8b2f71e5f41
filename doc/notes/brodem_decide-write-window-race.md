# Decision path: write window shorter than the detector under mismatch

The threshold bench at tt, fast range, mismatch sample 8 stopped in the trim procedure: every
symbol of the offset sweep, with held values from -18.8 to +23.0 mV, was read as a zero, so the
sweep could not bracket the offset. ff_hot, fast range, sample 8 stopped the same way. Other
samples at the same corners decided normally.

We reran that sample's offset transient with the decision block's inner nodes saved. For a held
+23 mV the comparator regenerated the right way (cmpp 0.54 V, cmpn 0.02 V by capture), but its
high side stops near 0.55 V, so the detector's nfet is weak and decn falls slowly. The `one`
output, whose inverter trips near 0.4 V, rose only about 40 ns after capture opened. The write
window, which closed a fixed delay after capture rose (a long-L inverter and 20 fF), had already
closed 10 ns after capture rose, so data kept its power-up zero through the whole run.

## Cause

The high side of the comparator cannot rise above the tail of its pfet pair, which sits one
source-gate drop above the holds. In these samples the integrator's output common mode, and so
the holds, sat at 0.16 V to 0.2 V instead of vref (see the note on the low hold common mode), so
the high side stopped at 0.4 V to 0.55 V. An nfet gate at that level is a weak and corner-bound
detector, and the write cutoff raced it.

## Fix

- The write window is now capture and resolve, the whole capture slot of the pulse generator. The
  delay cell inside the block is gone.
- The detector is a clocked sense latch, held discharged while write is low and fired by write.
  It reads the comparator's low side, which the nfet load pulls near vss at every corner, through
  standard-vt pfets, and resolves once to the rails a few ns after capture rises. Because it only
  looks once the comparator has had its regeneration slot, an early tip can no longer reach data,
  and an undecided comparator still gives exactly one decision.
- Each way has two inverters, so set and reset never conduct together while both sense outputs
  rise before the latch splits them.
- The data latch is driven both ways: the set also pulls store up and the reset pulls storeb up
  through pfet stacks. With the old weak latch pfet alone, a zero reached data 31 ns after capture
  rose at ss_cold, only 23 ns before valid. It now takes 8 to 12 ns.

A first sense latch read the high side through lvt nfets. It decided at tt, but at ss_cold with a
0.6 V hold common mode data moved 26 ns to 63 ns after capture rose, and a +0.3 mV decision came
out wrong: the falling drain of the winning input pulls its own gate (the high side, held only by
the pair current) down through the gate-drain capacitance. Read through pfets, the winning gate is
the low side, which its load nfet holds.

## Results

Block testbench (pulse generator and decision block, holds driven from 20 kOhm and 1 pF, 19
symbols at 4 us with held values from ±0.1 mV to ±100 mV, no mismatch):

| Corner, hold common mode | Wrong decisions at 0.1 mV or more | Data edge after capture rises |
|---|---|---|
| ff_hot, 0.15 V | 0 | 1 to 2 ns |
| ff_hot, 0.2 V | 0 | 1 to 3 ns |
| ss_cold, 0.6 V | 0 of the last 17 | 9 to 16 ns |

At ss_cold the first two symbols came with the holds near 1.04 V from the supply ramp, the
comparator did not leave balance, and data stayed low. Every variant of the block did the same
in this testbench. The whole-macro startup bench at ss_cold has no such error.

Whole macro, schematic core unless the row says otherwise. Threshold rows give the trimmed code and
the threshold after a 40% and after a 60% symbol. The threshold runs used the CI run's headers
directly, so the sample's mismatch is drawn on the changed netlist.

| Bench | Corner, range, sample | Result |
|---|---|---|
| function | tt, slow and fast | 0 errors, regenerated difference at capture at least 826 mV (slow) and 749 mV (fast) |
| startup | tt, ss_cold and ff_hot, both ranges | 0 errors |
| threshold | tt, fast, sample 8 | code 15, 49.43% after both histories (41.29% at code 8) |
| threshold | ff_hot, fast, sample 8 | code 13, 49.61% and 49.46% (42.73% and 42.58% at code 8) |
| function, extracted core | tt, slow and fast | 0 errors, regenerated difference at capture at least 841 mV (slow) and 736 mV (fast) |
| startup, extracted core | tt, ss_cold and ff_hot, both ranges | 0 errors |
| threshold, extracted core | tt, fast, sample 8 | code 12, 49.53% and 49.23% (45.22% at code 8) |
| threshold, extracted core | ff_hot, fast, sample 8 | code 11, 50.75% and 50.45% (46.81% at code 8) |

In these runs data changed 1 ns to 8 ns after capture rose, at least 30 ns before valid, and once
at most per decision. In the whole macro at tt on the function bench's pattern the block draws
80 nA in the slow range and 92 nA in the fast range, against 81 nA and 99 nA before, both with its
20 nA feed.
