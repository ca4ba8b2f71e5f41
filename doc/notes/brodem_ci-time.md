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

A cheaper trim bench was tried on ab6e47b and dropped before CI: two symbols a code in place of
three (35 symbols in place of 54, which would have cut the trim fault's run, the longest fault,
by a third), with the code switched inside the dump just before the first trial. Its fast-range
largest step read 1.45% and 1.53% in two runs that differed only in the number of start-up
symbols, against 1.37% with a settling symbol a code, so the trial right after a switch is not
good to 0.1% and the settling symbol stays.

## Where the 4,417 s went

From the file times of the CI run on 764f5e8:

- brodem's specification check, 3,788 s. The threshold bench's 48 runs averaged 487 s (tt slow),
  382 s (tt fast), 579 s (ss_cold slow), 389 s (ss_cold fast), 466 s (ff_hot slow) and 353 s
  (ff_hot fast) with eight at once, about 354 CPU-minutes, 44 minutes of the whole machine. A fast
  symbol costs about 10 CPU-s and a slow one about 13 CPU-s there, against 7.7 and 11.1 assumed
  when the 36-symbol budget was set. The other benches ran in the threshold bench's tail, and the
  model bench's six runs (330 to 455 s) started last and ended the check.
- brodem's three faults, 614 s, one after another: the calibration bench, the function bench at
  tt (3.5 minutes) and the trim bench at tt (6.5 minutes).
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

## What is left

The budget needs about 14 minutes more. The parts that remain, each measured only as above:

- The trim fault's run (6.5 minutes, two cores busy): a trim bench that reads one trial a code
  and takes the held value's slope in duty once, since the trim current raises one ramp and
  lowers the other and leaves their sum, which sets that slope, nearly unchanged; or a cheaper row
  for the fault to fail, if one the fault really moves exists.
- The threshold bench: code 8's two trials (four symbols of round 1) where the trimmed code is
  not 8, the settling symbol and start of the offset sweep's own transient, which could open
  round 1, and the repeated trial of a moved pair (the pair's inner trial is the outer one of the
  pair before). Together about 3 to 5 symbols a run, some 10% of the bench.
- A bench that drives ngspice through its shared library and stops a transient once the
  decisions it needs are known, which would end most rounds early.
