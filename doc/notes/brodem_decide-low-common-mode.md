# Decision path: no regeneration at a low hold common mode

The threshold bench at ff_hot, slow range, samples 2 and 4 gave thresholds that depended on the
symbol before the trial: 57.5% after a 40% symbol and 43.9% after a 60% symbol (sample 2), 56.6%
and 40.1% (sample 4). Every other sample and corner kept the two histories within 0.8%.

## Cause

The decision leaned towards the previous one because data kept its last value. In the CI run's
search transients of sample 2 the holds sat at a common mode of 0.18 V to 0.19 V, because the
integrator's output common mode was that far below vref in this sample. The comparator's pfet
pair then has its tail at only about 0.45 V, while the cross-coupled nfet loads reset the
comparator nodes to 0.43 V. With a few tens of mV across it the pair is in triode, its output
conductance swamps the loads' regeneration, and the comparator stays near balance. A held
+89 mV still left the nodes at 0.48 V and 0.17 V when capture rose, a -20 mV symbol left them
within 1 mV of each other, the detector did not fire inside the write window, and data kept the
previous decision. Only symbols far from the threshold were written, which is the history
dependence the bench measured.

Across the 48 CI runs the holds' common mode in the search ranged from 0.16 V to 0.59 V by
sample. The low samples are exactly the failing ones: ff_hot slow samples 2 and 4 (0.19 V and
0.20 V), and tt and ff_hot fast sample 8 (0.17 V and 0.16 V in our reruns). The spread itself
belongs to the integrator's common-mode loop. The decision path has to work over it.

The block testbench reproduced it without mismatch. At ff_hot with the holds at 0.15 V the old
comparator, read by the new sense latch, reached only 28 mV of difference by capture for ±100 mV
held, and 5 of 19 decisions were wrong.

## Fix

- The cross-coupled loads are nfet_01v8_lvt at W 2, L 0.5 instead of nfet_01v8 at W 1, L 1. The
  lower threshold and four times the W/L drop the reset level to about 0.30 V at ff_hot, below
  the tail, while the gate area, and so the node capacitance and regeneration time, stays the
  same.
- Every decision is now written by the sense latch at capture (see the note on the write window),
  so a slow decision can no longer leave the previous value in place.

We also tried the loads at W 1, L 1 in lvt (reset level 0.33 V, 20 mV of difference for ±5 mV and 5 of 19 wrong at 0.15 V), at W 4,
L 0.25 and at W 4, L 0.5. The last two regenerated no better than W 2, L 0.5 at 0.15 V.

## Results

Block testbench at ff_hot, no mismatch, 19 symbols from ±0.1 mV to ±100 mV:

| Hold common mode | Comparator difference at capture, ±1 mV held | Wrong decisions |
|---|---|---|
| 0.15 V | 63 mV | 0 |
| 0.2 V | 303 mV | 0 |

In the whole macro at ff_hot, fast range, sample 8 (holds at 0.16 V) the comparator now reaches
0.37 V against 0.01 V by capture for held values of 15 mV to 24 mV, where it stayed within 15 mV
of balance before. The threshold bench, run directly with the CI headers (the mismatch draw of
the decision block differs from the CI run's, because its devices changed):

| Corner, range, sample | Code | After a 40% symbol | After a 60% symbol | Code 8, both histories |
|---|---|---|---|---|
| ff_hot, slow, 2 | 9 | 49.76% | 49.84% | 48.62% |
| ff_hot, slow, 4 | 8 | 50.12% | 50.12% | 50.12% |
| ff_hot, slow, 2, extracted core | 8 | 50.22% | 49.92% | 50.22% and 49.92% |
| ff_hot, slow, 4, extracted core | 8 | 50.52% | 50.22% | 50.52% and 50.22% |

With the extracted core the search closes its bracket at the trimmed code to 0.3%, which is the
whole of the difference between the two histories there.

The holds still sit at 0.18 V to 0.19 V in sample 2, so the integrator's common mode is unchanged
and is now tolerated rather than mended.
