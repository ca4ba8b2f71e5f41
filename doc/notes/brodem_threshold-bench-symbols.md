# Threshold bench: the cost in symbols

The CI run on dc9508f took 7,575 s on 8 cores, and a run of .ci/run that is still going after
120 minutes does not land. A symbol of the extracted macro costs about 8.5 CPU-s whatever the
maximum step, so the cost is the number of symbols. The threshold bench's 48 runs took about
70 symbols each: the trim procedure's slope transient (7) and offset sweep (14), then a
bracketing search after a 40% and a 60% symbol at the trimmed code and at code 8, two to four
rounds of trials of two symbols each.

## Fix

- The trim procedure's offset sweep is five symbols centred on the prediction (after one to
  settle), and a further five are run outward only where every decision came out alike, at most
  three times (about +/-54 mV of offset in the fast range).
- At the trimmed code the bench takes the held value of two trials 1.2% apart around the
  prediction, the lower after a 40% symbol and the upper after a 60% symbol, and interpolates the
  pair to the comparator's level from the trim procedure. One trial 0.25% either side of that
  duty, after each history, must then decide 0 and 1. A pair that misses on one side is moved 0.5% that way once, and a second miss
  hands the key to the bracketing search, whose limit still prints the end of its range. The bench
  prints the confirmed bracket's edge farther from 50%, so a pass holds for every threshold inside
  the bracket. Code 8 is printed only and takes two trials after a 40% symbol, interpolated.
- A later code in a round opens on its first history symbol, so a round carries one settling
  symbol in place of one a code.
- That is 8 + 6 + 9 + 9 = 32 symbols a run where every confirmation holds at once.

The model bench takes its transistor threshold at code 8 the same way, interpolated to the
comparator's level of its own decision-block deck. It prints the interpolated difference and, as
threshold_error_pct, the distance from the model to the confirmed bracket's far edge.

The trim bench gives each code three symbols in place of four: a 45% symbol to settle the code,
then the 45% and 55% trials, both after a 45% symbol of their own code. That is 54 symbols in place
of 70. `signoff sim signoff/brodem.toml trim --corner tt` on f3cf7fd gave steps of 1.153% to
1.364% and spans of 18.02% (slow) and 19.03% (fast), against 1.139% to 1.385% and 18.01% from the
four-symbol deck in the CI run on dc9508f. The deck no longer prints memory_pct, which needed the
fourth symbol.

## First runs

`signoff sim signoff/brodem.toml threshold --corner tt --samples 2` on bbc68e7 (extracted core,
the circuit of dc9508f), where each history still had a pair of its own, confirmed every trimmed
threshold in the second round, and one of the four offset sweeps was widened once. The pairs after
the two histories put the threshold 0.02% to 0.07% apart, well inside the confirmation's 0.25%,
so the pair was then shared between the histories:

| Range | Sample | Code | Interpolated, after 40% and 60% | Printed edge | Code 8 |
|---|---|---|---|---|---|
| slow | 1 | 9 | 50.65%, 50.58% | 50.90% | 49.00% |
| slow | 2 | 9 | 50.38%, 50.36% | 50.63% | 48.87% |
| fast | 1 | 14 | 49.63%, 49.56% | 49.31% | 41.96% |
| fast | 2 | 12 | 50.47%, 50.44% | 50.72% | 45.20% |

The trim procedure's predictions at the chosen code lay within 0.07% (slow) and 0.4% (fast) of
the interpolated thresholds. A slow-range run took about 7 minutes and a fast-range run about
4 minutes of one core, with the other designers' runs sharing the machine.

The steering shift and the dead time are parted by the held values of 50% symbols at code 0 and
code 8, whose down slopes differ by only 19%, so in the slow range the two figures come out large
and nearly cancel (sample 1: t_d 2,701 ns and t_s 1,208 ns, whose single-dead-time equivalent
t_d - 2 t_s is 285 ns). The fit passes through both held values exactly, so the predictions between
and beyond them stay as good as the straight line in trim current that the procedure assumes.
