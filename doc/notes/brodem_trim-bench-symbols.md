# Trim bench: 42 symbols in place of 54

The trim bench gives the rows trim_min_step, trim_max_step and trim_span at tt in both ranges. It
reads the held value of the decision block (holdp - holdn) 10 ns after sample falls at the edge that
ends a symbol, and a code's threshold is the duty at which that value crosses zero. A symbol of the
extracted macro costs about 11.5 CPU-s in the slow range and 8.5 in the fast range, and the
slow-range run of the planted trim-leg fault was the longest fault of CI. The bench now plays 42
symbols in place of 54.

## Symbols

| Symbols | Code | Duties | Trials read |
|---|---|---|---|
| 1 to 4 | 0 | 50% each | none |
| 5 to 9 | 0 | 45%, 45%, 55%, 45%, 50% | 45%, 55% and 50% |
| 10 to 37 | 1 to 14, two symbols each | 45%, 50% | 50% |
| 38 to 42 | 15 | 45%, 50%, 45%, 45%, 55% | 50%, 45% and 55% |

Every trial follows a 45% symbol of its own code. A code switches 1 us after the falling edge that
opens its first 45% symbol, as in "Threshold bench: the trim code's switch kicked a held value that
was read" (section Fix), so the kick falls on a held value that is not read and the trim current has
a symbol to settle. The 54-symbol deck played 45%, 45% and 55% at every code after six start-up
symbols at 55%.

## Threshold per code

The trim current shifts both ramp slopes alike, so the held value's slope in duty barely moves with
the code. In the 54-symbol runs below, the slope between each code's 45% and 55% trials lay within
0.3% (slow) and 0.9% (fast) of the straight line between codes 0 and 15. The deck takes the slope s
at codes 0 and 15 and interpolates it linearly in code.

The held value is not quite straight in duty in the fast range. There a 50% trial sits 0.45 to 0.64
mV (about 0.09% of duty) below the line through its code's 45% and 55% trials, seen at code 0 in
four runs and at code 15 in two. In the slow range it stayed within 0.08 mV either way. With the
threshold taken as 50% - h50 / s, every fast-range threshold came out 0.07% to 0.17% (mean 0.11%)
above the 45%/55% interpolation, while the steps and the span moved by 0.03% or less. The deck
therefore also takes this bow b at codes 0 and 15, interpolates it in code like the slope, and puts
each code's threshold at

    threshold = 50% - (h50 - b) / s

This is exactly the 45%/55% interpolation at codes 0 and 15, and every other code keeps the meaning
its printed threshold had before.

## Results

The 54-symbol deck was run with `signoff sim signoff/brodem.toml trim --corner tt` on 8a87282, and
the 42-symbol deck the same way on 68c102a with the deck of this note. The commits from 8a87282 to
21c9e4b change no cell, no signoff configuration and no trim deck. A slow-range rerun of both decks
on c271606 (the same command with `--at range=0`) gave the same figures to the last digit.

| Code | Slow, 54 symbols | Slow, 42 symbols | Difference | Fast, 54 symbols | Fast, 42 symbols | Difference |
|---|---|---|---|---|---|---|
| 0 | 40.658% | 40.664% | +0.006% | 40.078% | 40.107% | +0.028% |
| 1 | 41.883% | 41.874% | -0.009% | 41.354% | 41.438% | +0.084% |
| 2 | 43.084% | 43.091% | +0.008% | 42.683% | 42.714% | +0.031% |
| 3 | 44.282% | 44.277% | -0.005% | 43.969% | 44.019% | +0.050% |
| 4 | 45.549% | 45.550% | +0.002% | 45.311% | 45.363% | +0.052% |
| 5 | 46.738% | 46.745% | +0.007% | 46.592% | 46.604% | +0.012% |
| 6 | 47.932% | 47.923% | -0.009% | 47.865% | 47.898% | +0.033% |
| 7 | 49.095% | 49.090% | -0.005% | 49.129% | 49.147% | +0.018% |
| 8 | 50.257% | 50.245% | -0.012% | 50.503% | 50.493% | -0.010% |
| 9 | 51.451% | 51.430% | -0.021% | 51.685% | 51.729% | +0.044% |
| 10 | 52.604% | 52.602% | -0.002% | 52.959% | 52.996% | +0.036% |
| 11 | 53.779% | 53.765% | -0.013% | 54.209% | 54.243% | +0.034% |
| 12 | 55.045% | 55.026% | -0.018% | 55.509% | 55.546% | +0.037% |
| 13 | 56.201% | 56.196% | -0.005% | 56.704% | 56.796% | +0.092% |
| 14 | 57.341% | 57.328% | -0.013% | 57.950% | 57.971% | +0.021% |
| 15 | 58.468% | 58.464% | -0.004% | 59.155% | 59.160% | +0.005% |

The largest difference is 0.021% (code 9) in the slow range and 0.092% (code 13) in the fast range.
Most of the fast range's differences come from the 54-symbol deck itself. There a 45% or 55% trial
moved by up to 0.19 mV between runs that differed only in the start-up symbols (code 0, see
Start-up), and most of that deck's thresholds are extrapolated from such trials. The 50% trials of
codes 1 to 14 repeated within 0.06 mV between two runs with different start-ups.

| Range | Deck | min_step_pct | max_step_pct | span_pct |
|---|---|---|---|---|
| slow | 54 symbols | 1.127 | 1.267 | 17.810 |
| slow | 42 symbols | 1.131 | 1.273 | 17.800 |
| fast | 54 symbols | 1.182 | 1.374 | 19.077 |
| fast | 42 symbols | 1.175 | 1.345 | 19.053 |

The largest step is code 3 to 4 in the slow range and code 7 to 8 in the fast range with both decks.
Without the bow the 42-symbol deck gave 1.175%, 1.345% and 19.047% in the fast range.

## Start-up

The held value at a fixed duty has settled by the third symbol after the start. At 50% and code 0
the first four symbols held 61.36, 52.51, 55.07 and 55.01 mV in the slow range and 74.52, 60.07,
59.19 and 59.25 mV in the fast range. Four start-up symbols at 50% put code 0's first trial on the
sixth symbol, and give code 0's first 45% symbol a 50% symbol ahead of it, as every later code has.

We also played code 0's five symbols in the fast range after eight start-up symbols at 50% and after
four and six at 55% (scratch decks on 8a87282 and 68c102a, not kept). With the deck's own run, code
0's trials lay within 0.15 mV (45%), 0.19 mV (55%) and 0.05 mV (50%) of each other, with no trend in
the count. Two start-up symbols were not enough with the dump described in "Trim bench: code 0
depended on the run-in" (section Cause). We did not try fewer than four with the present dump.

The deck saves only the five vectors its control section reads. The held values of the first eight
symbols (fast range, on 68c102a) came out identical with and without the save list.

## Planted fault

The fault draws the bias block's trim leg (xtrim0) at twice its width. On 68c102a with the deck of
this note:

| Range | min_step_pct | max_step_pct | span_pct |
|---|---|---|---|
| slow | 1.908 | 1.987 | 29.357 |
| fast | 1.391 | 1.540 | 21.817 |

trim_max_step fails in both ranges. The fault's header now quotes these figures. We did not run the
fault with the 54-symbol deck.

## Run time

Wall time of the slow-range run, from the run folders' file times on a shared machine:

| Runs | 54 symbols | 42 symbols |
|---|---|---|
| both ranges at once, on 8a87282 and on 68c102a | 609 s | 513 s |
| the two slow-range runs side by side, on c271606 | 620 s | 469 s |

The side-by-side pair gives 24% less, close to the 22% fewer symbols. The fault's slow-range run
took 454 s.

## Short symbols before the trials (tried, dropped)

In a 28 us fast-range record of the extracted macro at tt (sample 1, run alone) the quiet ramps
took the 10 ns maximum step, 100 time points a microsecond, and each falling edge with its strobes
about 450 points within half a microsecond; a 16 us slow-range symbol therefore spends about two
thirds of its time points on the quiet ramps. The slow-range run under the planted trim-leg fault was the longest
fault run of the CI run on d009aee (736 s). We tried playing the 45% symbols before the trials and
the four start-up symbols shorter than the period in the slow range, with a 45% symbol also ahead
of the 55% trials of codes 0 and 15, so that every trial follows the same short symbol (44 symbols,
20 of them 16 us long). The fast range was unchanged but for those two symbols.
`signoff sim signoff/brodem.toml trim --corner tt` on the working tree of 53968d0, against the
42-symbol deck in the CI run on d009aee:

| Short symbol | Code 7 to 8 step | Every other step | Thresholds | Slow-range run |
|---|---|---|---|---|
| 4 us | +0.078% | within 0.02% | up to +0.12% (code 8) | 442 s, three simulations on the machine |
| 8 us | +0.027% | within 0.016% | up to +0.05% (code 9) | 529 s, nine simulations on the machine |

The fast range moved by 0.011% or less. The code switch comes 1 us into the short symbol, and the
slow range's trim currents, four times smaller than the fast range's, had not settled after the
four bits switched at code 8 within the 3 us or 7 us left. The deck that reads the settled step
stays: 529 s against 596 s for the 42-symbol deck under full load saved about a tenth, not enough
to carry a bias of the largest-switching step.
