# CI time: over the 60-minute budget

.ci/run must end inside CI's 120 minutes to land, and the budget is 60 minutes on 8 cores (the
specification aims at 30). A symbol of the extracted macro costs the same whatever the maximum
step, so the work is counted in simulated symbols.

## Attempts

| Run of .ci/run on a clean clone | What changed | Time |
|---|---|---|
| dc9508f | threshold bench: bracketing search after two histories at two codes, about 70 symbols a run | 7,575 s |
| d1b61e3 | about 32 symbols a run: two trials interpolated to the comparator's level, confirmed by a decision either side; five-symbol offset sweep | about 5,100 s until brodem's verdict (brodem_core not reached); eight slow-range runs fell back to the search at 20 to 26 minutes each |
| d6a038b | the model bench's comparator sweep mended | over 7,200 s, cut off in brodem_core after brodem's verdict; five threshold runs gave no value |
| 764f5e8 | a round switches the trim code 1 us into the new code's first history symbol, so no switching kick lands on a held value that is read (the note on the code switch's kick) | 4,417 s, every row met, no slow-range run in the search |
| d009aee | the trim procedure (seven slope symbols and the offset sweep) in one paused transient and every round of a threshold run in a second (brodem/live.py); code 8 one trial; the trim bench 42 symbols in place of 54 | 4,392 s: specification check 3,636 s, faults 739 s |

A cheaper trim bench was tried on ab6e47b and dropped before CI: two symbols a code in place of
three (35 symbols in place of 54, which would have cut the trim fault's run, the longest fault,
by a third), with the code switched inside the dump just before the first trial. Its fast-range
largest step read 1.45% and 1.53% in two runs that differed only in the number of start-up
symbols, against 1.37% with a settling symbol a code, so the trial right after a switch is not
good to 0.1% and the settling symbol stays.

## Where the 4,417 s went on 764f5e8

From the file times of the CI run on 764f5e8:

- brodem's specification check, 3,788 s. The threshold bench's 48 runs averaged 487 s (tt slow),
  382 s (tt fast), 579 s (ss_cold slow), 389 s (ss_cold fast), 466 s (ff_hot slow) and 353 s
  (ff_hot fast) with eight at once, about 354 CPU-minutes, 44 minutes of the whole machine. A fast
  symbol costs about 10 CPU-s and a slow one about 13 CPU-s there, against 7.7 and 11.1 assumed
  when the 36-symbol budget was set. The other benches ran in the threshold bench's tail, and the
  model bench's six runs (330 to 455 s) started last and ended the check.
- brodem's three faults, 614 s: the calibration bench, the function bench at tt (3.5 minutes)
  and the trim bench at tt (6.5 minutes). This note first said they ran one after another; the
  CI run on d009aee shows all three fault folders started in the same second, so they run side by
  side and the longest sets the time.
- brodem_core, pytest and the layout script, under half a minute together.

One fast-range round of five symbols (tt, sample 2, round 1 of the CI run, 25.5 us), run alone
with `rusage all`, took 48.7 s: 1.7 s to read and expand the netlist, 2.1 s for the operating
point, then 6,900 time points (5,448 accepted, 1,452 rejected) and 28,008 Newton iterations, four
a point, of which loading the devices took 30 s (about 1.1 ms an iteration for the macro's 661
transistors). The fixed cost of a transient is therefore small; the cost is the iterations at the
edges and strobes, which is why a fast symbol costs nearly as much as a slow one.

The same round with ngspice's device bypass (`.option bypass=1`) took 35.9 s in place of 47.4 s,
but the held value of its first trial moved from -3.57 mV to -2.93 mV (0.1% of duty) and the
settling symbol's from +28.5 mV to -5.2 mV, so the start-up path depends on it; it was not
taken, and the first trial's dependence on the solver stands in signoff/pending, not yet traced.

## Where the 4,392 s went on d009aee

From the file times of the CI run on d009aee:

- brodem's specification check, 3,636 s. The threshold bench's 48 runs took 280 CPU-minutes
  (36 minutes of the machine), a fifth less than the 354 before, with means of 420 s and 277 s at
  tt, 485 s and 290 s at ss_cold and 397 s and 227 s at ff_hot (slow and fast range). A run is now
  12 trim symbols and 15 round symbols with two operating points; 37 runs confirmed in their second
  round, 10 moved a pair once and one searched.
- signoff starts the benches in the order of the locked rows, so the model bench (model_agreement
  is the fifteenth row) started 46 to 49 minutes into the check, and its six runs took 352 to
  635 s. From minute 51 the machine was no longer full, and the last model run (ss_cold, slow
  range, whose pair after the 60% symbol fell back to the search) ran alone for its last four
  minutes: about 46 core-minutes idle, close to six minutes of the check.
- The three faults, 739 s side by side: the trim bench's slow range under the trim-leg fault took
  736 s and its fast range 523 s, with only four simulations on the machine, where the same deck
  without the fault took 596 s and 424 s in the specification check with all eight cores busy, and
  a helper's run of the faulted deck had taken 454 s. That difference was not traced. The function
  bench under its fault took 334 s.

The cut in the threshold bench (about 74 CPU-minutes, over nine minutes of the machine) was
mostly lost to the model bench's tail and the slower fault run, so the whole run fell by only 25 s.

## What is left

The budget needs about 13 minutes more on this run's figures. The parts that remain:

- The model bench's tail: its runs start last and run alone. Its block decks take 230 to 300 s a
  run before its rounds start (timing 65 to 87 s, core about 110 s, four decision-block sweeps
  about 100 s); comparator sweeps played in one paused transient, and rounds that move fewer
  pairs, would shorten the longest runs.
- The faults: the trim bench's slow range is the longest fault, and why it ran slower under the
  fault than in the specification check is not known.
- The threshold bench: an offset sweep that stops once its decisions change (about two symbols a
  run), and at tt a rounds transient that plays on from the trim transient (one operating point
  and one settling symbol on 16 runs).
- Device bypass, which took a quarter off a round but moved held values (above).

## Measured after the run on d009aee

- Where a symbol's time goes. In a 28 us fast-range record of the extracted macro (tt, sample 1,
  run alone, 5,865 accepted and 1,531 rejected time points) the quiet ramps took the 10 ns
  maximum step, 100 points a microsecond, and each falling edge with its strobes (slicer, sample,
  comparator, dump, capture) about 450 points in half a microsecond, at a median step of 0.35 to
  0.45 ns. The slow-range trim deck at tt took 86,820 accepted points for its 677 us, 128 a
  microsecond, so about three quarters of a slow symbol's points are the 10 ns floor.
- Parts of the netlist. The same record took 55 s with the extracted core, 46 s without its 1,507
  wiring capacitors, 47 s without its 52 dummy transistors (drain, gate and source on one net) and
  40 s with the schematic core; none of these is a change to make, but they place the cost in the
  devices and the wiring the layout draws.
- Keeping only the read vectors (`.save`) took 51.0 s against 54.7 s for that record, with the same
  time points; every deck of the whole macro now does so.
- Device bypass (`.option bypass=1`) took 38.2 s against 50.2 s, but the held values moved by 25 mV
  in the first symbol after the operating point, 1.9 mV in the second and 0.13 to 0.32 mV in the
  three after, so it stays out, as before.
- ngspice's iteration limit (`.option itl4=30`) left the iterations and time points unchanged: the
  rejected points fail the truncation-error test, not Newton's.
- The trim-leg fault does not slow the trim deck. Its slow-range deck and the unfaulted one, run
  side by side on the CI run's netlists, took 456 s and 446 s with 287,063 and 287,264 iterations;
  the 736 s of the fault run against 596 s in the specification check came from the machine.
- A replay of the CI run's schedule (each run's time from its files, started in the CI run's
  order on eight workers) gives the check's 3,633 s against the 3,636 s measured, so the order of
  the locked rows and each run's length set the check's time.

## Cuts after the run on d009aee

- The trim procedure's offset symbols are placed one at a time (doc/notes/brodem_paused-transients.md):
  two where the offset is within about 1.5 mV and one more for each 3.2 mV beyond, against five
  (ten where the sweep widened).
- At tt the threshold bench's rounds play on in the trim transient.
- The model bench's transient of the whole macro measures the timing on three symbols in place of
  a five-symbol deck, and its rounds play on in it with the first history already under way.
- Every deck of the whole macro keeps only the vectors it reads.
- Tried and dropped: short symbols before the trim bench's trials (a bias of the code 7 to 8 step,
  doc/notes/brodem_trim-bench-symbols.md) and the model's core measured in the whole macro (its
  inputs must come from block benches, doc/notes/brodem_paused-transients.md).

`signoff sim` of the threshold bench with eight samples (eight or nine simulations on the machine,
as in CI) took 262 s a run on average at tt in the fast range, against 277 s in the CI run on
d009aee, and 371 s at ss_cold in the slow range, against 485 s, with the same codes and fits.

## Leads taken

After the run on 764f5e8 this note listed three leads: a trim bench with one trial a code and the
held value's slope in duty taken once, fewer threshold symbols (code 8's second trial, the offset
sweep's own transient, the rounds' settling symbols), and a bench that drives ngspice through its
shared library. All three went into d009aee (doc/notes/brodem_trim-bench-symbols.md,
doc/notes/brodem_paused-transients.md).
