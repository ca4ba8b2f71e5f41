# Model bench: comparator level at ss_cold

In .ci/run on a clean clone of d1b61e3 the model bench stopped at ss_cold in both ranges with
"the trials do not bracket the threshold". The comparator's level comes from a coarse sweep of
eleven levels 4 mV apart and then a fine sweep 0.4 mV apart centred on the coarse result. At
ss_cold, slow range, the coarse sweep read its levels at sample's fall with a band of 3.8 mV (a
zero above a one) and put the level at 2.7 mV, while every trial of the fine sweep, from 1.37 to
5.37 mV, was decided a one. The level moves with the decisions before it by more than the fine
sweep's reach, at that corner.

Fix: where the fine sweep's decisions all come out alike, the level is taken from the trials of
both sweeps together, and the bench prints NAME_fine_bracketed = 0. A run that brackets in the
fine sweep gives the same level as before.
