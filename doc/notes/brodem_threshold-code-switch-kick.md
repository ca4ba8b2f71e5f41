# Threshold bench: the trim code's switch kicked a held value that was read

## Failure

In .ci/run on clean clones of d1b61e3 and d6a038b the threshold bench stopped at tt, slow range,
on samples 1 and 6 with "the held value falls with duty", and fell back to the bracketing search on
several slow-range samples. `signoff sim signoff/brodem.toml threshold --corner tt --samples 8 --at
range=0` on d6a038b gave the same: on sample 1 (trimmed code 7) the interpolation trials held
+0.22 mV at 49.59% and -0.03 mV at 50.79%, on sample 6 (code 5) the same pattern, and on sample 8
(code 7) the pair interpolated to about 56% and the confirmation fell back to the search.

## Cause

A round plays every trial of one code, then the next code in ascending order (the trimmed code,
then code 8, whose threshold is printed only). The next code was switched 100 ns after the falling
edge that ends the previous code's last trial, and that trial is sampled 350 ns after the same edge
(tt). The trim bits' switching couples into the integrator's summing nodes: a trace of the held
value (scratch deck, tt, slow range) moved by about 8 mV when the code went from 7 to 8, where all
four bits switch, and by about 2 mV where one bit switches. So whenever the trimmed code was below
8, its upper interpolation trial (the one after the 60% symbol, played last) carried the kick,
which is larger than the 7.7 mV between the two trials. At code 8 and above nothing followed the
trimmed code and the fault did not show, which is why it appeared only on some samples.

The same traces measured the effect the bench was built around: the held value after a 40% and
after a 60% symbol differed by 0.3 to 1 mV, the first symbol after the start was 20 to 30 mV off,
the second 1 to 3 mV and the third within 0.3 mV, and a code switch had settled one symbol later.

## Fix

A later code now switches 100 ns after the falling edge that ends its own first history symbol.
That edge's sample belongs to the history symbol, whose held value is not read, and the dump that
follows clears the kick before the first trial of the new code integrates. The rounds keep their
settling 50% symbol. tests/test_threshold_rounds.py checks that every switch lands on a history
symbol and that no trial of one code lies on the other side of a switch; the old schedule fails it.

The model's core deck switches the same way, but only the last code's sample is read there (code
8, for the settling at sample), so no kick falls on a read value; the slope transient of the trim
procedure already gave code 0 a third symbol for the same reason. The trim bench (benches/trim.sp)
switched 1 us after an edge, inside the dump, and now switches 420 ns after the edge, after sample
has fallen (350 ns at tt) and inside the dump (398 ns to 587 ns at tt).

## Result

The same `signoff sim` command with the fix gave a threshold on all eight samples, none through
the bracketing search: trimmed codes 5 to 9, trimmed threshold 49.43% to 50.76% (the confirmed
bracket's far edge), code 8 at 49.20% to 53.33%, two rounds on seven samples and three on sample 5
(one shifted confirmation). Each run took about 9 minutes beside seven others.
