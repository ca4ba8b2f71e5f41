# CI time: inside the 60-minute budget, over the aim of 45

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
| e0b64d3 | offset symbols placed one at a time; at tt the rounds on in the trim transient; the model bench's rounds on in its timing transient; every macro deck keeps only the vectors it reads (section Cuts after the run on d009aee) | 2,982 s: specification check 2,517 s, faults 450 s, every row met |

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

## Where the 2,982 s went on e0b64d3

From the file times of the CI run on e0b64d3:

- brodem's specification check, 2,517 s, for 19,384 CPU-s of runs (26,497 on d009aee): threshold
  13,216 (17,508), model 1,691 (2,877), pattern 1,687 (2,465), startup 1,503 (2,022), trim 819
  (1,020), function 349 (457), the rest 118. The threshold bench's mean run times were 287 s and
  217 s at tt (slow and fast range), 386 s and 223 s at ss_cold and 319 s and 220 s at ff_hot.
  The startup bench, whose deck changed only by its save list, took a quarter less: keeping every
  node cost more under full load than the 7% measured alone.
- Every threshold run gave a value: 39 confirmed in their second round, 8 after one moved pair and
  one (ss_cold, slow range, sample 7) searched, as in the run on d009aee. The model bench's six
  runs took 243 to 326 s and confirmed every threshold in their second round; they started last,
  and the machine was no longer full for the check's last three minutes.
- The faults, 450 s side by side, set by the trim bench's slow range under the trim-leg fault
  (449 s); the function bench under its fault took 204 s.

## What is left

CI is inside the budget of 60 minutes, by ten minutes on this run, and over the plan's aim of 45
and the specification's 30. The parts that remain:

- The threshold bench, two thirds of the check's CPU time, is near the floor of its method: seven
  slope symbols, two to six offset symbols and 12 to 15 round symbols a run. Fewer symbols would
  mean a different method (fewer confirming trials, or code 8 without its own history symbol),
  which the plan does not allow.
- A slow-range symbol spends about three quarters of its time points on the 10 ns maximum step in
  its quiet ramps, which the simulation settings fix.
- The faults' time is the trim bench's slow range; short symbols before its trials were tried and
  biased the largest-switching step (doc/notes/brodem_trim-bench-symbols.md).
- The time of one commit's CI differs from machine to machine: CI's own measurements of the runs
  on 764f5e8 and d009aee were 4,043 s and 5,817 s, against 4,417 s and 4,392 s here, so ten
  minutes under the budget here is not a margin everywhere.

## Leads taken

After the run on 764f5e8 this note listed three leads: a trim bench with one trial a code and the
held value's slope in duty taken once, fewer threshold symbols (code 8's second trial, the offset
sweep's own transient, the rounds' settling symbols), and a bench that drives ngspice through its
shared library. All three went into d009aee (doc/notes/brodem_trim-bench-symbols.md,
doc/notes/brodem_paused-transients.md).

After the run on d009aee it listed the model bench's tail, the faults, an offset sweep that stops
once its decisions change and tt rounds played on from the trim transient. The last two went into
e0b64d3 with the model bench's rounds in its timing transient. The faults' time fell to 449 s
with the same trim deck, close to the 446 s it took outside CI side by side with the unfaulted
deck, so the 736 s of the run on d009aee came from the machine (section Measured after the run
on d009aee).
