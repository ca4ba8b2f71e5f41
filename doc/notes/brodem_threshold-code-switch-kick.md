# Threshold bench: the trim code's switch kicked a held value that was read

## Failure

In .ci/run on a clean clone of d1b61e3 the threshold bench stopped at tt, slow range, on samples 1
and 6 with "the held value falls with duty" and fell back to the bracketing search on several
slow-range samples; on d6a038b five runs gave no value, tt slow sample 1 among them (the rest of
that run's output was not kept). `signoff sim signoff/brodem.toml threshold --corner tt --samples 8 --at
range=0` on d6a038b gave the same: on sample 1 (trimmed code 7) the interpolation trials held
+0.22 mV at 49.59% and -0.03 mV at 50.79%, on sample 6 (code 5) the same pattern, and on sample 8
(code 7) the pair interpolated to about 56% and the confirmation fell back to the search.

## Cause

A round plays every trial of one code, then the next code in ascending order (the trimmed code,
then code 8, whose threshold is printed only). The next code was switched 100 ns after the falling
edge that ends the previous code's last trial, and that trial is sampled 350 ns after the same edge
(tt). The trim bits' switching couples into the integrator's summing nodes: a trace of the held
value (a scratch deck on the tree of d6a038b, tt, slow range, not kept) moved by about 8 mV when the code went from 7 to 8, where all
four bits switch, and by about 2 mV where one bit switches. So whenever the trimmed code was below
8, its upper interpolation trial (the one after the 60% symbol, played last) carried the kick,
which is larger than the 7.7 mV between the two trials. At code 8 and above nothing followed the
trimmed code and the fault did not show, which is why it appeared only on some samples.

The same traces measured the effect the bench was built around: the held value after a 40% and
after a 60% symbol differed by 0.3 to 1 mV, the first symbol after the start was 20 to 30 mV off,
the second 1 to 3 mV and the third within 0.3 mV, and a code switch had settled one symbol later.

## Fix

A later code now switches 1 us after the falling edge that opens its own first history symbol.
By then the previous trial's sample has fallen and its dump and capture are over (sample falls by
430 ns and the dump ends by 690 ns at the slowest of the crossings run, and valid, which rises as
the dump ends, came by 684 ns at ss_cold in the CI run on 764f5e8), so the kick
lands on the history symbol's ramp, whose held value is not read, and the trim current has the
rest of that symbol to settle before the new code's first trial. The rounds keep their settling
50% symbol. tests/test_threshold_rounds.py checks that every switch opens on a history symbol with
every trial of each code on its own side, and that the switch time falls after the latest strobe
and inside the history symbol; the old schedule fails both.

A first fix switched 100 ns after the edge that ends the history symbol, so the first trial of
the new code integrated right after the switch. A trim deck built the same way (the code switched
420 ns after an edge, inside the dump, with the 45% trial next) moved code 1 by 0.074% in the fast
range at tt between two runs that differed only in the number of start-up symbols, while no other
code moved by more than 0.025%, and its largest fast-range step read 1.45% and 1.53% in those two
runs, against 1.37% from the trim bench with a settling symbol a code in the CI run on d1b61e3
(`signoff sim signoff/brodem.toml trim --corner tt` on ab6e47b with the changed deck, not kept).
The trial right after a switch is not to be trusted to 0.1%, so the trim bench keeps its settling symbol a code and the rounds switch a symbol early.

The model's core deck switches 100 ns after an edge, but only the last code's sample is read there
(code 8, for the settling at sample), so no kick falls on a read value; the slope transient of the
trim procedure gave code 0 a third symbol for the same reason.

## Result

With the 1 us switch, on af8e966 (extracted core, eight samples each, only the threshold bench):

| Command | Trimmed codes | Trimmed threshold (far edge) | Code 8 | Rounds |
|---|---|---|---|---|
| `signoff sim signoff/brodem.toml threshold --corner tt --samples 8 --at range=0,1`, slow range | 5 to 9 | 49.43% to 50.70% | 49.20% to 53.30% | 2, and 3 on sample 5 |
| the same run, fast range | 4 to 10 | 48.86% to 50.98% | 47.84% to 55.14% | 2, and 5 on sample 7 |
| `signoff sim signoff/brodem.toml threshold --corner ff_hot --samples 8 --at range=0` | 5 to 8 | 49.37% to 50.91% | 50.01% to 54.05% | 2, and 3 on sample 6 |

Every run gave a value. Samples 1, 4, 5 and 7 at ff_hot and sample 8 at tt, slow range, which fell
back to the search in the CI run on d1b61e3, and samples 1 and 6 at tt, which gave no value, now
confirm in two rounds. Only tt, fast range, sample 7 still fell back to the search, after 60% at
code 8: there the same 49.55% trial after a 60% symbol held 1.56 mV in one round and 0.71 mV in the
next (the symbols two back differed), and the comparator decided between 0.45 mV and 1.56 mV
against the 2.35 mV level of the offset sweep, so the 0.25% confirmation saw two answers. That
memory of 0.13% of duty lies far inside the row's limits; the search gave 49.50% there. A
slow-range run took 9 to 12.5 minutes beside seven others, a fast-range run 4 to 6.
