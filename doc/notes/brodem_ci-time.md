# CI time: over CI's 120 minutes on the machine at hand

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
| 04e3650 | the carrier timer and the pattern bench's first-symbol trials, on a machine that ran the unchanged benches 3.2 to 3.6 times slower (section The run on 04e3650) | 10,421 s: specification check 8,977 s, faults 1,406 s, every row met; CI's own run did not end inside 120 minutes |
| de71f11 | ngspice's device bypass in every run | stopped after 96 minutes: the threshold bench took 26% less time, and the first-symbol row failed at tt in the slow range, from the solver (section Device bypass); bypass dropped |
| 3d55e2a | nothing: 04e3650's cells, benches and configuration but for comments | about 11,230 s, failed: specification check 9,414 s with the trim bench's slow-range run stopped at the default 30-minute time-out, faults 1,805 s (section The run on 3d55e2a); CI's own run did not end inside 120 minutes |
| aea4469 | one confirming trial a history, the interpolation trials' decisions as the other edges; code 8 without a history symbol of its own; first-symbol trials the same way; startup bench 17 symbols (section Fewer confirming trials) | 7,324 s, SIGNOFF PASS, 124 s over CI's 7,200: specification check 6,631 s, faults 670 s |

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

## The run on 04e3650

The carrier timer and the pattern bench's first-symbol trials came next. .ci/run on a clean clone of 04e3650 took 10,421 s: brodem's specification check 8,977 s, its faults 1,406 s side by side, brodem_core and the set-up under a minute. It ran on a slower machine. From the file times, the benches whose method did not change took 3.2 to 3.6 times their CPU time on e0b64d3: threshold 43,679 CPU-s (13,216), model 6,153 (1,691), startup 5,469 (1,503), trim 2,695 (819), function 1,111 (349). The pattern bench took 8,006 (1,687), of which the 26 first-symbol trials were 1,920, about 74 s a trial, and the rest 3.6 times its earlier time. The check's runs took 67,413 CPU-s in all.

Scaled by the unchanged benches' ratio (about 3.4), the run is about 3,100 s on the machine of e0b64d3's run, an estimate and not a measurement. The trials add about 580 CPU-s there, 3% of the check. The carrier timer adds 24 devices to the macro. Whether they cost simulation time cannot be told from this run, because every bench simulates them and the machine changed too.

## Device bypass

The CI run on 04e3650 took 10,421 s here, and CI's own run of 864bc5a (the same cells, benches and
configuration but for comments) did not finish inside its 120 minutes. On this machine a symbol of
the extracted macro costs about 25 CPU-s in the function bench, where the plan counted 8.5. The threshold bench alone is then over 5,000 s of eight cores,
and its method is near its floor (section What is left), so the solver's own cost was measured
again.

The function bench's fast-range deck at tt (18 symbols, extracted core, nominal die, the netlists of
864bc5a) was run with ngspice 45 with one setting added at a time, four or five runs side by side, and each
judged symbol's held value (holdp - holdn after the strobe, brodem.decode) was compared with a run at
reltol 1e-5. The columns are the 16 symbols after the first three; 1 mV is 0.16% of duty.

| Added to gear, reltol 1e-4, 10 ns maximum step, KLU | CPU s | rms from reltol 1e-5 (mV) | mean | largest |
|---|---|---|---|---|
| nothing (the plan's settings, kept in every run) | 433 | 0.235 | +0.030 | 0.480 |
| bypass=1 | 234 | 0.352 | +0.303 | 0.588 |
| maxord=3 | 364 | 0.331 | +0.095 | 0.866 |
| trtol=14 | 284 | 0.548 | -0.188 | 1.123 |
| bypass=1 maxord=3 | 319 | 0.294 | +0.203 | 0.544 |
| bypass=1 trtol=10 | 245 | 0.428 | +0.101 | 0.798 |
| bypass=1 trtol=14 | 212 | 0.529 | -0.343 | 1.030 |
| Sparse 1.3 in place of KLU | 550 | 0.242 | +0.029 | 0.504 |
| 5 ns maximum step | 540 | 0.590 | +0.449 | 0.839 |
| reltol 1e-5 (the reference) | 672 | | | |

In these steady symbols, halving the maximum step moved the held values further from the reference
than device bypass did. Bypass was first tried on one threshold round (section Where the 4,417 s
went on 764f5e8) and not taken, because it moved that round's first trial by 0.64 mV; that
comparison had no reference run. trtol moved them further and saved little on top of bypass, so it
was not tried further. The function bench's figures at tt with and without bypass: no errors in
both; valid_delay_us 0.5571 and 0.5560 (fast), 0.5702 and 0.5688 (slow); residue_one_mv 11.926 and 11.899 (fast), 10.953 and 10.891
(slow). The slow-range deck took 502 s without bypass and 331 s with it, side by side.

The saving is smaller in the threshold bench. The first 30 us of a fast-range trim transient (tt,
sample 2) took 146 s without bypass and 111 s with it: device loading fell from 94 s to 61 s, the
matrix factorisation stayed at 18 s, and the time points rose from 8,074 to 8,407. The threshold
bench at tt with bypass (`signoff sim signoff/brodem.toml threshold --corner tt --samples 8` on
864bc5a's tree with the option, eight runs at once and at times one more beside them) took 622 to 899 s a slow-range run (mean 741 s)
against 957 to 1,238 s (1,048 s) in the CI run on 04e3650, and 549 to 640 s a fast-range run (602
s) against 598 to 927 s (696 s). Every run gave a value. Twelve of the 16 runs chose the same code
as in the CI run, and their trimmed thresholds moved by -0.04% to +0.07%, except fast-range sample
7, whose confirming pair moved once (three rounds) so that its bracket's far edge moved by -0.39%.
Four runs chose the neighbouring code (slow samples 3 and 4, fast samples 5 and 6), where the
prediction lay near the middle between two codes; the trimmed thresholds there were 50.79%, 50.50%,
49.36% and 50.50%. Code 8's threshold moved by -0.09% to +0.11% in all 16.

Bypass was then set in every run (de71f11) and .ci/run was started on a clean clone of that commit.
It was stopped after 96 minutes, with the threshold, trim and function benches done and the pattern,
startup, stability and model benches started, because the pattern bench's first-symbol row failed
at tt in the slow range: 53.054% (interpolated 52.804%), against 47% to 53%, at code 8, where the run on
04e3650 gave 50.85% at code 7. The trial that decides it (50.844% duty, the second trial) was run again
from that run's deck, which starts from the operating point:

| Setting | Held value | Decision |
|---|---|---|
| gear, reltol 1e-4, 10 ns maximum step (the plan's) | +1.111 mV | 1 |
| the same with a 5 ns maximum step | +1.297 mV | 1 |
| the same at reltol 1e-5 | +1.139 mV | 1 |
| the plan's with bypass=1 | -12.129 mV | 0 |

With bypass the trial lay 13 mV (2% of duty) from the other three. A transient that starts from the
operating point carries the bias lines' slow settling into its first symbols, and bypass skips the
devices whose terminal voltages move less than its tolerance in an iteration, which is how such a
settling moves; that is the likely cause, not traced further. Bypass was therefore dropped again
(1f7f7e8), and every run keeps the plan's settings. The stopped run also measured the
saving: its 48 threshold runs took 428 to 1,116 s each and 32,366 s together, against 43,679 s on
04e3650 (26% less), and the specification check had not ended after 96 minutes. With bypass the
whole run would still have taken over 7,200 s here, an estimate from those times.

## The run on 3d55e2a

CI's own run of 3d55e2a, whose cells, benches and configuration are 04e3650's but for comments,
did not end inside 120 minutes, like that of 864bc5a. .ci/run on a clean clone of 3d55e2a here took
about 11,230 s and failed. The specification check ended at 9,414 s with an error: the trim bench's
slow-range deck (42 symbols), started 88 minutes in beside seven threshold runs, had not ended after
signoff's default time-out of 30 minutes, so trim_min_step, trim_max_step and trim_span gave no
value there. Its fast-range deck took 20.5 minutes. Every other row came out as in the CI run on
04e3650, with the same worst figures: all met but the stretch row threshold_trimmed_tight, missed there too. The faults took 1,805 s, and the trim-leg fault could not be judged,
because its row already failed without the fault.

From the file times, the threshold runs took 44,881 s together (43,679 on 04e3650), with means of
1,029 s and 693 s at tt (slow and fast range), 1,163 s and 796 s at ss_cold and 1,096 s and 832 s
at ff_hot; the longest threshold run took 1,483 s, the longest pattern run 1,688 s and the
longest startup and model runs about 1,205 s, each against the same 30 minutes.

The five benches of the whole macro whose runs come near that time-out (trim, startup, threshold,
pattern and model) now allow 60 minutes a run (signoff/brodem.toml); a time-out still fails the
row. With it the trim bench at tt (`signoff sim`, beside three to five other runs) took 1,878 s in the slow
range and 1,325 s in the fast range and gave the CI run's figures: smallest step 1.133%, largest
step 1.346%, span 17.75%, code 8 at 50.26% and 50.44%. With the trim-leg fault's patch applied to
a copy, the same bench with only its own two runs on the machine took 1,875 s (slow) and 1,285 s
(fast), so the slow range passes 30 minutes even with only its own runs on the machine, and trim_max_step missed as the fault must:
2.00% (slow) and 1.63% (fast) against 1.5%. .ci/run was not run whole after the change; it takes
over three hours here.

## Fewer confirming trials (aea4469)

The machine changed again (8 cores, AMD EPYC). `signoff sim` of the threshold bench at tt with eight samples on c0c3de5, whose cells and benches are 04e3650's, took 9,478 CPU-s with eight runs at once, 0.69 of the same runs' time in the CI run on 04e3650, and the function bench at tt took 727 CPU-s against 1,190 there. Scaled by 0.69 the whole run would have taken about 7,500 s, over CI's 7,200 s, so the simulated symbols were cut where the method allows:

- Threshold bench: the decision of each history's interpolation trial is one edge of that history's bracket, (a 0 the lower edge, a 1 the upper) where it lies no more than 1.2% beyond the interpolated threshold on that side, and only the missing edge takes a confirming trial 0.25% beyond the threshold (brodem/confirm.py, reuse). A miss moves that side 0.5% once, and a second miss falls back to the search. A run that misses nothing takes two confirming trials in place of four. The bracket is up to 1.45% wide in place of 0.5%; its far edge stays the figure, and the bench prints the widest bracket as trimmed_resolution_pct.
- Threshold bench: code 8's one trial opens the first round right after a code-8 symbol near 50% (the rounds' settling symbol, or at tt the symbol under way after the offset search), in place of a 40% history symbol of its own in the second round.
- Pattern bench: the first-symbol trials take their edges the same way, so a run needs two trials where they fall either side of the threshold.
- Startup bench: four judged symbols after each start, 17 symbols in place of 26.

At tt the slow-range run of sample 2 simulated 293.5 us in place of 357.5 us and the fast-range run 85.5 us in place of 101.5 us, 16% to 18% fewer symbols. Against that `signoff sim` run, the CI run on aea4469 moved the trimmed thresholds of the same 16 tt runs by -0.37% to +1.19% (slow range, sample 8: 49.46% before, 50.65% now), because the far edge is now often an interpolation trial 0.6% from the prediction where it was a confirming trial 0.25% from the threshold.

.ci/run on a clean clone of aea4469 took 7,324 s and ended SIGNOFF PASS for brodem (19 of 19 rows, three faults caught) and brodem_core: the specification check 6,631 s, the faults 670 s side by side, brodem_core and the set-up under a minute. That is 124 s over CI's 7,200 s. From the file times, the check's runs took 50,822 CPU-s: threshold 37,582, pattern 4,735, model 3,106, startup 2,189, trim 2,083, function 963, the rest 163. Every threshold run gave a value, 34 in the second round and 14 after one miss, none from the search, with brackets 0.50% to 1.40% wide; threshold_trimmed came to 48.09% to 51.75% as in the run on 04e3650, and the stretch row is missed on six runs in place of three. Every first-symbol run needed only its two interpolation trials. The rows whose benches did not change gave the same figures as the run on 04e3650.

The machine's speed moved during the run. The tt threshold runs took 858 to 1,081 s (slow range) where the `signoff sim` run above took 580 to 801 s on the same trim decks and netlists with more symbols, about 1.5 times as long a symbol, although the trim transients' decks and netlists were the same in both (compared for the slow-range run of sample 2). Later in the run the faults took 670 s, while the same trim bench's slow range had taken 1,182 s in the check. So the run's time here is not one figure, and 124 s over is inside that spread either way.

## What is left

The run on aea4469 took 7,324 s on the machine at hand, 124 s over CI's 120 minutes, and over the
budget of 60 minutes, the plan's aim of 45 and the specification's 30. With one confirming trial a
history the threshold bench is at the floor of its method: a threshold needs a decision on either
side for each history, so the trimmed code takes four trials after four history symbols when
nothing misses, with seven slope symbols and two to six offset symbols for the trim, a settling
symbol where the rounds start their own transient, and code 8's one trial. The parts that remain:

- The rounds' settling symbol at ss_cold and ff_hot could be code 8's trial itself where code 8
  rides along, one symbol in about 24 of the 48 runs of about 20 symbols; the trimmed code's first
  trial would stay the third symbol after the operating point. Not tried.
- A slow-range symbol spends about three quarters of its time points on the 10 ns maximum step in
  its quiet ramps, which the simulation settings fix.
- The faults' time is the trim bench's slow range; short symbols before its trials were tried and
  biased the largest-switching step (doc/notes/brodem_trim-bench-symbols.md).
- The time of one commit's CI differs from machine to machine and, on this machine, within one
  run (section Fewer confirming trials): CI's own measurements of the runs on 764f5e8 and d009aee
  were 4,043 s and 5,817 s, against 4,417 s and 4,392 s here.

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
