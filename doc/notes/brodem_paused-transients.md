# Threshold and trim benches: one paused transient each

A threshold run was four or five ngspice transients: the trim procedure's slope transient and
offset sweep, then a round of trials for the interpolation, one for the confirmation and one for
each moved pair. Each began with a load, an operating point, a 4 us lead and a 50% symbol to
settle, and each depended on the one before, so it could not be written in advance. About 1.5
symbols of the run's 35 went on every new start.

## Design

brodem/live.py runs a transient in ngspice's shared library (libngspice, installed with
ngspice 45) and pauses it with `stop when time > t`. At a pause the bench reads the waveforms,
decides the next symbols and alters the PWL sources of the envelope and the trim pins, then
resumes. The sources hold a slot for every symbol from the start (capacity), so the number of
points never changes.

ngspice sets a PWL source's next breakpoint each time it passes one of the source's points, from
the points it then holds. A pause may therefore change a symbol only while the next point
ngspice will reach is still ahead of that symbol's changed points: a duty until the end of its
falling edge, a code until its switch. live.Session refuses any other change.

- The trim procedure runs its slope symbols and the offset sweep in one transient. It pauses in
  the dump after code 8's second symbol (0.47 us after the falling edge, after that symbol's
  sample), places the sweep from the next symbol on around a prediction that takes the held value
  of code 8's first symbol, and predicts every code afterwards from the clean second one as
  before. Only the slots that change code carry a switch.
- The slope symbols are seven in place of eight. Code 0 had a third symbol only so that code 1's
  switch, 100 ns after the falling edge, would not kick the held value that code 0's second symbol
  was still sampling. Code 1 now switches 0.7 us after that edge, in the dump after the sample
  (which fell 310 to 430 ns after the edge at 1.2 V and 27 C on the tt and ff samples of the
  earlier runs), 0.3 us before its down-slope window opens. The analysis fails where a code
  switches less than 20 ns after a read held value's sample.
- The threshold and model benches play every round on in one transient. The symbol after a
  round's last trial is under way before its decision is known, so it is played as the 40%
  history at the code the next round most likely opens with; a round that opens otherwise starts
  one symbol later. Every pause falls 1.5 us into that symbol, whose held value is not read.
- Code 8, which is printed only, takes one trial after a 40% symbol in the first confirming
  round, interpolated to the comparator's level with the held value's slope in duty from the
  trimmed code's 40% and 60% history symbols at the same corner. The trim current moves both ramps
  alike, so that slope differs by about 1% over the codes.

A threshold run was then 7 + 5 slope and sweep symbols and 1 + 4 + 8 + 2 round symbols (13 where
code 8 is trimmed), with two operating points, against 32 to 37 symbols and four or five
operating points before. Since aea4469 code 8's trial opens the first round right after a code-8
symbol, and each history takes one confirming trial, so the rounds are 1 + 1 + 4 + 4 symbols when
nothing misses (doc/notes/brodem_ci-time.md, section Fewer confirming trials). The pattern bench's trim procedure is the same 12 symbols.

At the first pause after the operating point ngspice reports "Too many iterations without
convergence" where later pauses report "pause requested"; the transient resumes from the pause
either way. The session takes an error, a step too small or a singular matrix in ngspice's output
as a failed run, and checks that every pause stopped just past the time asked for.

## Failures on the way

- The first replay altered the envelope with one `alter @venv[pwl] = [ ... ]` command. ngspice
  cut the 2 kB command line short without a message (209 of 400 values arrived, the last one
  garbled), so the envelope stopped at the cut and a widened offset sweep at tt, fast range,
  sample 3 found no falling edge. The points are now written into a vector a value at a time and
  read back from the source after every alter and after the deck is loaded; a mismatch fails the
  run. tests/test_live.py alters a 300-point PWL.
- A pause restarts ngspice's step control, like a breakpoint. Replaying a nine-symbol round of the
  CI run (tt, fast range, sample 2) with a pause 1.5 us after every falling edge moved the trials'
  held values by up to 0.64 mV against the batch run, and by up to 0.18 mV with no pause but a code
  switch in every slot. The first trim session paused 1.5 us into code 8's second symbol and gave
  every slot a code switch; the dead time it fitted moved by up to 144 ns (tt, fast range,
  sample 5), because the two held values that part the steering shift from the dead time have
  nearly parallel rows. The pauses were therefore moved out of every symbol whose held value is
  read, and only the slots that change code carry a switch.
- Code 8's one trial first placed in the first round, right after the settling symbol, and
  interpolated with the trimmed code's confirming trials, which lie 0.5% apart, came out up to 0.41%
  from the two-trial figure (tt, fast range, sample 6, trial 1.4% from the threshold). Held values
  move by about 0.5 mV with the solver's steps, and over 0.5% that moves a slope by 15%. Over the
  20% between the history symbols the same samples agree with the two-trial figures of the CI run
  on 764f5e8 within 0.15%.

## Results

`signoff sim signoff/brodem.toml threshold --corner tt --samples 8`, the fast range on 68c102a and
the slow range on c271606 (which changed only code 8's slope), each range alone with two other
simulations sharing the machine, against the same corner and samples in the CI run on 764f5e8:

| Range | Codes | Trimmed threshold | Against the CI run | Run time, mean |
|---|---|---|---|---|
| slow | same on all 8 | 49.43% to 50.81% | within 0.11% on 7; sample 5 moved its pair and printed the other edge (49.50% against 50.41%) | 427 s (CI run 487 s) |
| fast | same on 6 of 8 | 49.02% to 51.01% | within 0.04% on 5 of the 6 with the same code; sample 7 moved its pair and printed 49.12% against 49.50% | 345 s (CI run 382 s) |

The slope analysis gave the same dead time and steering shift as the separate slope transient, to
every printed digit, on all eight fast-range samples. The offset sweep now follows code 8's second
symbol in place of an operating point and a settling symbol, and its offsets moved by up to
0.45 mV. Samples 1 and 2 of the fast range lay at near ties of the prediction (49.22% at code 6
and 50.76% at code 7; 50.69% at code 8 and 49.33% at code 7), and the choice turned over.

The untrimmed threshold of the fast range, recomputed from the same runs with the history symbols'
slope, lay within 0.08% of the CI run's two-trial figure on samples 1, 2, 3 and 8 and 0.15% on
sample 6; the slow range on c271606 printed it within 0.1% on every sample.

### Seven slope symbols

`signoff sim signoff/brodem.toml threshold --corner tt --samples 8` in both ranges on the
seven-symbol procedure (f513aad, run on its files just before the commit),
against the eight-symbol batch transients of the earlier runs on af8e966:

| Range | Dead time moved | Steering shift moved | Code | Trimmed threshold |
|---|---|---|---|---|
| slow | at most 6 ns | at most 3 ns | same on 7 of 8 | 49.02% to 50.53% |
| fast | at most 52 ns | at most 22 ns | same on 6 of 8 | 48.82% to 50.69% |

In the slow range sample 3 moved from code 9 to code 8, because its offset moved by 0.66 mV
(-10.25 mV to -9.59 mV) and its prediction lay near a tie. In the fast range samples 2 and 5
moved to code 7, both at near ties. The fast range's dead time and steering shift move more than the
slow range's for the same reason as above: the 0.1 to 0.3 mV that the held values of codes 0 and 8
move with the breakpoints around them is amplified by the two nearly parallel rows. The chosen
code's threshold is confirmed by decisions either way.

## Offset symbols one at a time; rounds on in an earlier transient

After the CI run on d009aee the transients were cut further:

- The trim procedure places its offset symbols one at a time. The first two lie on the 0.5% grid
  either side of the predicted code-8 threshold; each later one steps a grid point further out on
  the side the decisions point to (or halves a gap between a zero and a one), and the search ends
  once a zero and a one lie on neighbouring grid points, with the offset midway between their held
  values, as before. A decision comes during the symbol after its own, so one symbol is always
  placed ahead of the last decision and is not read. The sweep had played five symbols (ten where
  it widened, on 10 of the 48 runs of the CI run); the search places two where the offset is
  within about 1.5 mV and one more for every 3.2 mV beyond. tests/test_trim.py drives it with
  offsets of 0.5 to 15 mV of either sign, with decisions given in advance, and replays a recorded
  transient, which must follow the search slot by slot.
- At tt, whose supply and temperature are the trim's own, the threshold bench's rounds play on in
  the trim transient from the slot after the one under way when the search ends: no operating
  point, lead or settling symbol of their own. The trim transient then gives every slot after
  code 8's second symbol a code switch 1 us after its falling edge, as the rounds' transients do.
- The model bench's transient of the whole macro, which measures the slicer and strobe timing
  on 50% symbols at code 8 (three in place of five, the first to settle), pauses after the last
  strobe with the first round's 40% symbol under way; the core, comparator and noise decks run as
  separate ngspice processes while it waits (one simulation computing at a time), and the model's
  rounds then play on in it, with no operating point, lead or settling symbol of their own.
- Every deck of the whole macro keeps only the vectors it reads (`.save`). A 28 us record of the
  extracted macro (tt, fast range, sample 1, run alone) took 51.0 s against 54.7 s keeping every
  node, with the same 7,396 time points and 29,475 iterations.

### Failure: code 8's held value from the first offset symbol

A first cut also let the first offset symbol stand in for code 8's second 50% symbol, whose held
value the slope analysis reads, pausing 0.47 us into it (in its dump) to place it. On
`signoff sim signoff/brodem.toml threshold --corner tt --samples 8 --at range=1` (working tree of
53968d0) the fitted dead time moved by up to 259 ns against the CI run on d009aee (762.81 to
1021.36 ns, sample 6) and the chosen code turned over on samples 1 and 5: the two held values that
part the steering shift from the dead time have nearly parallel rows, as in the failure above, and
the pause in that symbol and its other duty moved code 8's held value. Code 8's second symbol is
kept at 50% with no pause in it, and the search starts after it. With that layout the same command
gave the CI run's dead time and steering shift to every printed digit on all eight samples.

### Results

`signoff sim signoff/brodem.toml threshold --corner tt --samples 8 --at range=1` on 78bdb5b's
tree (the rounds in the trim transient; nine simulations on the machine), against the CI run on
d009aee: the same code on all eight samples, the same dead time and steering shift, offsets within
0.16 mV and trimmed thresholds within 0.11% (48.78% to 50.66%), every run in two rounds; 262 s a
run on average against 277 s. The same command at ss_cold in the slow range (eight simulations
on the machine): the same code, dead time and steering shift on all eight samples, offsets within
0.13 mV, trimmed thresholds within 0.02% (49.44% to 51.22%) with the same rounds as the CI run
(sample 7 searched in both), and 371 s a run on average against 485 s.

### The core in the whole macro (tried, dropped)

A first cut also measured the core (slopes of codes 0, 1, 2, 4 and 8, lag, residue and settling)
in the whole macro's transient, with the slicer driving envd, in place of the core deck, whose envd
is an ideal source: eight 50% symbols in place of the timing deck's five and the core deck's seven.
`signoff sim signoff/brodem.toml model` on the working tree of 78bdb5b, against the CI run on
d009aee:

| Corner | model_agreement, slow / fast | Interpolated threshold from the model's | Residue, slow / fast |
|---|---|---|---|
| tt (three simulations on the machine) | 0.310% / 0.263% (CI run 0.362% / 0.275%) | 0.060% / 0.013% (0.112% / 0.025%) | 1.60 / 0.84 mV (0.63 / 0.67 mV) |
| ff_hot (one simulation) | 0.378% / 0.350% (CI run 0.261% / 0.280%) | 0.128% / 0.100% (0.011% / 0.030%) | 2.68 / 1.82 mV |

The residue, read after a second code-8 symbol in place of one after code 4, moved by a millivolt
or two, and the agreement got better at tt and worse at ff_hot. The specification takes the model's
inputs from block benches, so the core deck stays, and only the timing moved into the transient
that the rounds play on in. With that layout the same command at ff_hot (two simulations on the
machine, 325 s and 254 s a run) gave model_agreement 0.263% and 0.279% (CI run 0.261% and
0.280%), the interpolated threshold 0.013% and 0.029% from the model's, and the same residue to
every printed digit; the output common mode at sample, now averaged over two symbols in place of
four, read 2.41 and -19.32 mV against 3.67 and -17.22 mV.
