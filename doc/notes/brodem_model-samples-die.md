# Model bench: block decks drew another die on a mismatch sample

## Failure

On the eight mismatch samples at tt in the fast range the model missed the transistors' confirmed
bracket by 0.51% to 3.67% (`signoff sim signoff/brodem.toml model --corner tt --samples 8
--at range=1` on 4cb89ae), against 0.27% on the nominal die, and the decision block's deck gave
comparator levels of -10.9 to +18.4 mV.

## Cause

The kit draws each device's mismatch (the AGAUSS terms of its subcircuit) as ngspice expands the
netlist, one draw after another, so a device's draw depends on every device placed before it. The
macro places its blocks as bias, slicer, core, pulse generator, decision block and steering delay,
after the fixture's reference mirror. The core deck left out the slicer, the decision-block deck
the slicer and the core, and the noise deck the slicer and the pulse generator, so on a sample
every block after the first gap drew other values than in the macro. Read from the loaded
circuits with `print @m.<device>[delvto]` on the CI run's netlists of tt, fast range, sample 5
(commit 3d1d041's tree): the core device x11 held -0.866 mV in the macro and -4.32 mV in the old
core deck, and the decision block's xeqn1 -50.1 mV in the macro and +22.5 mV in the old
decision-block deck.

## Fix

With mismatch on (the header's MC_MM_SWITCH=1; a header without a single 0 or 1 there fails), each
block deck places the blocks that the macro puts ahead of the ones it measures, idle and on nets
of their own: the slicer with its envelope held high, the core with its steering input held and
its outputs apart from the decision block's driven inputs (it still loads the bias lines and the
dump lines as in the macro), and the pulse generator with its strobes apart. Then every device of
the measured blocks draws the value it has in the macro: the same check gave -0.866 mV for x11 and
-50.1 mV for xeqn1 in the new core, decision-block and noise decks alike. On the nominal die
nothing is drawn and the decks keep only the blocks they measure, so the model rows of CI, which
run on the nominal die, are unchanged. The decision-block decks with the whole macro's
transistors took 73 to 93 s against 20 to 24 s on the nominal die (tt, fast range, nine
simulations on the machine), and a sample's model run 560 s against 328 s, which only sample runs
pay.

## Result

`signoff sim signoff/brodem.toml model --corner tt --samples 8 --at range=1` on commit 3d1d041's
tree (nine simulations on the machine):

| Sample | Comparator level | Model, code 8 | Transistors, interpolated | Difference | Row figure |
|---|---|---|---|---|---|
| nominal | 0.09 mV | 50.52% | 50.49% | 0.02% | 0.27% |
| 1 | 4.27 mV | 51.34% | 51.29% | 0.05% | 0.30% |
| 2 | 2.11 mV | 50.99% | 50.79% | 0.20% | 0.45% |
| 3 | -9.16 mV | 48.05% | 47.94% | 0.11% | 0.36% |
| 4 | 0.99 mV | 49.74% | 49.72% | 0.02% | 0.27% |
| 5 | -2.80 mV | 51.00% | 50.75% | 0.26% | 0.51% |
| 6 | 10.73 mV | 55.17% | 55.31% | 0.14% | 0.39% |
| 7 | 1.44 mV | 49.60% | 49.64% | 0.04% | 0.29% |
| 8 | 0.92 mV | 50.89% | 50.85% | 0.04% | 0.29% |

Every transistor threshold was confirmed in the second round; none fell back to the search. The
comparator levels follow the offsets that the trim procedure finds on the same samples in the
threshold bench (-10.4 mV on sample 3, +10.7 mV on sample 6, CI run on e0b64d3), as the same die
should.

`make sweep SAMPLES=8 CORNERS="ss_cold"` (run as `benches/sweep.py --samples 8 --corners ss_cold
--jobs 8`, simulated on 81dfdfd; doc/model_samples.md) on the nominal die and eight samples in both
ranges: in the fast range the model lay 0.02% to 0.46% from the transistors' interpolated threshold
(row figure 0.27% to 0.77%), in the slow range 0.00% to 0.66% (row figure 0.38% to 1.00%, sample 8
at 1.004%). Eight of the sixteen sample runs confirmed in their second round, seven after moving a pair
and one (fast range, sample 5) in the search; the row's figure is the distance to the bracket's far
edge, so a moved or searched bracket widens it. The slow range's larger differences at ss_cold
(0.15% on the nominal die) are not traced; tt in the slow range and ff_hot were not run this time.
